sense_amp bench: StrongARM decision time against differential and common mode
* ============================================================================
* sense_amp.sp    decision time and kickback of the sense amplifier alone
* ============================================================================

.include ../build/netlist/sense_amp.spice

.param vdd=1.8

Vdd   vdd   0 PWL(0 0 20n {vdd})
Vss   vss   0 0

* ----------------------------------------------------------------------------
* Driven inputs, 20 ns a decision
* ----------------------------------------------------------------------------
* A 0 that sets dout low, then full swing 1 and 0, read pair 1 and 0, 100 mV
* about half VDD 1 and 0, each after the opposite one so that dout must move.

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

* ----------------------------------------------------------------------------
* Floating bitlines, one amplifier a case, all deciding at 25 ns
* ----------------------------------------------------------------------------
* Each pair is 28 fF a line, set by .ic and joined only to the amplifier's
* input gates, so the kickback of the decision stays on it.  Every amplifier
* has a sense-enable inverter and a dout load of its own, the same as the
* driven one.

.ic v(bl_read1)={0.46*vdd} v(blb_read1)=0
.ic v(bl_read0)=0 v(blb_read0)={0.46*vdd}
.ic v(bl_small1)={0.5*vdd+0.05} v(blb_small1)={0.5*vdd-0.05}
.ic v(bl_small0)={0.5*vdd-0.05} v(blb_small0)={0.5*vdd+0.05}

* The SR latch powers up at random, so a bench switch holds it at the value
* opposite to the case through the supply ramp and opens at 22 ns: q low
* gives dout 0, q_b low gives dout 1.
Vpreset preset 0 PWL(0 1 22n 1 22.1n 0)
.model preset_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

Cbl_read1   bl_read1   vss 28f
Cblb_read1  blb_read1  vss 28f
Xsae_n_read1 sae_read1 sae_in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsae_p_read1 sae_read1 sae_in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsense_read1 bl_read1 blb_read1 sae_read1 dout_read1 vdd vss sense_amp
Xload_n_read1 load_read1 dout_read1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_p_read1 load_read1 dout_read1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Spreset_read1 xsense_read1.q vss preset 0 preset_switch

Cbl_read0   bl_read0   vss 28f
Cblb_read0  blb_read0  vss 28f
Xsae_n_read0 sae_read0 sae_in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsae_p_read0 sae_read0 sae_in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsense_read0 bl_read0 blb_read0 sae_read0 dout_read0 vdd vss sense_amp
Xload_n_read0 load_read0 dout_read0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_p_read0 load_read0 dout_read0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Spreset_read0 xsense_read0.q_b vss preset 0 preset_switch

Cbl_small1  bl_small1  vss 28f
Cblb_small1 blb_small1 vss 28f
Xsae_n_small1 sae_small1 sae_in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsae_p_small1 sae_small1 sae_in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsense_small1 bl_small1 blb_small1 sae_small1 dout_small1 vdd vss sense_amp
Xload_n_small1 load_small1 dout_small1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_p_small1 load_small1 dout_small1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Spreset_small1 xsense_small1.q vss preset 0 preset_switch

Cbl_small0  bl_small0  vss 28f
Cblb_small0 blb_small0 vss 28f
Xsae_n_small0 sae_small0 sae_in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsae_p_small0 sae_small0 sae_in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsense_small0 bl_small0 blb_small0 sae_small0 dout_small0 vdd vss sense_amp
Xload_n_small0 load_small0 dout_small0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_p_small0 load_small0 dout_small0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Spreset_small0 xsense_small0.q_b vss preset 0 preset_switch

.option method=gear
.tran 20p 160n 0 200p

.control
save v(vdd) v(sae) v(dout) v(bl) v(blb)
foreach case read1 read0 small1 small0
  save v(sae_$case) v(dout_$case) v(bl_$case) v(blb_$case)
