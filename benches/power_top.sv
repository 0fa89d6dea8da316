// ============================================================================
// power_top.sv      sequencer and alternating program for the power bench
// ============================================================================

`timescale 1ns / 1ps

module power_top (
    input  logic [17:0] from_spice,
    output logic [29:0] to_spice
);

    localparam int WARM_UP  = 2;
    localparam int ACCESSES = 14;
    localparam int READS    = 6;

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

    logic [3:0]  step;
    logic [15:0] stored [16];
    logic [3:0]  expected_addr;
    logic [15:0] expected_data;
    logic [2:0]  reads_seen;
    logic [2:0]  errors;
    logic        done;
    logic        window;

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------
    // d_cosim numbers each vector from its most significant bit, so the
    // concatenations below read in the same order as the deck's node lists.

    assign {clk, rst, dout} = from_spice;
    assign to_spice = {eq, wl_en, sae, cs, pre, a, din, errors, done, window};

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
    // Words 3 and 12 are written in the warm-up, then each write inverts its
    // word, so every measured write flips all 16 cells.

    always_comb begin
        req   = step < ACCESSES;
        we    = 1'b0;
        addr  = 4'd0;
        wdata = 16'd0;
        case (step)
            4'd0:  begin we = 1'b1; addr = 4'd3;  wdata = 16'h5555; end
            4'd1:  begin we = 1'b1; addr = 4'd12; wdata = 16'hAAAA; end
            4'd2:  begin we = 1'b1; addr = 4'd3;  wdata = 16'hAAAA; end
            4'd3:  begin            addr = 4'd3;                    end
            4'd4:  begin we = 1'b1; addr = 4'd12; wdata = 16'h5555; end
            4'd5:  begin            addr = 4'd12;                   end
            4'd6:  begin we = 1'b1; addr = 4'd3;  wdata = 16'h5555; end
            4'd7:  begin            addr = 4'd3;                    end
            4'd8:  begin we = 1'b1; addr = 4'd12; wdata = 16'hAAAA; end
            4'd9:  begin            addr = 4'd12;                   end
            4'd10: begin we = 1'b1; addr = 4'd3;  wdata = 16'hAAAA; end
            4'd11: begin            addr = 4'd3;                    end
            4'd12: begin we = 1'b1; addr = 4'd12; wdata = 16'h5555; end
            4'd13: begin            addr = 4'd12;                   end
            default: ;
        endcase
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            step <= 4'd0;
        else if (ready && req)
            step <= step + 4'd1;
    end

    // ------------------------------------------------------------------------
    // Measured window
    // ------------------------------------------------------------------------
    // Rises on the edge that starts the first access after the warm-up and
    // falls on the edge that ends the last access.

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            window <= 1'b0;
        else if (ready && req && step == WARM_UP)
            window <= 1'b1;
        else if (step == ACCESSES && ready)
            window <= 1'b0;
    end

    // ------------------------------------------------------------------------
    // Checker
    // ------------------------------------------------------------------------

    always_ff @(posedge clk) begin
        if (ready && req && we)
            stored[addr] <= wdata;
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            expected_addr <= 4'd0;
            expected_data <= 16'd0;
        end else if (ready && req && !we) begin
            expected_addr <= addr;
            expected_data <= stored[addr];
        end
    end

    always @(posedge clk or posedge rst) begin
        if (rst) begin
            reads_seen <= 3'd0;
            errors     <= 3'd0;
            done       <= 1'b0;
        end else if (!done) begin
            if (rvalid) begin
                reads_seen <= reads_seen + 3'd1;
                if (rdata !== expected_data) begin
                    errors <= errors + 3'd1;
                    $display("power_top: %0t ps read word %0d data %h expected %h WRONG",
                             $realtime, expected_addr, rdata, expected_data);
                end else begin
                    $display("power_top: %0t ps read word %0d data %h expected %h ok",
                             $realtime, expected_addr, rdata, expected_data);
                end
            end

            // Reads that never returned count as errors once the program ends.
            if (step == ACCESSES && ready) begin
                done <= 1'b1;
                if (reads_seen < READS)
                    errors <= errors + 3'(READS - reads_seen);
                $display("power_top: %0t ps done, %0d reads seen, %0d errors",
                         $realtime, reads_seen, errors + ((reads_seen < READS) ? READS - reads_seen : 0));
            end
        end
    end

endmodule
