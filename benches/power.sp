vassist_sram macro supply power with alternating reads and writes
* ============================================================================
* power.sp          macro supply power, alternating reads and writes
* ============================================================================

.param vdd=1.8

* The whole supply current is averaged, never a rectified part of it, and
* the trapezoidal rule conserves charge step by step, so it serves.
.option method=trap
.option klu
.option bypass=1

* ----------------------------------------------------------------------------
* Supply, clock, bridges and pins
* ----------------------------------------------------------------------------
* The clock's first edge after reset (32.5 ns) starts the first of 14
* accesses, so the program ends at 592.5 ns.

.include macro_fixture.spice
.include ../build/stimulus/macro_cells.spice

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

Asequencer [clk_d rst_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d
+ dout0_d]
+ [eq_d wl_en_d sae_d cs_d pre_d a3_d a2_d a1_d a0_d din15_d din14_d din13_d
+ din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d
+ din2_d din1_d din0_d errors2_d errors1_d errors0_d
+ done_d window_d] sequencer

Astatus [errors2_d errors1_d errors0_d done_d window_d]
+ [errors2 errors1 errors0 done window] status_out

.model sequencer  d_cosim    simulation="ivlng" sim_args=["$ROOT/build/cosim/power_top.vvp"] delay=300p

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
save v(errors2) v(errors1) v(errors0) v(done) v(window) v(vdd_macro) i(vmacro)
+ $cell_nodes
tran 100p 620n 0 1n

* ----------------------------------------------------------------------------
* Power and reads
* ----------------------------------------------------------------------------
* Power is averaged over the window flag, which spans the 12 accesses after
* the two warm-up writes.  Reads are checked as in the pattern bench, and a
* window or a program that never closed makes the figures fail.

let failed = 0
let window_start = -1e30
let window_stop = -1e30
meas tran window_start when v(window)=0.5 rise=1
meas tran window_stop when v(window)=0.5 fall=1
meas tran supply find v(vdd_macro) at=$&window_start
benches/measure/supply_charge vmacro $&window_start $&window_stop
let macro_uw = 1e6 * supply * charge / (window_stop - window_start)
let window_ns = 1e9 * (window_stop - window_start)

let last = length(time) - 1
let count = 0
let unknown = 0
foreach bit errors2 errors1 errors0 done
  let level = v($bit)[last]
  let unknown = unknown + (level gt 0.2 and level lt 0.8)
end
foreach bit errors2 errors1 errors0
  let count = 2 * count + (v($bit)[last] gt 0.5)
end
let read_errors = count
if unknown gt 0 or v(done)[last] lt 0.5
  let read_errors = 6
end

* ----------------------------------------------------------------------------
* Cells at the start of the window
* ----------------------------------------------------------------------------

benches/measure/mid_rail $&window_start $&supply
if failed gt 0 or mid_rail_nodes gt 0
  let macro_uw = 1e6
end

print macro_uw window_ns read_errors
print mid_rail_nodes
.endc

.end
