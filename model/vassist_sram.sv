// ============================================================================
// vassist_sram.sv    timed real-number model of the SRAM macro
// ============================================================================

`timescale 1ns / 1ps

// The model is timed behaviour and never synthesized, so the lint rules on
// flop and latch inference, and on blocking assignments, do not apply.  The
// file keeps the macro's name while the module carries the model's.
/* verilator lint_off DECLFILENAME */
/* verilator lint_off BLKSEQ */
/* verilator lint_off LATCH */
/* verilator lint_off SYNCASYNCNET */
/* verilator lint_off ZERODLY */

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

    // ------------------------------------------------------------------------
    // Corner parameters
    // ------------------------------------------------------------------------
    // The model bench writes one parameter file a corner from its block runs
    // and defines VASSIST_SRAM_PARAMS.  The defaults below are the file that
    // `signoff sim signoff/vassist_sram.toml model --corner tt_1v80_25C`
    // wrote (the column, decoder and line drivers extracted, the kit's
    // combined models), to four digits.  HIGH_DROOP_V is negative because
    // the cell's high node lifts the other bitline above half VDD.

`ifdef VASSIST_SRAM_PARAMS
    `include "vassist_sram_params.svh"
`else
    localparam real CORNER_VDD_V      = 1.8;
    localparam real WORDLINE_RISE_NS  = 0.9295;
    localparam real WORDLINE_FALL_NS  = 0.6239;
    localparam real CELL_CURRENT_UA   = 80.86;
    localparam real BITLINE_FF        = 26.99;
    localparam real HIGH_DROOP_V      = -0.1083;
    localparam real LOW_FLOOR_V       = -0.01323;
    localparam real SENSE_NS          = 0.8587;
    localparam real SENSE_DV_V        = 1.021;
    localparam real SENSE_CM_V        = 0.4975;
    localparam real SENSE_TAU_NS      = 1.012;
    localparam real SENSE_CM_NS_PER_V = -0.4611;
    localparam real SENSE_DV_MIN_V    = 0.5107;
    localparam real SENSE_CM_STEP_V   = 0.18;
    localparam real WRITE_NS          = 0.1054;
    localparam real WRITE_FJ          = 107.5;
    localparam real READ_FJ           = 151.6;
    localparam real VMIN_V            = 1.15;
