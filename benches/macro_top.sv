// ============================================================================
// macro_top.sv      sequencer and pattern program for the macro bench
// ============================================================================

`timescale 1ns / 1ps

module macro_top (
    input  logic [17:0] from_spice,
    output logic [31:0] to_spice
);

    localparam int ACCESSES = 36;
    localparam int READS    = 18;

    logic        clk;
    logic        rst;
    logic [15:0] dout;

    logic        req;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] wdata;

    logic        eq;
    logic        wl_en;
    logic        sae;
    logic        cs;
    logic        pre;
    logic [3:0]  a;
    logic [15:0] din;
    logic [15:0] rdata;
    logic        rvalid;
    logic        ready;

    logic [5:0]  step;
    logic [3:0]  expected_addr;
    logic [15:0] expected_data;
    logic [4:0]  reads_seen;
    logic [4:0]  errors;
    logic        done;
    logic        first_read;

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------
    // d_cosim numbers each vector from its most significant bit, so the
    // concatenations below read in the same order as the deck's node lists.

    assign {clk, rst, dout} = from_spice;
    assign to_spice = {eq, wl_en, sae, cs, pre, a, din, errors, done, first_read};

    sequencer sequencer (
        .clk    (clk),
        .rst    (rst),
        .req    (req),
        .we     (we),
        .addr   (addr),
        .wdata  (wdata),
        .dout   (dout),
        .eq     (eq),
        .wl_en  (wl_en),
        .sae    (sae),
        .cs     (cs),
        .pre    (pre),
        .a      (a),
        .din    (din),
        .rdata  (rdata),
        .rvalid (rvalid),
        .ready  (ready)
    );

    // ------------------------------------------------------------------------
    // Access program
    // ------------------------------------------------------------------------

    function automatic logic [15:0] checkerboard(input logic [3:0] word);
        return word[0] ? 16'hAAAA : 16'h5555;
    endfunction

    always @* begin
        req   = step < ACCESSES;
        we    = 1'b0;
        addr  = 4'd0;
        wdata = 16'd0;
        if (step < 16) begin
            we    = 1'b1;
            addr  = step[3:0];
            wdata = checkerboard(step[3:0]);
        end else if (step < 32) begin
            addr = step[3:0];
        end else if (step == 32) begin
            we    = 1'b1;
            addr  = 4'd0;
            wdata = ~checkerboard(4'd0);
        end else if (step == 33) begin
            we    = 1'b1;
            addr  = 4'd15;
            wdata = ~checkerboard(4'd15);
        end else if (step == 34) begin
            addr = 4'd0;
        end else if (step == 35) begin
            addr = 4'd15;
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            step <= 6'd0;
        else if (ready && req)
            step <= step + 6'd1;
    end

    // ------------------------------------------------------------------------
    // First read
    // ------------------------------------------------------------------------
    // Rises on the edge that starts the first read, where the bench counts
    // the cell nodes that have not reached a rail.

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            first_read <= 1'b0;
        else if (ready && req && !we)
            first_read <= 1'b1;
    end

    // ------------------------------------------------------------------------
    // Checker
    // ------------------------------------------------------------------------
    // Only one read is ever in flight, so the expected word is held in a
    // register from the start of the read until its rvalid.

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            expected_addr <= 4'd0;
            expected_data <= 16'd0;
        end else if (ready && req && !we) begin
            expected_addr <= addr;
            expected_data <= (step >= 32) ? ~checkerboard(addr) : checkerboard(addr);
        end
    end

    always @(posedge clk or posedge rst) begin
        if (rst) begin
            reads_seen <= 5'd0;
            errors     <= 5'd0;
            done       <= 1'b0;
        end else if (!done) begin
            if (rvalid) begin
                reads_seen <= reads_seen + 5'd1;
                if (rdata !== expected_data) begin
                    errors <= errors + 5'd1;
                    $display("macro_top: %0t ps read word %0d data %h expected %h WRONG",
                             $realtime, expected_addr, rdata, expected_data);
                end else begin
                    $display("macro_top: %0t ps read word %0d data %h expected %h ok",
                             $realtime, expected_addr, rdata, expected_data);
                end
            end

            // Reads that never returned count as errors once the program ends.
            if (step == ACCESSES && ready) begin
                done <= 1'b1;
                if (reads_seen < READS)
                    errors <= errors + 5'(READS - reads_seen);
                $display("macro_top: %0t ps done, %0d reads seen, %0d errors",
                         $realtime, reads_seen, errors + ((reads_seen < READS) ? READS - reads_seen : 0));
            end
        end
    end

endmodule
