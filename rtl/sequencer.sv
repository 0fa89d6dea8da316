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

    localparam logic [2:0] EQ_FIRST  = 3'd1;
    localparam logic [2:0] EQ_LAST   = 3'd2;
    localparam logic [2:0] WORDLINE  = 3'd3;
    localparam logic [2:0] SENSE     = 3'd4;
    localparam logic [2:0] CAPTURE   = 3'd5;
    localparam logic [2:0] PRE_FIRST = 3'd5;
    localparam logic [2:0] LAST      = 3'd7;

    logic       busy;
    logic [2:0] cycle;
    logic       write;

    logic       start;
    logic       next_busy;
    logic [2:0] next_cycle;
    logic       next_write;

    // ------------------------------------------------------------------------
    // Access state
    // ------------------------------------------------------------------------

    assign start = ready && req;

    always_comb begin
        next_busy  = busy;
        next_cycle = cycle;
        next_write = write;
        if (start) begin
            next_busy  = 1'b1;
            next_cycle = 3'd0;
            next_write = we;
        end else if (busy && cycle == LAST) begin
            next_busy  = 1'b0;
            next_cycle = 3'd0;
            next_write = 1'b0;
        end else if (busy) begin
            next_cycle = cycle + 3'd1;
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            busy  <= 1'b0;
            cycle <= 3'd0;
            write <= 1'b0;
        end else begin
            busy  <= next_busy;
            cycle <= next_cycle;
            write <= next_write;
        end
    end

    // ------------------------------------------------------------------------
    // Phase outputs
    // ------------------------------------------------------------------------
    // Each phase is decoded from the next state and registered, so every
    // output is a flop and moves on the rising edge alone.

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            eq    <= 1'b0;
            wl_en <= 1'b0;
            cs    <= 1'b0;
            sae   <= 1'b0;
            pre   <= 1'b1;
            ready <= 1'b1;
        end else begin
            eq    <= next_busy && (next_cycle == EQ_FIRST || next_cycle == EQ_LAST);
            wl_en <= next_busy && next_cycle == WORDLINE;
            cs    <= next_busy && next_cycle == WORDLINE && next_write;
            sae   <= next_busy && next_cycle == SENSE && !next_write;
            pre   <= !next_busy || next_cycle >= PRE_FIRST;
            ready <= !next_busy || next_cycle == LAST;
        end
    end

    // ------------------------------------------------------------------------
    // Address and write data
    // ------------------------------------------------------------------------
    // Write data is taken on writes only, so reads leave the data lines still.

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            a   <= 4'd0;
            din <= 16'd0;
        end else if (start) begin
            a <= addr;
            if (we)
                din <= wdata;
        end else if (!next_busy) begin
            a   <= 4'd0;
            din <= 16'd0;
        end
    end

    // ------------------------------------------------------------------------
    // Read data
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            rdata  <= 16'd0;
            rvalid <= 1'b0;
        end else begin
            rvalid <= busy && cycle == CAPTURE && !write;
            if (busy && cycle == CAPTURE && !write)
                rdata <= dout;
        end
    end

endmodule
