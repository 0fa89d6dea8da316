v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* sense_amp.sch    StrongARM sense amplifier with SR output latch
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {The precharger latch drives the pair to the rails before this amplifier decides, so the
inputs are narrow and the fall nodes have no reset: they precharge through the latch
nfets to a threshold below VDD.} -420 -360 0 0 0.3 0.3 {}
C {ipin.sym} -420 -200 0 0 {name=p1 lab=bl}
C {ipin.sym} -420 -180 0 0 {name=p2 lab=blb}
C {ipin.sym} -420 -160 0 0 {name=p3 lab=sae}
C {opin.sym} -420 -140 0 0 {name=p4 lab=dout}
C {iopin.sym} -420 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -420 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_TAIL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sae}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {tail, minimum, one 0.42 gate on sae} 80 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=M_IN_BL L=0.5 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=fall_bl}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=bl}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {lvt input, two 0.42 fingers at L 0.5, the pair reaches it full swing} 500 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=M_IN_BLB L=0.5 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=fall_blb}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=blb}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {lvt input, two 0.42 fingers at L 0.5, the pair reaches it full swing} 920 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M_LN_BL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=out_bl}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=out_blb}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=fall_bl}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {latch nfet, minimum, loads the output nodes least} 80 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=M_LN_BLB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l17 lab=out_blb}
C {lab_pin.sym} 400 200 0 0 {name=l18 lab=out_bl}
C {lab_pin.sym} 440 230 0 1 {name=l19 lab=fall_blb}
C {lab_pin.sym} 440 200 0 1 {name=l20 lab=vss}
T {latch nfet, minimum, loads the output nodes least} 500 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=M_LP_BL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l22 lab=out_blb}
C {lab_pin.sym} 860 230 0 1 {name=l23 lab=out_bl}
C {lab_pin.sym} 860 200 0 1 {name=l24 lab=vdd}
T {latch pfet, minimum, only restores the high side} 920 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M_LP_BLB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=out_bl}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=out_blb}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vdd}
T {latch pfet, minimum, only restores the high side} 80 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=M_RST_OUT_BL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 400 400 0 0 {name=l30 lab=sae}
C {lab_pin.sym} 440 430 0 1 {name=l31 lab=out_bl}
C {lab_pin.sym} 440 400 0 1 {name=l32 lab=vdd}
T {output reset, minimum for sae load} 500 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=M_RST_OUT_BLB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l34 lab=sae}
C {lab_pin.sym} 860 430 0 1 {name=l35 lab=out_blb}
C {lab_pin.sym} 860 400 0 1 {name=l36 lab=vdd}
T {output reset, minimum for sae load} 920 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=M_SET_P_IN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l46 lab=out_bl}
C {lab_pin.sym} 860 630 0 1 {name=l47 lab=q}
C {lab_pin.sym} 860 600 0 1 {name=l48 lab=vdd}
T {NAND input, minimum to unload StrongARM output} 920 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M_SET_P_FB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=q_b}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=q}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=vdd}
T {NAND feedback pull-up, minimum} 80 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=M_SET_N_IN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l53 lab=q}
C {lab_pin.sym} 400 800 0 0 {name=l54 lab=out_bl}
C {lab_pin.sym} 440 830 0 1 {name=l55 lab=set_mid}
C {lab_pin.sym} 440 800 0 1 {name=l56 lab=vss}
T {NAND input, minimum to unload StrongARM output} 500 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=M_SET_N_FB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l57 lab=set_mid}
C {lab_pin.sym} 820 800 0 0 {name=l58 lab=q_b}
C {lab_pin.sym} 860 830 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 800 0 1 {name=l60 lab=vss}
T {NAND stack, minimum, a two-stack on 2 fF is fast enough} 920 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M_CLR_P_IN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l62 lab=out_blb}
C {lab_pin.sym} 20 1030 0 1 {name=l63 lab=q_b}
C {lab_pin.sym} 20 1000 0 1 {name=l64 lab=vdd}
T {NAND input, minimum to unload StrongARM output} 80 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1000 0 0 {name=M_CLR_P_FB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 970 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 400 1000 0 0 {name=l66 lab=q}
C {lab_pin.sym} 440 1030 0 1 {name=l67 lab=q_b}
C {lab_pin.sym} 440 1000 0 1 {name=l68 lab=vdd}
T {NAND feedback pull-up, minimum} 500 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1000 0 0 {name=M_CLR_N_IN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l69 lab=q_b}
C {lab_pin.sym} 820 1000 0 0 {name=l70 lab=out_blb}
C {lab_pin.sym} 860 1030 0 1 {name=l71 lab=clr_mid}
C {lab_pin.sym} 860 1000 0 1 {name=l72 lab=vss}
T {NAND input, minimum to unload StrongARM output} 920 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M_CLR_N_FB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l73 lab=clr_mid}
C {lab_pin.sym} -20 1200 0 0 {name=l74 lab=q}
C {lab_pin.sym} 20 1230 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l76 lab=vss}
T {NAND stack, minimum, a two-stack on 2 fF is fast enough} 80 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=M_OUT_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l77 lab=dout}
C {lab_pin.sym} 400 1200 0 0 {name=l78 lab=q_b}
C {lab_pin.sym} 440 1230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 440 1200 0 1 {name=l80 lab=vss}
T {output inverter, minimum, one digital input and its wire} 500 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=M_OUT_P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l82 lab=q_b}
C {lab_pin.sym} 860 1230 0 1 {name=l83 lab=dout}
C {lab_pin.sym} 860 1200 0 1 {name=l84 lab=vdd}
T {output inverter, minimum, light load on q_b} 920 1180 0 0 0.25 0.25 {}
