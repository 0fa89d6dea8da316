vassist_sram macro pattern with the sequencer in d_cosim
* ============================================================================
* macro.sp          checkerboard pattern through the transistor macro
* ============================================================================

.param vdd=1.8

* Trapezoidal integration rings on the currents of switched capacitive
* lines, so the probe charges and fast edges are integrated with Gear.
.option method=gear

* ----------------------------------------------------------------------------
* Supply, clock, bridges and pins
* ----------------------------------------------------------------------------
* The clock's first edge after reset (32.55 ns) starts the first of 36
* accesses, so the program ends at 1472.55 ns.

.include macro_fixture.spice

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

Asequencer [clk_d rst_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d
+ dout0_d]
+ [eq_d wl_en_d sae_d cs_d pre_d a3_d a2_d a1_d a0_d din15_d din14_d din13_d
+ din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d
+ din2_d din1_d din0_d errors4_d errors3_d errors2_d errors1_d errors0_d
+ done_d] sequencer

Astatus [errors4_d errors3_d errors2_d errors1_d errors0_d done_d]
+ [errors4 errors3 errors2 errors1 errors0 done] status_out

.model sequencer  d_cosim    simulation="ivlng" sim_args=["$ROOT/build/cosim/macro_top.vvp"] delay=300p

* ----------------------------------------------------------------------------
* Run and result
* ----------------------------------------------------------------------------
* The status is read at the last time point.  A level between the rails is
* an unknown bit, and it or a done that never rose counts all 18 reads as
* errors, never as zero.

.control
save v(errors4) v(errors3) v(errors2) v(errors1) v(errors0) v(done)
tran 100p 1500n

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
print pattern_errors
.endc

.end
