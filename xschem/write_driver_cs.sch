v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* write_driver_cs.sch    charge-sharing write driver and cell-supply switch
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -420 -200 0 0 {name=p1 lab=bl}
C {iopin.sym} -420 -180 0 0 {name=p2 lab=blb}
C {ipin.sym} -420 -160 0 0 {name=p3 lab=din}
C {ipin.sym} -420 -140 0 0 {name=p4 lab=cs}
C {ipin.sym} -420 -120 0 0 {name=p5 lab=cs_b}
C {iopin.sym} -420 -100 0 0 {name=p6 lab=cvdd}
C {iopin.sym} -420 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -420 -60 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M_PS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=cvdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cs}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {PS, narrowest, recharges CVDD within one cycle} 80 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M_PCS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=wvdd}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=cs_b}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=cvdd}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {PCS, narrowest, shares CVDD onto wvdd within 0.2 ns} 500 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M_DINP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=din_b}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=din}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {data inverter, narrowest} 920 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M_DINN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=din_b}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=din}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {data inverter, narrowest} 80 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=M_BLP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l17 lab=bl}
C {lab_pin.sym} 400 200 0 0 {name=l18 lab=din_b}
C {lab_pin.sym} 440 170 0 1 {name=l19 lab=wvdd}
C {lab_pin.sym} 440 200 0 1 {name=l20 lab=vdd}
T {raises bl from CVDD; wvdd floats unless PCS is on} 500 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M_BLN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=bl}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=cs}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=bl_down}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vss}
T {enable, narrowest, in series with the wider data device} 80 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=M_BLN1 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l29 lab=bl_down}
C {lab_pin.sym} 400 400 0 0 {name=l30 lab=din_b}
C {lab_pin.sym} 440 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 440 400 0 1 {name=l32 lab=vss}
T {drops bl to ground in 0.5 ns} 500 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=M_BBP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 430 0 1 {name=l33 lab=blb}
C {lab_pin.sym} 820 400 0 0 {name=l34 lab=din}
C {lab_pin.sym} 860 370 0 1 {name=l35 lab=wvdd}
C {lab_pin.sym} 860 400 0 1 {name=l36 lab=vdd}
T {raises blb from CVDD; wvdd floats unless PCS is on} 920 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=M_BBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l41 lab=blb}
C {lab_pin.sym} 400 600 0 0 {name=l42 lab=cs}
C {lab_pin.sym} 440 630 0 1 {name=l43 lab=blb_down}
C {lab_pin.sym} 440 600 0 1 {name=l44 lab=vss}
T {enable, narrowest, in series with the wider data device} 500 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=M_BBN1 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l45 lab=blb_down}
C {lab_pin.sym} 820 600 0 0 {name=l46 lab=din}
C {lab_pin.sym} 860 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 860 600 0 1 {name=l48 lab=vss}
T {drops blb to ground in 0.5 ns} 920 580 0 0 0.25 0.25 {}
