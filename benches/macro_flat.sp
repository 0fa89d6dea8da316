vassist_sram extracted macro pattern with the sequencer in d_cosim
* ============================================================================
* macro_flat.sp     checkerboard pattern through the extracted macro
* ============================================================================
* The macro's netlist is flat below xmacro, so its cells' starting states
* come from their own file.  Otherwise this is benches/macro.sp.

.param vdd=1.8

* Only the sequencer's status is judged and no probe current is
* integrated, so the trapezoidal rule serves.
.option method=trap
.option klu
.option bypass=1

* ----------------------------------------------------------------------------
* Supply, clock, bridges and pins
* ----------------------------------------------------------------------------
* The clock's first edge after reset (32.5 ns) starts the first of 36
* accesses, so the program ends at 1472.5 ns.

.include macro_fixture.spice
.include ../build/stimulus/macro_cells_flat.spice

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

Asequencer [clk_d rst_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d
+ dout0_d]
+ [eq_d wl_en_d sae_d cs_d pre_d a3_d a2_d a1_d a0_d din15_d din14_d din13_d
+ din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d
+ din2_d din1_d din0_d errors4_d errors3_d errors2_d errors1_d errors0_d
+ done_d first_read_d] sequencer

Astatus [errors4_d errors3_d errors2_d errors1_d errors0_d done_d first_read_d]
+ [errors4 errors3 errors2 errors1 errors0 done first_read] status_out

.model sequencer  d_cosim    simulation="ivlng" sim_args=["$ROOT/build/cosim/macro_top.vvp"] delay=300p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* With any XSPICE device in the deck, ngspice cuts the truncation error
* tolerance (trtol) of the whole circuit from 7 to 1, which costs about 1.7
* times the time points.  xtrtol keeps the default of the analog benches.
* Steps are capped at 1 ns, because a 2.5 ns cap moved the power figure by
* 1.2%.

.control
set xtrtol=7
save v(errors4) v(errors3) v(errors2) v(errors1) v(errors0) v(done)
+ v(first_read) v(vdd_macro) $cell_nodes
tran 100p 1500n 0 1n

* ----------------------------------------------------------------------------
* Pattern
* ----------------------------------------------------------------------------
* The status is read at the last time point.  A level between the rails is
* an unknown bit, and it or a done that never rose counts all 18 reads as
* errors, never as zero.

let last = length(time) - 1
let count = 0
let unknown = 0
foreach bit errors4 errors3 errors2 errors1 errors0 done
  let level = v($bit)[last]
  let unknown = unknown + (level gt 0.2 and level lt 0.8)
end
foreach bit errors4 errors3 errors2 errors1 errors0
  let count = 2 * count + (v($bit)[last] gt 0.5)
end

let pattern_errors = count
if unknown gt 0 or v(done)[last] lt 0.5
  let pattern_errors = 18
end

* ----------------------------------------------------------------------------
* Cells at the first read
* ----------------------------------------------------------------------------
* A count that cannot be made (no first read, a missing node) fails, and
* so does the pattern.

let failed = 0
let first_read_time = -1e30
meas tran first_read_time when v(first_read)=0.5 rise=1
meas tran supply find v(vdd_macro) at=1400n
benches/measure/mid_rail $&first_read_time $&supply
if failed gt 0
  let pattern_errors = 18
end

print pattern_errors
print mid_rail_nodes
.endc

.end
