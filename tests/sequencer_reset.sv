// ============================================================================
// sequencer_reset.sv      unknown outputs of the sequencer after reset
// ============================================================================

`timescale 1ns / 1ps

module sequencer_reset;

    localparam realtime PERIOD = 5.0;

    logic        clk   = 1'b0;
    logic        rst   = 1'b0;
    logic        req   = 1'b0;
    logic        we    = 1'bx;
    logic [3:0]  addr  = 'x;
    logic [15:0] wdata = 'x;
    logic [15:0] dout  = 'x;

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

    int unknown_outputs = 0;

    // Each output port with an X or Z on any bit counts once at each look.
    task automatic look(input string when);
        string unknown;
        unknown = "";
        if ($isunknown(eq))     unknown = {unknown, " eq"};
        if ($isunknown(wl_en))  unknown = {unknown, " wl_en"};
        if ($isunknown(sae))    unknown = {unknown, " sae"};
        if ($isunknown(cs))     unknown = {unknown, " cs"};
        if ($isunknown(pre))    unknown = {unknown, " pre"};
        if ($isunknown(a))      unknown = {unknown, " a"};
        if ($isunknown(din))    unknown = {unknown, " din"};
        if ($isunknown(rdata))  unknown = {unknown, " rdata"};
        if ($isunknown(rvalid)) unknown = {unknown, " rvalid"};
        if ($isunknown(ready))  unknown = {unknown, " ready"};
        for (int index = 0; index < unknown.len(); index++)
            if (unknown[index] == " ")
                unknown_outputs++;
        if (unknown != "")
            $display("sequencer_reset: %s, unknown:%s", when, unknown);
    endtask

    // ------------------------------------------------------------------------
    // Program
    // ------------------------------------------------------------------------
    // The reset is asynchronous, so the first look comes before any clock
    // edge. The inputs other than req stay X throughout, because an idle
    // sequencer must not pass them on.

    initial begin
        #1 rst = 1'b1;
        #1 look("in reset, no clock edge yet");

        repeat (4) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        look("in reset, four clock edges");

        #1 rst = 1'b0;
        repeat (8) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        look("eight idle cycles after reset");

        $display("sequencer.unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
