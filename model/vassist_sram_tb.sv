// ============================================================================
// vassist_sram_tb.sv    write, read back and timing of the macro model
// ============================================================================

`timescale 1ns / 1ps

module vassist_sram_tb;

    localparam real CYCLE_NS = 5.0;

    logic [3:0]  a;
    logic [15:0] din;
    logic [15:0] dout;
    logic        eq;
    logic        wl_en;
    logic        sae;
    logic        cs;
    logic        pre;
    real         vdd;

    logic probe;
    logic four_state;
    int   failures;
    real access_worst_ns;
    real sense_worst_ns;

    vassist_sram_model dut (
        .a(a), .din(din), .dout(dout),
        .eq(eq), .wl_en(wl_en), .sae(sae), .cs(cs), .pre(pre),
        .vdd(vdd)
    );

    // ------------------------------------------------------------------------
    // One access on the cycle table, eight cycles
    // ------------------------------------------------------------------------
    // early raises sae with the wordline, a slip the model must refuse.

    task automatic access(input logic write, input logic [3:0] word,
                          input logic [15:0] data, input logic early);
        for (int cycle = 0; cycle < 8; cycle++) begin
            if (cycle == 0) begin
                a   = word;
                din = data;
            end
            eq    = cycle == 1 || cycle == 2;
            wl_en = cycle == 3;
            cs    = cycle == 3 && write;
            sae   = (cycle == 4 && !write) || (cycle == 3 && early);
            pre   = cycle >= 5;
            #(CYCLE_NS);
        end
    endtask

    // Icarus must show the unknown on dout as well as on the model's flag.
    task automatic expect_unknown(input string what);
        if (!dut.dout_unknown || (four_state && !$isunknown(dout))) begin
            $display("%s gave %h, expected unknown", what, dout);
            failures++;
        end
    endtask

    task automatic write_word(input logic [3:0] word, input logic [15:0] data);
        access(1'b1, word, data, 1'b0);
    endtask

    // dout is captured at the edge that ends cycle 5
    task automatic read_word(input logic [3:0] word, input logic [15:0] expected);
        access(1'b0, word, '0, 1'b0);
        if (dout !== expected || dut.dout_unknown) begin
            $display("read of word %0d gave %h, expected %h", word, dout, expected);
            failures++;
        end
        if (dut.access_ns > access_worst_ns) access_worst_ns = dut.access_ns;
        if (dut.sae_to_dout_ns > sense_worst_ns) sense_worst_ns = dut.sae_to_dout_ns;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        probe           = 1'bx;
        four_state      = $isunknown(probe);
        failures        = 0;
        access_worst_ns = 0.0;
        sense_worst_ns  = 0.0;
        a     = '0;
        din   = '0;
        eq    = 1'b0;
        wl_en = 1'b0;
        sae   = 1'b0;
        cs    = 1'b0;
        pre   = 1'b1;
        vdd   = dut.CORNER_VDD_V;
        #(4 * CYCLE_NS);

        // both polarities in every column, each read after the opposite data
        write_word(4'd3, 16'h5a5a);
        write_word(4'd12, 16'ha5a5);
        read_word(4'd3, 16'h5a5a);
        read_word(4'd12, 16'ha5a5);
        write_word(4'd3, 16'ha5a5);
        read_word(4'd3, 16'ha5a5);
        read_word(4'd12, 16'ha5a5);

        $display("access_ns = %.6f", access_worst_ns);
        $display("sae_to_dout_ns = %.6f", sense_worst_ns);
        $display("write_fj = %.6f", dut.write_column_fj);
        $display("read_fj = %.6f", dut.read_column_fj);
        $display("vmin_v = %.6f", dut.VMIN_V);
        $display("bitline_dv_v = %.6f", dut.bitline_dv_v);
        $display("bitline_cm_v = %.6f", dut.bitline_cm_v);

        // sense enable with the wordline
        access(1'b0, 4'd12, '0, 1'b1);
        expect_unknown("sense enable with the wordline");

        read_word(4'd12, 16'ha5a5);

        // below the minimum supply
        vdd = dut.VMIN_V - 0.05;
        #(CYCLE_NS);
        expect_unknown("supply below minimum");
        access(1'b0, 4'd3, '0, 1'b0);
        expect_unknown("read below minimum supply");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
