v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* write_driver_ref.sch    full-VDD inverter write driver, reference column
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
C {iopin.sym} -420 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -420 -80 0 0 {name=p7 lab=vdd_data}
C {iopin.sym} -420 -60 0 0 {name=p8 lab=vss}
T {data inverter, on its own supply pin} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=M_DINP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vdd_data}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=din}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=din_b}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vdd}
T {narrowest} 80 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=M_DINN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l5 lab=din_b}
C {lab_pin.sym} 500 60 0 0 {name=l6 lab=din}
C {lab_pin.sym} 540 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 60 0 1 {name=l8 lab=vss}
T {narrowest} 600 40 0 0 0.25 0.25 {}
T {bl side} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M_BLP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=din_b}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=bl_up}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {same drive as the assisted driver} 80 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 320 0 0 {name=M_BLP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l13 lab=bl_up}
C {lab_pin.sym} 500 320 0 0 {name=l14 lab=cs_b}
C {lab_pin.sym} 540 350 0 1 {name=l15 lab=bl}
C {lab_pin.sym} 540 320 0 1 {name=l16 lab=vdd}
T {enable, narrowest, in series with the wider data device} 600 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 320 0 0 {name=M_BLN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l17 lab=bl}
C {lab_pin.sym} 1020 320 0 0 {name=l18 lab=cs}
C {lab_pin.sym} 1060 350 0 1 {name=l19 lab=bl_down}
C {lab_pin.sym} 1060 320 0 1 {name=l20 lab=vss}
T {enable, narrowest, in series with the wider data device} 1120 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 320 0 0 {name=M_BLN1 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 290 0 1 {name=l21 lab=bl_down}
C {lab_pin.sym} 1540 320 0 0 {name=l22 lab=din_b}
C {lab_pin.sym} 1580 350 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1580 320 0 1 {name=l24 lab=vss}
T {drops bl to ground in 0.5 ns} 1640 300 0 0 0.25 0.25 {}
T {blb side} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 580 0 0 {name=M_BBP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 580 0 0 {name=l26 lab=din}
C {lab_pin.sym} 20 610 0 1 {name=l27 lab=blb_up}
C {lab_pin.sym} 20 580 0 1 {name=l28 lab=vdd}
T {same drive as the assisted driver} 80 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 580 0 0 {name=M_BBP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 550 0 1 {name=l29 lab=blb_up}
C {lab_pin.sym} 500 580 0 0 {name=l30 lab=cs_b}
C {lab_pin.sym} 540 610 0 1 {name=l31 lab=blb}
C {lab_pin.sym} 540 580 0 1 {name=l32 lab=vdd}
T {enable, narrowest, in series with the wider data device} 600 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 580 0 0 {name=M_BBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 550 0 1 {name=l33 lab=blb}
C {lab_pin.sym} 1020 580 0 0 {name=l34 lab=cs}
C {lab_pin.sym} 1060 610 0 1 {name=l35 lab=blb_down}
C {lab_pin.sym} 1060 580 0 1 {name=l36 lab=vss}
T {enable, narrowest, in series with the wider data device} 1120 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 580 0 0 {name=M_BBN1 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 550 0 1 {name=l37 lab=blb_down}
C {lab_pin.sym} 1540 580 0 0 {name=l38 lab=din}
C {lab_pin.sym} 1580 610 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1580 580 0 1 {name=l40 lab=vss}
T {drops blb to ground in 0.5 ns} 1640 560 0 0 0.25 0.25 {}
