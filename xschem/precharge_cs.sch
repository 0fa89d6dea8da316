v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* precharge_cs.sch    charge-sharing bitline precharger and equalizer
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -420 -200 0 0 {name=p1 lab=bl}
C {iopin.sym} -420 -180 0 0 {name=p2 lab=blb}
C {ipin.sym} -420 -160 0 0 {name=p3 lab=pc}
C {ipin.sym} -420 -140 0 0 {name=p4 lab=pc_b}
C {ipin.sym} -420 -120 0 0 {name=p5 lab=eq_b}
C {iopin.sym} -420 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -420 -80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M_HEAD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=top}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pc}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {head, narrowest, restores one bitline to VDD in 15 ns} 80 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M_FOOT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=bottom}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=pc_b}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {foot, narrowest, bitline to ground in 15 ns} 500 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=M_EQ L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=blb}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=eq_b}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=bl}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {lvt, long L: on at half VDD, ss -40 C; narrowest, two cycles to settle} 920 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M_PL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=bl}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=blb}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=top}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vdd}
T {latch pull-up, narrowest} 80 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=M_PR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l17 lab=blb}
C {lab_pin.sym} 400 200 0 0 {name=l18 lab=bl}
C {lab_pin.sym} 440 170 0 1 {name=l19 lab=top}
C {lab_pin.sym} 440 200 0 1 {name=l20 lab=vdd}
T {latch pull-up, narrowest} 500 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=M_NL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l21 lab=bl}
C {lab_pin.sym} 820 200 0 0 {name=l22 lab=blb}
C {lab_pin.sym} 860 230 0 1 {name=l23 lab=bottom}
C {lab_pin.sym} 860 200 0 1 {name=l24 lab=vss}
T {latch pull-down, narrowest} 920 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M_NR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=blb}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=bl}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=bottom}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vss}
T {latch pull-down, narrowest} 80 380 0 0 0.25 0.25 {}