`endif

    localparam int  COLUMNS = 16;
    localparam int  WORDS   = 16;

    // Edges closer than this count as one edge, because the sequencer moves
    // wl_en down and sae up (and eq down and cs up) on the same clock edge.
    localparam real ORDER_TOLERANCE_NS = 0.05;

    // ------------------------------------------------------------------------
    // Figures a testbench can read
    // ------------------------------------------------------------------------

    real access_ns;
    real sae_to_dout_ns;
    real write_column_fj;
    real read_column_fj;
    real energy_fj;
    real bitline_dv_v;
    real bitline_cm_v;
    logic dout_unknown;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    logic [15:0] memory [WORDS];
    logic        wordline;
    logic [3:0]  row;
    logic        writing;
    logic        developed;
    logic        order_fault;
    logic        supply_low;
    real         wordline_rise_ns;
    real         wordline_on_ns;
    real         sense_start_ns;

    // A two-state simulator shows no unknown, so every unknown output raises
    // dout_unknown, which a testbench checks in either simulator.
    task automatic unknown_output();
        dout         = 'x;
        dout_unknown = 1'b1;
    endtask

    initial begin
        for (int word = 0; word < WORDS; word++) memory[word] = 'x;
        unknown_output();
        wordline        = 1'b0;
        row             = '0;
        writing         = 1'b0;
        developed       = 1'b0;
        order_fault     = 1'b0;
        wordline_rise_ns = 0.0;
        wordline_on_ns  = 0.0;
        sense_start_ns  = 0.0;
        access_ns       = 0.0;
        sae_to_dout_ns  = 0.0;
        write_column_fj = 0.0;
        read_column_fj  = 0.0;
        energy_fj       = 0.0;
        bitline_dv_v    = 0.0;
        bitline_cm_v    = 0.0;
    end

    function automatic real supply_ratio();
        return vdd / CORNER_VDD_V;
    endfunction

    // ------------------------------------------------------------------------
    // Supply and phase order
    // ------------------------------------------------------------------------

    // A continuous assignment, so that a supply set once at time 0 counts.
    assign supply_low = vdd < VMIN_V;

    always @(supply_low) begin
        if (supply_low) unknown_output();
    end

    // A phase overlap leaves the output unknown until the next access.  The
    // equalizer against the write driver, or the precharger against the
    // wordline, also leaves the selected word unknown.
    always @(sae, wl_en, eq, cs, pre) begin
        #(ORDER_TOLERANCE_NS);
        if ((sae && wl_en) || (eq && cs) || (wl_en && pre)) begin
            order_fault = 1'b1;
            unknown_output();
        end
        if ((eq && cs) || (wl_en && pre)) memory[a] = 'x;
    end

    always @(negedge pre) order_fault = 1'b0;

    // ------------------------------------------------------------------------
    // Decoder and wordline
    // ------------------------------------------------------------------------

    always @(posedge wl_en) begin
        row = a;
        writing = cs;
        #(WORDLINE_RISE_NS);
        wordline         = 1'b1;
        wordline_rise_ns = $realtime;
    end

    // The pair is set before the wordline goes low, so a sense enable
    // waiting on the wordline finds it.
    always @(negedge wl_en) begin
        #(WORDLINE_FALL_NS);
        wordline_on_ns = $realtime - wordline_rise_ns;
        if (writing) begin
            write_column_fj = WRITE_FJ * supply_ratio() ** 2;
            energy_fj += COLUMNS * write_column_fj;
        end else begin
            develop();
        end
        wordline = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Write completion
    // ------------------------------------------------------------------------
    // The cell takes din once the wordline has been up for WRITE_NS with cs
    // still high; a shorter wordline leaves the cell unknown.

    always @(posedge wordline) begin
        if (writing) begin
            #(WRITE_NS);
            if (wordline && cs && !supply_low && !order_fault) memory[row] = din;
            else memory[row] = 'x;
        end
    end

    // ------------------------------------------------------------------------
    // Bitline development, dV = I_cell t / C_BL
    // ------------------------------------------------------------------------
    // Both bitlines start at half VDD from the equalizer.  The side that the
    // cell pulls down stops at its floor, and the other one loses its droop.

    task automatic develop();
        real half;
        real low;
        real high;
        half = 0.5 * vdd;
        low  = half - CELL_CURRENT_UA * 1e-6 * wordline_on_ns * 1e-9 / (BITLINE_FF * 1e-15);
        if (low < LOW_FLOOR_V * supply_ratio()) low = LOW_FLOOR_V * supply_ratio();
        high = half - HIGH_DROOP_V * supply_ratio();
        bitline_dv_v = high - low;
        bitline_cm_v = 0.5 * (high + low);
        developed    = 1'b1;
    endtask

    always @(posedge eq) begin
        developed    = 1'b0;
        bitline_dv_v = 0.0;
        bitline_cm_v = 0.5 * vdd;
    end

    // ------------------------------------------------------------------------
    // Sense path: precharger latch, StrongARM, SR latch and output
    // ------------------------------------------------------------------------
    // The decision time grows as the log of the differential falls, and
    // moves with the common mode.  A pair smaller than the smallest one the
    // block run resolved, or a common mode outside the range it covered,
    // gives an unknown output.

    function automatic real decision_ns(real dv, real cm);
        return SENSE_NS + SENSE_TAU_NS * $ln(SENSE_DV_V * supply_ratio() / dv)
               + SENSE_CM_NS_PER_V * (cm - SENSE_CM_V * supply_ratio());
    endfunction

    function automatic logic resolvable(real dv, real cm);
        real ratio;
        ratio = supply_ratio();
        return developed && dv >= SENSE_DV_MIN_V * ratio
               && cm >= SENSE_CM_V * ratio - 0.5 * SENSE_CM_STEP_V * ratio
               && cm <= SENSE_CM_V * ratio + SENSE_CM_STEP_V * ratio;
    endfunction

    // The precharger latch fires only once the wordline is off, so the
    // decision waits for it; the decision time counts from sae all the same.
    always @(posedge sae) begin
        real delay;
        logic [15:0] value;
        sense_start_ns = $realtime;
        #(ORDER_TOLERANCE_NS);
        wait (!wordline);
        if (!resolvable(bitline_dv_v, bitline_cm_v) || supply_low || order_fault) begin
            unknown_output();
        end else begin
            delay = decision_ns(bitline_dv_v, bitline_cm_v) - ($realtime - sense_start_ns);
            if (delay < 0.0) delay = 0.0;
            value = memory[row];
            #(delay);
            if (sae && !supply_low && !order_fault) begin
                dout           = value;
                dout_unknown   = $isunknown(value);
                sae_to_dout_ns = $realtime - sense_start_ns;
                access_ns      = $realtime - wordline_rise_ns;
            end else begin
                unknown_output();
            end
            read_column_fj = READ_FJ * supply_ratio() ** 2;
            energy_fj += COLUMNS * read_column_fj;
        end
    end

endmodule

/* verilator lint_on ZERODLY */
/* verilator lint_on SYNCASYNCNET */
/* verilator lint_on LATCH */
/* verilator lint_on BLKSEQ */
/* verilator lint_on DECLFILENAME */
