sense_amp bench: StrongARM decision time against differential and common mode
* ============================================================================
* sense_amp.sp    decision time of the sense amplifier alone
* ============================================================================
* One sense amplifier decides six input pairs in turn, each polarity after
* the opposite one so that dout must move: the full-swing pair that the
* precharger latch hands it in a read, the pair that a read presents before
* the latch fires (0.46 VDD against ground), and 100 mV about half VDD.
* Inputs come through 2 kOhm, sense enable from an inverter on the supply.

.include ../build/netlist/sense_amp.spice

.param vdd=1.8

Vdd   vdd   0 PWL(0 0 20n {vdd})
Vss   vss   0 0

* input pairs, 20 ns a decision: a 0 that sets dout low, then full swing 1
* and 0, read pair 1 and 0, 100 mV about half VDD 1 and 0
Vbl   bl_src  0 PWL(0 0 20n 0 40n 0 40.2n {vdd} 60n {vdd} 60.2n 0
+ 80n 0 80.2n {0.46*vdd} 100n {0.46*vdd} 100.2n 0
+ 120n 0 120.2n {0.5*vdd+0.05} 140n {0.5*vdd+0.05} 140.2n {0.5*vdd-0.05})
Vblb  blb_src 0 PWL(0 0 20n {vdd} 40n {vdd} 40.2n 0 60n 0 60.2n {vdd}
+ 80n {vdd} 80.2n 0 100n 0 100.2n {0.46*vdd}
+ 120n {0.46*vdd} 120.2n {0.5*vdd-0.05} 140n {0.5*vdd-0.05} 140.2n {0.5*vdd+0.05})
Rbl   bl_src  bl  2k
Rblb  blb_src blb 2k

* sense enable high 5 ns in each 20 ns, from 25 ns on
Vsae_in sae_in 0 PWL(0 {vdd} 20n {vdd} 25n {vdd} 25.15n 0 30n 0 30.15n {vdd} 45n {vdd} 45.15n 0 50n 0 50.15n {vdd}
+ 65n {vdd} 65.15n 0 70n 0 70.15n {vdd} 85n {vdd} 85.15n 0 90n 0 90.15n {vdd}
+ 105n {vdd} 105.15n 0 110n 0 110.15n {vdd} 125n {vdd} 125.15n 0 130n 0 130.15n {vdd}
+ 145n {vdd} 145.15n 0 150n 0 150.15n {vdd})
Xsae_n sae sae_in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsae_p sae sae_in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

Xsense bl blb sae dout vdd vss sense_amp

* a digital input and the wire to the macro edge
Xload_n load_out dout vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_p load_out dout vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.option method=gear
.tran 20p 160n 0 200p

.control
save v(vdd) v(sae) v(dout) v(bl) v(blb)
run
let failed = 0

* ----------------------------------------------------------------------------
* Decision time, sense enable at half VDD to dout at half VDD
* ----------------------------------------------------------------------------
* A pair that does not move dout within the 5 ns of sense enable gives 5 ns
* and counts as undecided.

meas tran supply find v(vdd) at=40n
let half = 0.5 * supply
let undecided = 0
let case = 0
foreach first 45n 85n 125n
  let worst = 0
  foreach polarity 0 1
    let start = $first + 20n * $polarity
    let stop = start + 5n
    let enable = -1e30
    let decided = -1e30
    meas tran enable when v(sae)=half rise=1 from=$&start to=$&stop
    if $polarity = 0
      meas tran decided when v(dout)=half rise=1 from=$&start to=$&stop
    else
      meas tran decided when v(dout)=half fall=1 from=$&start to=$&stop
    end
    if enable = -1e30
      let failed = failed + 1
    end
    if decided = -1e30
      let undecided = undecided + 1
      let this_ns = 5
    else
      let this_ns = 1e9 * (decided - enable)
    end
    if this_ns gt worst
      let worst = this_ns
    end
  end
  let decision_$&case = worst
  let case = case + 1
end
let full_decision_ns = decision_0
let read_decision_ns = decision_1
let small_decision_ns = decision_2

let decision_ns = full_decision_ns
if failed gt 0
  let decision_ns = 1000
end
print decision_ns full_decision_ns read_decision_ns small_decision_ns undecided
.endc
.end
