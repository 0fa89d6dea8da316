precharge bench: restore of the bitline pair by the charge-sharing precharger
* ============================================================================
* precharge.sp    latch restore time from read levels and small differentials
* ============================================================================
* Four idle columns (wordlines low, write driver and sense amplifier off,
* equalizer off) hold bitline levels set through bench switches, and their
* prechargers are turned on together by pc and pc_b from inverters on the
* supply at 30 ns.  Two
* restores are timed in both polarities: from the pair that a read presents
* (0.46 VDD against ground) and from 100 mV about half VDD.

.include ../spice/column.spice
.include ../build/stimulus/cells.spice

.param vdd=1.8

Vdd    vdd 0 PWL(0 0 20n {vdd})
Vss    vss 0 0

* pc falls at 30 ns, after the supply ramp; pc_b is its inverse
Vpc_in pc_in 0 PWL(0 0 30n 0 30.15n {vdd})
Xpc_n  pc    pc_in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpc_p  pc    pc_in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpcb_n pc_b  pc    vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpcb_p pc_b  pc    vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* read pair, each polarity, then 100 mV about half VDD, each polarity
Xcol0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pc pc_b vdd vss vdd vss din dout0 vdd vdd vdd vdd vdd vss column
Xcol1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pc pc_b vdd vss vdd vss din dout1 vdd vdd vdd vdd vdd vss column
Xcol2 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pc pc_b vdd vss vdd vss din dout2 vdd vdd vdd vdd vdd vss column
Xcol3 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pc pc_b vdd vss vdd vss din dout3 vdd vdd vdd vdd vdd vss column

* Leakage moves a floating bitline by volts in 30 ns at the fast hot
* corner, so each bitline is held at its level through a 10 kOhm switch
* until 0.5 ns before pc falls.
Vhold     hold     0 PWL(0 1 29.5n 1 29.51n 0)
Vread     read     0 PWL(0 0 20n {0.46*vdd})
Vhigh     high     0 PWL(0 0 20n {0.5*vdd+0.05})
Vlow      low      0 PWL(0 0 20n {0.5*vdd-0.05})
Shold0a   xcol0.bl  read hold 0 preset
Shold0b   xcol0.blb vss hold 0 preset
Shold1a   xcol1.bl  vss hold 0 preset
Shold1b   xcol1.blb read hold 0 preset
Shold2a   xcol2.bl  high hold 0 preset
Shold2b   xcol2.blb low hold 0 preset
Shold3a   xcol3.bl  low hold 0 preset
Shold3b   xcol3.blb high hold 0 preset
.model preset sw vt=0.5 vh=0.1 ron=10k roff=1e12

Rdin  din   vss 1k
Cdout0 dout0 vss 2f
Cdout1 dout1 vss 2f
Cdout2 dout2 vss 2f
Cdout3 dout3 vss 2f

.option method=gear
.tran 20p 50n 0 200p

.control
save v(vdd) v(pc) v(xcol0.bl) v(xcol0.blb) v(xcol1.bl) v(xcol1.blb) v(xcol2.bl) v(xcol2.blb) v(xcol3.bl) v(xcol3.blb)
foreach node $cell_nodes
  save v($node)
end
run
let failed = 0
let wrong = 0
meas tran supply find v(vdd) at=29n
benches/measure/mid_rail 29n $&supply

* ----------------------------------------------------------------------------
* Restore time, pc at half VDD to the high bitline at 90% of VDD
* ----------------------------------------------------------------------------
* A pair that resolves the wrong way, or not within 20 ns, counts in wrong
* and gives 20 ns.

let enable = -1e30
meas tran enable when v(pc)=0.5*supply fall=1
if enable = -1e30
  let failed = failed + 1
end
let restore_ns = 0
let small_restore_ns = 0
foreach column 0 1 2 3
  let restored = -1e30
  let final_low = -1e30
  if $column % 2 = 0
    meas tran restored when v(xcol{$column}.bl)=0.9*supply rise=1
    meas tran final_low find v(xcol{$column}.blb) at=49.9n
  else
    meas tran restored when v(xcol{$column}.blb)=0.9*supply rise=1
    meas tran final_low find v(xcol{$column}.bl) at=49.9n
  end
  if final_low = -1e30
    let failed = failed + 1
  end
  if restored = -1e30 or final_low gt 0.1 * supply
    let wrong = wrong + 1
    let this_ns = 20
  else
    let this_ns = 1e9 * (restored - enable)
  end
  if $column lt 2
    if this_ns gt restore_ns
      let restore_ns = this_ns
    end
  else
    if this_ns gt small_restore_ns
      let small_restore_ns = this_ns
    end
  end
end

if failed gt 0 or mid_rail_nodes gt 0
  let restore_ns = 1000
end
print restore_ns small_restore_ns wrong mid_rail_nodes
.endc
.end
