// ============================================================================
// vassist_sram_standin.sv      untimed stand-in for the macro model
// ============================================================================
// Carries the ports of vassist_sram_model so that the sequencer testbench can
// be compiled against either. It holds the words in a plain array and only
// checks the order of the phases. A read whose phases came out of order
// returns X, and a write out of order leaves its word X.

`timescale 1ns / 1ps

module vassist_sram_model (
    input  logic [3:0]  a,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  logic        eq,
    input  logic        wl_en,
    input  logic        sae,
    input  logic        cs,
    input  logic        pre,
    input  real         vdd
);

    logic [15:0] words [16];
    logic        equalized;
    logic        wordline_done;
    logic        out_of_order;

    initial begin
        for (int word = 0; word < 16; word++)
            words[word] = 'x;
        dout          = 'x;
        equalized     = 1'b0;
        wordline_done = 1'b0;
        out_of_order  = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Phase order
    // ------------------------------------------------------------------------
    // The sequencer moves several phases on one clock edge, so each check is
    // made a settling time after the edge that starts it.

    localparam realtime SETTLE = 0.2;

    always @(posedge pre) begin
        equalized     = 1'b0;
        wordline_done = 1'b0;
        out_of_order  = 1'b0;
    end

    always @(negedge eq)
        if (!pre)
            equalized = 1'b1;

    always @(posedge eq) begin
        #SETTLE;
        if (pre || wl_en || cs || sae)
            out_of_order = 1'b1;
    end

    always @(negedge wl_en)
        wordline_done = 1'b1;

    // ------------------------------------------------------------------------
    // Write
    // ------------------------------------------------------------------------

    always @(posedge wl_en) begin
        #SETTLE;
        if (!equalized || eq || pre || sae)
            out_of_order = 1'b1;
        if (cs)
            words[a] = out_of_order ? 'x : din;
    end

    // ------------------------------------------------------------------------
    // Read
    // ------------------------------------------------------------------------

    always @(posedge sae) begin
        #SETTLE;
        if (out_of_order || !wordline_done || wl_en || cs || eq || pre)
            dout = 'x;
        else
            dout = words[a];
    end

endmodule
