v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* bitcell.sch    6T cell on its own column cell supply
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -420 -200 0 0 {name=p1 lab=bl}
C {iopin.sym} -420 -180 0 0 {name=p2 lab=blb}
C {ipin.sym} -420 -160 0 0 {name=p3 lab=wl}
C {iopin.sym} -420 -140 0 0 {name=p4 lab=cvdd}
C {iopin.sym} -420 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -420 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_PGL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=bl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=wl}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=q}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {pass gate, narrowest device} 80 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M_PGR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=blb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=wl}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=qb}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {pass gate, narrowest device} 500 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M_PDL L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=q}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {cell ratio 1.52 for read stability} 920 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M_PDR L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=qb}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=q}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {cell ratio 1.52 for read stability} 80 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=M_PUL L=0.30 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l17 lab=q}
C {lab_pin.sym} 400 200 0 0 {name=l18 lab=qb}
C {lab_pin.sym} 440 170 0 1 {name=l19 lab=cvdd}
C {lab_pin.sym} 440 200 0 1 {name=l20 lab=vdd}
T {long L, pull-up ratio 0.5 for writability} 500 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=M_PUR L=0.30 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l21 lab=qb}
C {lab_pin.sym} 820 200 0 0 {name=l22 lab=q}
C {lab_pin.sym} 860 170 0 1 {name=l23 lab=cvdd}
C {lab_pin.sym} 860 200 0 1 {name=l24 lab=vdd}
T {long L, pull-up ratio 0.5 for writability} 920 180 0 0 0.25 0.25 {}
