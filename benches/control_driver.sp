line driver bench: break before make on the lines of 16 columns
* ============================================================================
* control_driver.sp    break before make of the line drivers
* ============================================================================

.include ../spice/array.spice
.include ../build/netlist/control_driver.spice

.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply, ramped from zero
* ----------------------------------------------------------------------------
* Every driver supply and the array share one source, as in the macro.

Vdd    vdd    0 PWL(0 0 3n {vdd})
Vss    vss    0 0

* ----------------------------------------------------------------------------
* Phase inputs through 1 kOhm
* ----------------------------------------------------------------------------
* pre follows the ramp and holds the idle state.  At 6 ns pre falls and eq
* rises, and at 9 ns eq falls and cs rises, each pair on one edge.  wl_en
* and sae stay low, so the wordlines and the dummy row stay off.

Vpre   pre_src   0 PWL(0 0 3n {vdd} 6n {vdd} 6.1n 0)
Veq    eq_src    0 PWL(0 0 6n 0 6.1n {vdd} 9n {vdd} 9.1n 0)
Vcs    cs_src    0 PWL(0 0 9n 0 9.1n {vdd})
Vwl_en wl_en_src 0 0
Vsae   sae_src   0 0
Vdin   din_src   0 0

Rpre   pre_src   pre   1k
Req    eq_src    eq    1k
Rcs    cs_src    cs    1k
Rwl_en wl_en_src wl_en 1k
Rsae   sae_src   sae   1k
Rdin   din_src   din   1k

* ----------------------------------------------------------------------------
* Line drivers and 16 columns, wordlines held low
* ----------------------------------------------------------------------------

Xdriver eq wl_en sae cs pre pc pc_b eq_b cs_o cs_b sae_o wl_en_o
+ vdd vdd vdd vdd vdd vss control_driver

Xarray vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pc pc_b eq_b cs_o cs_b sae_o
+ din din din din din din din din din din din din din din din din
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15 vdd vss array

Cdout0  dout0  vss 2f
Cdout1  dout1  vss 2f
Cdout2  dout2  vss 2f
Cdout3  dout3  vss 2f
Cdout4  dout4  vss 2f
Cdout5  dout5  vss 2f
Cdout6  dout6  vss 2f
Cdout7  dout7  vss 2f
Cdout8  dout8  vss 2f
Cdout9  dout9  vss 2f
Cdout10 dout10 vss 2f
Cdout11 dout11 vss 2f
Cdout12 dout12 vss 2f
Cdout13 dout13 vss 2f
Cdout14 dout14 vss 2f
Cdout15 dout15 vss 2f
Cwl_en  wl_en_o vss 5f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* No probe current is integrated, so the trapezoidal rule serves.  Steps
* are capped at 20 ps, because at 50 ps the least gap at ff moved by 2.5 ps.

.option method=trap

.control
save v(vdd) v(pc) v(pc_b) v(eq_b) v(cs_o) v(cs_b)
tran 10p 11.5n 0 20p
let failed = 0
meas tran supply find v(vdd) at=5.9n
let high = 0.8 * supply
let low = 0.2 * supply

* ----------------------------------------------------------------------------
* pre falls and eq rises: precharger off before the equalizer turns on
* ----------------------------------------------------------------------------

let pc_off = -1e30
let pc_b_off = -1e30
let eq_on = -1e30
meas tran pc_off when v(pc)=high rise=1 from=6n to=8.9n
meas tran pc_b_off when v(pc_b)=low fall=1 from=6n to=8.9n
meas tran eq_on when v(eq_b)=high fall=1 from=6n to=8.9n
if pc_off = -1e30 or pc_b_off = -1e30 or eq_on = -1e30
  echo "control_driver: no pc, pc_b or eq_b edge after 6 ns"
  let failed = failed + 1
end
let pc_gap_ns = 1e9 * (eq_on - pc_off)
let pc_b_gap_ns = 1e9 * (eq_on - pc_b_off)

* ----------------------------------------------------------------------------
* eq falls and cs rises: equalizer off before the write select turns on
* ----------------------------------------------------------------------------

let eq_off = -1e30
let cs_on = -1e30
let cs_b_on = -1e30
meas tran eq_off when v(eq_b)=high rise=1 from=9n to=11.5n
meas tran cs_on when v(cs_o)=low rise=1 from=9n to=11.5n
meas tran cs_b_on when v(cs_b)=high fall=1 from=9n to=11.5n
if eq_off = -1e30 or cs_on = -1e30 or cs_b_on = -1e30
  echo "control_driver: no eq_b, cs_o or cs_b edge after 9 ns"
  let failed = failed + 1
end
let cs_gap_ns = 1e9 * (cs_on - eq_off)
let cs_b_gap_ns = 1e9 * (cs_b_on - eq_off)

* ----------------------------------------------------------------------------
* Least gap
* ----------------------------------------------------------------------------
* A failed measure leaves every figure unprinted, so the row fails.

let bbm_gap_ns = pc_gap_ns
if pc_b_gap_ns lt bbm_gap_ns
  let bbm_gap_ns = pc_b_gap_ns
end
if cs_gap_ns lt bbm_gap_ns
  let bbm_gap_ns = cs_gap_ns
end
if cs_b_gap_ns lt bbm_gap_ns
  let bbm_gap_ns = cs_b_gap_ns
end
if failed gt 0
  echo "control_driver: error, $&failed measures failed"
else
  print pc_gap_ns pc_b_gap_ns cs_gap_ns cs_b_gap_ns bbm_gap_ns
end
.endc
.end
