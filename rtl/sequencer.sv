// ============================================================================
// sequencer.sv      phase sequencer of the SRAM macro
// ============================================================================

`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst,
    input  logic        req,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic [15:0] dout,
    output logic        eq,
    output logic        wl_en,
    output logic        sae,
    output logic        cs,
    output logic        pre,
    output logic [3:0]  a,
    output logic [15:0] din,
    output logic [15:0] rdata,
    output logic        rvalid,
    output logic        ready
);

    logic [7:0] phase;
    logic       write;
    logic       start;
    logic       capture;
    logic        phase_write;
    logic [3:0]  addr_taken;
    logic [15:0] wdata_taken;

    // ------------------------------------------------------------------------
    // Access state
    // ------------------------------------------------------------------------
    // One flop a cycle: phase[n] is high in cycle n of an access, and all are
    // low in idle.  Every output below is then one or two gates from a flop,
    // because the slow Liberty corner leaves about 2.5 ns of a 5 ns cycle
    // after clock to Q and setup.

    assign start = ready && req;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            phase <= 8'd0;
            write <= 1'b0;
        end else begin
            phase <= start ? 8'd1 : {phase[6:0], 1'b0};
            if (start)
                write <= we;
            else if (phase[7])
                write <= 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Phase outputs
    // ------------------------------------------------------------------------
    // Each output is set on the edge that starts its cycle, from the cycle
    // that ends there.  An access starts only from idle or cycle 7.  pre and
    // ready are held between their edges rather than decoded from all the
    // cycles, which kept a seven-input OR off the slow corner's setup path.

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            eq    <= 1'b0;
            wl_en <= 1'b0;
            cs    <= 1'b0;
            sae   <= 1'b0;
            pre   <= 1'b1;
            ready <= 1'b1;
        end else begin
            eq    <= phase[0] || phase[1];
            wl_en <= phase[2];
            cs    <= phase[2] && write;
            sae   <= phase[3] && !write;
            pre   <= !start && (phase[4] || pre);
            ready <= !start && (phase[6] || ready);
        end
    end

    // ------------------------------------------------------------------------
    // Address and write data
    // ------------------------------------------------------------------------
    // The ports are registered on every edge, and the registers are passed to
    // a and din at the end of cycle 0, so that the wide load is enabled by a
    // flop rather than by ready and req.  The decoder then has cycles 1 and 2
    // to settle before the wordline.  Write data goes out on writes only, so
    // reads leave the data lines still.

    always_ff @(posedge clk) begin
        addr_taken  <= addr;
        wdata_taken <= wdata;
    end

    // cycle 0 of a write
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            phase_write <= 1'b0;
        else
            phase_write <= start && we;
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            a   <= 4'd0;
            din <= 16'd0;
        end else begin
            if (phase[0])
                a <= addr_taken;
            if (phase_write)
                din <= wdata_taken;
        end
    end

    // ------------------------------------------------------------------------
    // Read data
    // ------------------------------------------------------------------------
    // dout is captured at the edge that ends cycle 5.  capture is high in
    // cycle 5 of a read, a flop of its own because it enables 16 registers,
    // and without a reset for a faster clock to Q.  It is known from the
    // first edge in reset, while rdata and rvalid are still held.

    always_ff @(posedge clk)
        capture <= phase[4] && !write;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            rdata  <= 16'd0;
            rvalid <= 1'b0;
        end else begin
            rvalid <= capture;
            if (capture)
                rdata <= dout;
        end
    end

endmodule
