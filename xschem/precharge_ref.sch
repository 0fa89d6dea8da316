v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* precharge_ref.sch    full-VDD precharger of the reference column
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
C {iopin.sym} -420 -140 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M_PREL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=bl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pc}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {narrowest, recharges bl from ground within the precharge phase} 80 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M_PRER L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=blb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=pc}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {narrowest, recharges blb from ground within the precharge phase} 500 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M_EQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=blb}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=pc}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=bl}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {equalizer, narrowest} 920 -20 0 0 0.25 0.25 {}
