// ============================================================================
// sequencer_tb.sv      self-checking testbench of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime PERIOD          = 5.0;
    localparam int      SEED            = 1977;
    localparam int      RANDOM_ACCESSES = 600;
    localparam int      LEAST_READS     = 300;
    localparam int      ACCEPT_CYCLES   = 16;

    logic        clk   = 1'b0;
    logic        rst   = 1'b1;
    logic        req   = 1'b0;
    logic        we    = 1'b0;
    logic [3:0]  addr  = 4'd0;
    logic [15:0] wdata = 16'd0;
    real         vdd   = 1.8;

    logic        eq;
    logic        wl_en;
    logic        sae;
    logic        cs;
    logic        pre;
    logic [3:0]  a;
    logic [15:0] din;
    logic [15:0] dout;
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

    vassist_sram_model macro (
        .a     (a),
        .din   (din),
        .dout  (dout),
        .eq    (eq),
        .wl_en (wl_en),
        .sae   (sae),
        .cs    (cs),
        .pre   (pre),
        .vdd   (vdd)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------

    int failures       = 0;
    int checks         = 0;
    int reads_compared = 0;
    int reads_skipped  = 0;
    int writes         = 0;
    int resets         = 0;

    function automatic void check(input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("sequencer_tb: %0t ps FAILED %s", $realtime, what);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Expected access state
    // ------------------------------------------------------------------------
    // Follows the requests on its own, so that a sequencer whose ready or
    // cycle count goes wrong is measured against the cycle table and not
    // against itself.

    logic        busy           = 1'b0;
    int          cycle          = 0;
    logic        write          = 1'b0;
    logic [3:0]  access_addr    = 4'd0;
    logic [15:0] access_data    = 16'd0;
    int          accepted       = 0;
    logic        wordline_seen  = 1'b0;
    logic [15:0] captured       = 16'd0;

    logic [15:0] memory [16];
    logic        known  [16];

    initial
        for (int word = 0; word < 16; word++)
            known[word] = 1'b0;

    function automatic logic expected_ready();
        return !busy || cycle == 7;
    endfunction

    // Sampled before the sequencer's flops move on the same edge.
    always @(posedge clk or posedge rst) begin
        if (rst) begin
            if (busy && write && cycle == 3)
                known[access_addr] = 1'b0;
            busy          = 1'b0;
            cycle         = 0;
            write         = 1'b0;
            wordline_seen = 1'b0;
        end else begin
            if (busy && cycle == 3 && write) begin
                memory[access_addr] = access_data;
                known[access_addr]  = 1'b1;
            end
            if (busy && cycle == 5 && !write)
                captured = dout;
            wordline_seen = wl_en === 1'b1;

            if (expected_ready() && req) begin
                busy        = 1'b1;
                cycle       = 0;
                write       = we;
                access_addr = addr;
                access_data = wdata;
                accepted++;
            end else if (busy && cycle == 7) begin
                busy = 1'b0;
                cycle = 0;
            end else if (busy) begin
                cycle++;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Cycle table
    // ------------------------------------------------------------------------

    always @(negedge clk) begin
        if (rst) begin
            check(pre === 1'b1, "pre held in reset");
            check({eq, wl_en, cs, sae} === 4'b0000, "phases low in reset");
            check(rvalid === 1'b0 && ready === 1'b1, "rvalid low and ready high in reset");
        end else begin
            check(eq    === (busy && (cycle == 1 || cycle == 2)),  $sformatf("eq in cycle %0d", cycle));
            check(wl_en === (busy && cycle == 3),                  $sformatf("wl_en in cycle %0d", cycle));
            check(cs    === (busy && cycle == 3 && write),         $sformatf("cs in cycle %0d", cycle));
            check(sae   === (busy && cycle == 4 && !write),        $sformatf("sae in cycle %0d", cycle));
            check(pre   === (!busy || cycle >= 5),                 $sformatf("pre in cycle %0d", cycle));
            check(ready === expected_ready(),                      $sformatf("ready in cycle %0d", cycle));
            check(rvalid === (busy && cycle == 6 && !write),       $sformatf("rvalid in cycle %0d", cycle));

            // Phase rules that hold whatever the cycle count
            check(!(eq === 1'b1 && cs === 1'b1), "eq with cs");
            check(!(sae === 1'b1 && (cs === 1'b1 || write)), "sense enable in a write");
            if (!busy)
                check(pre === 1'b1, "pre held in idle");
            if (sae === 1'b1)
                check(wordline_seen && wl_en === 1'b0, "sense enable one cycle after the wordline");
            if (wordline_seen && busy && !write)
                check(sae === 1'b1, "sense enable after the wordline of a read");

            // a and din are driven from the end of cycle 0
            if (busy && cycle >= 1) begin
                check(a === access_addr, $sformatf("address %h held, found %h", access_addr, a));
                if (write)
                    check(din === access_data, $sformatf("write data %h held, found %h", access_data, din));
            end

            if (busy && cycle == 6 && !write) begin
                check(rdata === captured,
                      $sformatf("read data %h captured at the end of cycle 5, found %h", captured, rdata));
                if (known[access_addr]) begin
                    reads_compared++;
                    check(rdata === memory[access_addr],
                          $sformatf("word %0d read %h, written %h", access_addr, rdata, memory[access_addr]));
                end else begin
                    reads_skipped++;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus tasks
    // ------------------------------------------------------------------------
    // Every task starts and ends on a falling edge. A request is held until
    // the edge that accepts it, so a second request made at once follows
    // the first back to back.

    task automatic request(input logic write_access, input logic [3:0] address,
                           input logic [15:0] data);
        int accepted_before;
        accepted_before = accepted;
        req   = 1'b1;
        we    = write_access;
        addr  = address;
        wdata = data;
        for (int wait_cycles = 0; accepted == accepted_before; wait_cycles++) begin
            if (wait_cycles == ACCEPT_CYCLES) begin
                check(1'b0, $sformatf("request to word %0d never accepted", address));
                break;
            end
            @(negedge clk);
        end
        req   = 1'b0;
        we    = 1'b0;
        addr  = 4'd0;
        wdata = 16'd0;
        if (write_access)
            writes++;
    endtask

    task automatic write_word(input logic [3:0] address, input logic [15:0] data);
        request(1'b1, address, data);
    endtask

    task automatic read_word(input logic [3:0] address);
        request(1'b0, address, 16'd0);
    endtask

    task automatic finish_access();
        while (busy)
            @(negedge clk);
    endtask

    task automatic idle(input int cycles);
        finish_access();
        repeat (cycles) @(negedge clk);
    endtask

    // Reset is asserted and released a nanosecond after a falling edge, away
    // from both clock edges.
    task automatic reset_for(input int cycles);
        #1 rst = 1'b1;
        resets++;
        repeat (cycles) @(negedge clk);
        #1 rst = 1'b0;
        @(negedge clk);
    endtask

    task automatic reset_in_cycle(input logic write_access, input logic [3:0] address,
                                  input logic [15:0] data, input int reset_cycle);
        request(write_access, address, data);
        repeat (reset_cycle) @(negedge clk);
        reset_for(2);
    endtask

    // ------------------------------------------------------------------------
    // Program
    // ------------------------------------------------------------------------

    function automatic logic [15:0] pattern(input int word);
        return word[0] ? 16'hAAAA : 16'h5555;
    endfunction

    int random_state = SEED;

    initial begin
        logic        random_write;
        logic [3:0]  random_addr;
        logic [15:0] random_data;

        // Power-up reset
        repeat (3) @(negedge clk);
        #1 rst = 1'b0;
        @(negedge clk);

        // Every word written and read back to back
        for (int word = 0; word < 16; word++)
            write_word(word, pattern(word));
        for (int word = 0; word < 16; word++)
            read_word(word);

        // Back-to-back writes of opposite data
        write_word(4'd3, 16'h0000);
        write_word(4'd3, 16'hFFFF);
        write_word(4'd4, 16'h0000);
        read_word(4'd3);
        read_word(4'd4);
        write_word(4'd0, 16'h5A5A);
        write_word(4'd15, 16'hA5A5);
        read_word(4'd0);
        read_word(4'd15);

        // A read of the word just written
        write_word(4'd7, 16'h1234);
        read_word(4'd7);
        write_word(4'd7, ~16'h1234);
        read_word(4'd7);

        // Reads after idle
        idle(40);
        read_word(4'd7);
        idle(1);
        read_word(4'd3);
        idle(40);
        write_word(4'd9, 16'hC3C3);
        idle(3);
        read_word(4'd9);

        // Reset in every cycle of a write and of a read
        for (int reset_cycle = 0; reset_cycle < 8; reset_cycle++) begin
            reset_in_cycle(1'b1, 4'd10, reset_cycle[0] ? 16'hF0F0 : 16'h0F0F, reset_cycle);
            read_word(4'd10);
            reset_in_cycle(1'b0, 4'd10, 16'd0, reset_cycle);
            write_word(4'd10, 16'h8001);
            read_word(4'd10);
        end

        // Seeded random accesses, with idle gaps and the odd reset
        for (int step = 0; step < RANDOM_ACCESSES; step++) begin
            random_write = $random(random_state);
            random_addr  = $random(random_state);
            random_data  = $random(random_state);
            request(random_write, random_addr, random_data);
            case ($unsigned($random(random_state)) % 16)
                0:       idle($unsigned($random(random_state)) % 6);
                1: begin
                    repeat ($unsigned($random(random_state)) % 8) @(negedge clk);
                    reset_for(1 + $unsigned($random(random_state)) % 3);
                end
                default: ;
            endcase
        end
        idle(2);

        // A program that compared too few reads proves nothing
        check(reads_compared >= LEAST_READS,
              $sformatf("%0d reads compared, at least %0d expected", reads_compared, LEAST_READS));

        $display("sequencer_tb: %0d checks, %0d writes, %0d reads compared, %0d reads of unknown words, %0d resets",
                 checks, writes, reads_compared, reads_skipped, resets);
        $display("sequencer.checks = %0d", checks);
        $display("sequencer.reads_compared = %0d", reads_compared);
        $display("sequencer.failures = %0d", failures);
        $finish;
    end

    // A program that hangs ends the run with no figure.
    initial begin
        #2_000_000;
        $fatal(1, "sequencer_tb: program did not finish");
    end

endmodule