end
run
let failed = 0
let undecided = 0
let float_undecided = 0
meas tran supply find v(vdd) at=40n
let half = 0.5 * supply

* ----------------------------------------------------------------------------
* Decision time, sense enable at half VDD to dout at half VDD
* ----------------------------------------------------------------------------
* A pair that does not move dout across half VDD within the 5 ns of sense
* enable gives 5 ns and counts as undecided.  The crossing is looked for only
* once dout is seen on both sides, because a failed measure voids the run.

let case = 0
foreach first 45n 85n 125n
  let worst = 0
  foreach polarity 0 1
    let start = $first + 20n * $polarity
    let stop = start + 5n
    let enable = -1e30
    meas tran enable when v(sae)=half rise=1 from=$&start to=$&stop
    if enable = -1e30
      let failed = failed + 1
    end
    meas tran before find v(dout) at=$&start
    meas tran after find v(dout) at=$&stop
    let this_ns = 5
    if $polarity = 0
      if before lt half and after gt half
        meas tran decided when v(dout)=half rise=1 from=$&start to=$&stop
        let this_ns = 1e9 * (decided - enable)
      else
        let undecided = undecided + 1
      end
    else
      if before gt half and after lt half
        meas tran decided when v(dout)=half fall=1 from=$&start to=$&stop
        let this_ns = 1e9 * (decided - enable)
      else
        let undecided = undecided + 1
      end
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

* ----------------------------------------------------------------------------
* Floating bitlines: decision time and kickback
* ----------------------------------------------------------------------------
* Kickback is the largest excursion of each bitline from its level at the
* start of sense enable, while sense enable is high.

let start = 25n
let stop = 30n
let kickback_mv = 0
foreach pair read small
  let worst = 0
  foreach polarity 1 0
    set case = {$pair}{$polarity}
    let enable = -1e30
    meas tran enable when v(sae_$case)=half rise=1 from=$&start to=$&stop
    if enable = -1e30
      let failed = failed + 1
    end
    meas tran before find v(dout_$case) at=$&start
    meas tran after find v(dout_$case) at=$&stop
    let this_ns = 5
    if $polarity = 1
      if before lt half and after gt half
        meas tran decided when v(dout_$case)=half rise=1 from=$&start to=$&stop
        let this_ns = 1e9 * (decided - enable)
      else
        let float_undecided = float_undecided + 1
      end
    else
      if before gt half and after lt half
        meas tran decided when v(dout_$case)=half fall=1 from=$&start to=$&stop
        let this_ns = 1e9 * (decided - enable)
      else
        let float_undecided = float_undecided + 1
      end
    end
    let float_{$case}_ns = this_ns
    if this_ns gt worst
      let worst = this_ns
    end

    meas tran bl_start find v(bl_$case) at=$&start
    meas tran blb_start find v(blb_$case) at=$&start
    let float_{$case}_dv_mv = 1000 * (bl_start - blb_start)
    foreach line bl blb
      meas tran line_start find v({$line}_$case) at=$&start
      meas tran line_top max v({$line}_$case) from=$&start to=$&stop
      meas tran line_bottom min v({$line}_$case) from=$&start to=$&stop
      let excursion = line_top - line_start
      if line_start - line_bottom gt excursion
        let excursion = line_start - line_bottom
      end
      let float_{$case}_{$line}_mv = 1000 * excursion
      if 1000 * excursion gt kickback_mv
        let kickback_mv = 1000 * excursion
      end
    end
  end
  let float_{$pair}_decision_ns = worst
end

let decision_ns = full_decision_ns
if failed gt 0
  let decision_ns = 1000
end
print decision_ns full_decision_ns read_decision_ns small_decision_ns undecided
print float_read_decision_ns float_small_decision_ns float_undecided kickback_mv
foreach case read1 read0 small1 small0
  print float_{$case}_ns float_{$case}_dv_mv float_{$case}_bl_mv float_{$case}_blb_mv
end
.endc
.end
