v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* control_driver.sch    line drivers of the assisted columns
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -420 -200 0 0 {name=p1 lab=eq}
C {ipin.sym} -420 -180 0 0 {name=p2 lab=wl_en}
C {ipin.sym} -420 -160 0 0 {name=p3 lab=sae}
C {ipin.sym} -420 -140 0 0 {name=p4 lab=cs}
C {ipin.sym} -420 -120 0 0 {name=p5 lab=pre}
C {opin.sym} -420 -100 0 0 {name=p6 lab=pc}
C {opin.sym} -420 -80 0 0 {name=p7 lab=pc_b}
C {opin.sym} -420 -60 0 0 {name=p8 lab=eq_b}
C {opin.sym} -420 -40 0 0 {name=p9 lab=cs_o}
C {opin.sym} -420 -20 0 0 {name=p10 lab=cs_b}
C {opin.sym} -420 0 0 0 {name=p11 lab=sae_o}
C {opin.sym} -420 20 0 0 {name=p12 lab=wl_en_o}
C {iopin.sym} -420 40 0 0 {name=p13 lab=vdd_pc}
C {iopin.sym} -420 60 0 0 {name=p14 lab=vdd_eq}
C {iopin.sym} -420 80 0 0 {name=p15 lab=vdd_cs}
C {iopin.sym} -420 100 0 0 {name=p16 lab=vdd_sae}
C {iopin.sym} -420 120 0 0 {name=p17 lab=vdd_wl}
C {iopin.sym} -420 140 0 0 {name=p18 lab=vss}
T {precharge, on while pre is high, or at sense enable once the wordline is off} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M_PRE_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pre_b}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=pre}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
T {minimum, light pre input load} 80 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 60 0 0 {name=M_PRE_P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l5 lab=vdd_pc}
C {lab_pin.sym} 500 60 0 0 {name=l6 lab=pre}
C {lab_pin.sym} 540 90 0 1 {name=l7 lab=pre_b}
C {lab_pin.sym} 540 60 0 1 {name=l8 lab=vdd_pc}
T {minimum, light pre input load} 600 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 60 0 0 {name=M_WL_OFF_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=wl_off}
C {lab_pin.sym} 1020 60 0 0 {name=l10 lab=wl_en_o}
C {lab_pin.sym} 1060 90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 60 0 1 {name=l12 lab=vss}
T {wordline enable seen off} 1120 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 60 0 0 {name=M_WL_OFF_P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l13 lab=vdd_pc}
C {lab_pin.sym} 1540 60 0 0 {name=l14 lab=wl_en_o}
C {lab_pin.sym} 1580 90 0 1 {name=l15 lab=wl_off}
C {lab_pin.sym} 1580 60 0 1 {name=l16 lab=vdd_pc}
T {wordline enable seen off} 1640 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M_FIRE_NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=fire_b}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=sae}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=fire_stack}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {minimum, only reads switch it} 80 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=M_FIRE_NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l21 lab=fire_stack}
C {lab_pin.sym} 500 260 0 0 {name=l22 lab=wl_off}
C {lab_pin.sym} 540 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 260 0 1 {name=l24 lab=vss}
T {minimum, only reads switch it} 600 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=M_FIRE_PA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l25 lab=vdd_pc}
C {lab_pin.sym} 1020 260 0 0 {name=l26 lab=sae}
C {lab_pin.sym} 1060 290 0 1 {name=l27 lab=fire_b}
C {lab_pin.sym} 1060 260 0 1 {name=l28 lab=vdd_pc}
T {minimum, only reads switch it} 1120 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 260 0 0 {name=M_FIRE_PB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l29 lab=vdd_pc}
C {lab_pin.sym} 1540 260 0 0 {name=l30 lab=wl_off}
C {lab_pin.sym} 1580 290 0 1 {name=l31 lab=fire_b}
C {lab_pin.sym} 1580 260 0 1 {name=l32 lab=vdd_pc}
T {minimum, only reads switch it} 1640 240 0 0 0.25 0.25 {}
T {delay, wordline falls before the latch fires} 0 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M_DELAY1_N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=fire_1}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=fire_b}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vss}
T {long L, the latch fires after the wordline falls} 80 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=M_DELAY1_P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l37 lab=vdd_pc}
C {lab_pin.sym} 500 520 0 0 {name=l38 lab=fire_b}
C {lab_pin.sym} 540 550 0 1 {name=l39 lab=fire_1}
C {lab_pin.sym} 540 520 0 1 {name=l40 lab=vdd_pc}
T {long L, the latch fires after the wordline falls} 600 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=M_DELAY2_N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l41 lab=fire_2}
C {lab_pin.sym} 1020 520 0 0 {name=l42 lab=fire_1}
C {lab_pin.sym} 1060 550 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1060 520 0 1 {name=l44 lab=vss}
T {long L, the latch fires after the wordline falls} 1120 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 520 0 0 {name=M_DELAY2_P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l45 lab=vdd_pc}
C {lab_pin.sym} 1540 520 0 0 {name=l46 lab=fire_1}
C {lab_pin.sym} 1580 550 0 1 {name=l47 lab=fire_2}
C {lab_pin.sym} 1580 520 0 1 {name=l48 lab=vdd_pc}
T {long L, the latch fires after the wordline falls} 1640 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M_DELAY3_N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l49 lab=fire_3}
C {lab_pin.sym} -20 720 0 0 {name=l50 lab=fire_2}
C {lab_pin.sym} 20 750 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l52 lab=vss}
T {long L, the latch fires after the wordline falls} 80 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=M_DELAY3_P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l53 lab=vdd_pc}
C {lab_pin.sym} 500 720 0 0 {name=l54 lab=fire_2}
C {lab_pin.sym} 540 750 0 1 {name=l55 lab=fire_3}
C {lab_pin.sym} 540 720 0 1 {name=l56 lab=vdd_pc}
T {long L, the latch fires after the wordline falls} 600 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 720 0 0 {name=M_DELAY4_N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l57 lab=fire_late_b}
C {lab_pin.sym} 1020 720 0 0 {name=l58 lab=fire_3}
C {lab_pin.sym} 1060 750 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1060 720 0 1 {name=l60 lab=vss}
T {long L, the latch fires after the wordline falls} 1120 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 720 0 0 {name=M_DELAY4_P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l61 lab=vdd_pc}
C {lab_pin.sym} 1540 720 0 0 {name=l62 lab=fire_3}
C {lab_pin.sym} 1580 750 0 1 {name=l63 lab=fire_late_b}
C {lab_pin.sym} 1580 720 0 1 {name=l64 lab=vdd_pc}
T {long L, the latch fires after the wordline falls} 1640 700 0 0 0.25 0.25 {}
T {pc and pc_b drivers} 0 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=M_PC_ON_NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l65 lab=pc_on}
C {lab_pin.sym} -20 980 0 0 {name=l66 lab=pre_b}
C {lab_pin.sym} 20 1010 0 1 {name=l67 lab=pc_on_stack}
C {lab_pin.sym} 20 980 0 1 {name=l68 lab=vss}
T {minimum, the pc stage is light} 80 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 980 0 0 {name=M_PC_ON_NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 950 0 1 {name=l69 lab=pc_on_stack}
C {lab_pin.sym} 500 980 0 0 {name=l70 lab=fire_late_b}
C {lab_pin.sym} 540 1010 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 980 0 1 {name=l72 lab=vss}
T {minimum, the pc stage is light} 600 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 980 0 0 {name=M_PC_ON_PA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l73 lab=vdd_pc}
C {lab_pin.sym} 1020 980 0 0 {name=l74 lab=pre_b}
C {lab_pin.sym} 1060 1010 0 1 {name=l75 lab=pc_on}
C {lab_pin.sym} 1060 980 0 1 {name=l76 lab=vdd_pc}
T {minimum, the pc stage is light} 1120 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 980 0 0 {name=M_PC_ON_PB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 950 0 1 {name=l77 lab=vdd_pc}
C {lab_pin.sym} 1540 980 0 0 {name=l78 lab=fire_late_b}
C {lab_pin.sym} 1580 1010 0 1 {name=l79 lab=pc_on}
C {lab_pin.sym} 1580 980 0 1 {name=l80 lab=vdd_pc}
T {minimum, the pc stage is light} 1640 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=M_PC_N L=0.15 W=0.50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l81 lab=pc}
C {lab_pin.sym} -20 1180 0 0 {name=l82 lab=pc_on}
C {lab_pin.sym} 20 1210 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 1180 0 1 {name=l84 lab=vss}
T {fanout 6 on 16 column heads} 80 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1180 0 0 {name=M_PC_P L=0.15 W=1.00 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1150 0 1 {name=l85 lab=vdd_pc}
C {lab_pin.sym} 500 1180 0 0 {name=l86 lab=pc_on}
C {lab_pin.sym} 540 1210 0 1 {name=l87 lab=pc}
C {lab_pin.sym} 540 1180 0 1 {name=l88 lab=vdd_pc}
T {fanout 6 on 16 column heads} 600 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1180 0 0 {name=M_PC_B_N L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1150 0 1 {name=l89 lab=pc_b}
C {lab_pin.sym} 1020 1180 0 0 {name=l90 lab=pc}
C {lab_pin.sym} 1060 1210 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1060 1180 0 1 {name=l92 lab=vss}
T {fanout 6 on 16 column feet} 1120 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1180 0 0 {name=M_PC_B_P L=0.15 W=1.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1150 0 1 {name=l93 lab=vdd_pc}
C {lab_pin.sym} 1540 1180 0 0 {name=l94 lab=pc}
C {lab_pin.sym} 1580 1210 0 1 {name=l95 lab=pc_b}
C {lab_pin.sym} 1580 1180 0 1 {name=l96 lab=vdd_pc}
T {fanout 6 on 16 column feet} 1640 1160 0 0 0.25 0.25 {}
T {equalizer gate, eq and pc high} 0 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M_EQ_NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l97 lab=eq_n}
C {lab_pin.sym} -20 1440 0 0 {name=l98 lab=eq}
C {lab_pin.sym} 20 1470 0 1 {name=l99 lab=eq_stack}
C {lab_pin.sym} 20 1440 0 1 {name=l100 lab=vss}
T {minimum, light eq input load} 80 1420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1440 0 0 {name=M_EQ_NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l101 lab=eq_stack}
C {lab_pin.sym} 500 1440 0 0 {name=l102 lab=pc}
C {lab_pin.sym} 540 1470 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 540 1440 0 1 {name=l104 lab=vss}
T {minimum, gates eq with pc} 600 1420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1440 0 0 {name=M_EQ_PA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 1 {name=l105 lab=vdd_eq}
C {lab_pin.sym} 1020 1440 0 0 {name=l106 lab=eq}
C {lab_pin.sym} 1060 1470 0 1 {name=l107 lab=eq_n}
C {lab_pin.sym} 1060 1440 0 1 {name=l108 lab=vdd_eq}
T {minimum, light eq input load} 1120 1420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1440 0 0 {name=M_EQ_PB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1410 0 1 {name=l109 lab=vdd_eq}
C {lab_pin.sym} 1540 1440 0 0 {name=l110 lab=pc}
C {lab_pin.sym} 1580 1470 0 1 {name=l111 lab=eq_n}
C {lab_pin.sym} 1580 1440 0 1 {name=l112 lab=vdd_eq}
T {minimum, gates eq with pc} 1640 1420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1640 0 0 {name=M_EQ_ON_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l113 lab=eq_on}
C {lab_pin.sym} -20 1640 0 0 {name=l114 lab=eq_n}
C {lab_pin.sym} 20 1670 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 1640 0 1 {name=l116 lab=vss}
T {minimum predriver} 80 1620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1640 0 0 {name=M_EQ_ON_P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1610 0 1 {name=l117 lab=vdd_eq}
C {lab_pin.sym} 500 1640 0 0 {name=l118 lab=eq_n}
C {lab_pin.sym} 540 1670 0 1 {name=l119 lab=eq_on}
C {lab_pin.sym} 540 1640 0 1 {name=l120 lab=vdd_eq}
T {minimum predriver} 600 1620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1640 0 0 {name=M_EQ_B_N L=0.15 W=0.70 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1610 0 1 {name=l121 lab=eq_b}
C {lab_pin.sym} 1020 1640 0 0 {name=l122 lab=eq_on}
C {lab_pin.sym} 1060 1670 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1060 1640 0 1 {name=l124 lab=vss}
T {fanout 6 on 16 equalizers} 1120 1620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1640 0 0 {name=M_EQ_B_P L=0.15 W=1.40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1610 0 1 {name=l125 lab=vdd_eq}
C {lab_pin.sym} 1540 1640 0 0 {name=l126 lab=eq_on}
C {lab_pin.sym} 1580 1670 0 1 {name=l127 lab=eq_b}
C {lab_pin.sym} 1580 1640 0 1 {name=l128 lab=vdd_eq}
T {fanout 6 on 16 equalizers} 1640 1620 0 0 0.25 0.25 {}
T {write select gate, cs and eq_b high} 0 1760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=M_CS_NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l129 lab=cs_n}
C {lab_pin.sym} -20 1900 0 0 {name=l130 lab=cs}
C {lab_pin.sym} 20 1930 0 1 {name=l131 lab=cs_stack}
C {lab_pin.sym} 20 1900 0 1 {name=l132 lab=vss}
T {minimum, drives both cs predrivers} 80 1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1900 0 0 {name=M_CS_NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1870 0 1 {name=l133 lab=cs_stack}
C {lab_pin.sym} 500 1900 0 0 {name=l134 lab=eq_b}
C {lab_pin.sym} 540 1930 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 540 1900 0 1 {name=l136 lab=vss}
T {minimum, drives both cs predrivers} 600 1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1900 0 0 {name=M_CS_PA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1870 0 1 {name=l137 lab=vdd_cs}
C {lab_pin.sym} 1020 1900 0 0 {name=l138 lab=cs}
C {lab_pin.sym} 1060 1930 0 1 {name=l139 lab=cs_n}
C {lab_pin.sym} 1060 1900 0 1 {name=l140 lab=vdd_cs}
T {minimum, drives both cs predrivers} 1120 1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1900 0 0 {name=M_CS_PB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1870 0 1 {name=l141 lab=vdd_cs}
C {lab_pin.sym} 1540 1900 0 0 {name=l142 lab=eq_b}
C {lab_pin.sym} 1580 1930 0 1 {name=l143 lab=cs_n}
C {lab_pin.sym} 1580 1900 0 1 {name=l144 lab=vdd_cs}
T {minimum, drives both cs predrivers} 1640 1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M_CS_ON_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l145 lab=cs_on}
C {lab_pin.sym} -20 2100 0 0 {name=l146 lab=cs_n}
C {lab_pin.sym} 20 2130 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l148 lab=vss}
T {minimum, cs_b lags cs_o one stage} 80 2080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2100 0 0 {name=M_CS_ON_P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2070 0 1 {name=l149 lab=vdd_cs}
C {lab_pin.sym} 500 2100 0 0 {name=l150 lab=cs_n}
C {lab_pin.sym} 540 2130 0 1 {name=l151 lab=cs_on}
C {lab_pin.sym} 540 2100 0 1 {name=l152 lab=vdd_cs}
T {minimum, cs_b lags cs_o one stage} 600 2080 0 0 0.25 0.25 {}
T {write select drivers} 0 2220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2360 0 0 {name=M_CS_O_N L=0.15 W=1.00 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l153 lab=cs_o}
C {lab_pin.sym} -20 2360 0 0 {name=l154 lab=cs_n}
C {lab_pin.sym} 20 2390 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 20 2360 0 1 {name=l156 lab=vss}
T {fanout 6 on 16 PS and enable pairs} 80 2340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2360 0 0 {name=M_CS_O_P L=0.15 W=2.10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2330 0 1 {name=l157 lab=vdd_cs}
C {lab_pin.sym} 500 2360 0 0 {name=l158 lab=cs_n}
C {lab_pin.sym} 540 2390 0 1 {name=l159 lab=cs_o}
C {lab_pin.sym} 540 2360 0 1 {name=l160 lab=vdd_cs}
T {fanout 6 on 16 PS and enable pairs} 600 2340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2360 0 0 {name=M_CS_B_N L=0.15 W=0.50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2330 0 1 {name=l161 lab=cs_b}
C {lab_pin.sym} 1020 2360 0 0 {name=l162 lab=cs_on}
C {lab_pin.sym} 1060 2390 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1060 2360 0 1 {name=l164 lab=vss}
T {fanout 6 on 16 PCS gates} 1120 2340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2360 0 0 {name=M_CS_B_P L=0.15 W=1.00 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2330 0 1 {name=l165 lab=vdd_cs}
C {lab_pin.sym} 1540 2360 0 0 {name=l166 lab=cs_on}
C {lab_pin.sym} 1580 2390 0 1 {name=l167 lab=cs_b}
C {lab_pin.sym} 1580 2360 0 1 {name=l168 lab=vdd_cs}
T {fanout 6 on 16 PCS gates} 1640 2340 0 0 0.25 0.25 {}
T {sense enable} 0 2480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2620 0 0 {name=M_SAE_N_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=l169 lab=sae_n}
C {lab_pin.sym} -20 2620 0 0 {name=l170 lab=sae}
C {lab_pin.sym} 20 2650 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 20 2620 0 1 {name=l172 lab=vss}
T {predriver} 80 2600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2620 0 0 {name=M_SAE_N_P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2590 0 1 {name=l173 lab=vdd_sae}
C {lab_pin.sym} 500 2620 0 0 {name=l174 lab=sae}
C {lab_pin.sym} 540 2650 0 1 {name=l175 lab=sae_n}
C {lab_pin.sym} 540 2620 0 1 {name=l176 lab=vdd_sae}
T {predriver} 600 2600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2620 0 0 {name=M_SAE_O_N L=0.15 W=2.70 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2590 0 1 {name=l177 lab=sae_o}
C {lab_pin.sym} 1020 2620 0 0 {name=l178 lab=sae_n}
C {lab_pin.sym} 1060 2650 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1060 2620 0 1 {name=l180 lab=vss}
T {fanout 6 on 16 sense amplifiers} 1120 2600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2620 0 0 {name=M_SAE_O_P L=0.15 W=5.30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2590 0 1 {name=l181 lab=vdd_sae}
C {lab_pin.sym} 1540 2620 0 0 {name=l182 lab=sae_n}
C {lab_pin.sym} 1580 2650 0 1 {name=l183 lab=sae_o}
C {lab_pin.sym} 1580 2620 0 1 {name=l184 lab=vdd_sae}
T {fanout 6 on 16 sense amplifiers} 1640 2600 0 0 0.25 0.25 {}
T {wordline enable, wl_en and eq_b high} 0 2740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=M_WL_NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l185 lab=wl_en_n}
C {lab_pin.sym} -20 2880 0 0 {name=l186 lab=wl_en}
C {lab_pin.sym} 20 2910 0 1 {name=l187 lab=wl_en_stack}
C {lab_pin.sym} 20 2880 0 1 {name=l188 lab=vss}
T {minimum, light wl_en input load} 80 2860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2880 0 0 {name=M_WL_NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2850 0 1 {name=l189 lab=wl_en_stack}
C {lab_pin.sym} 500 2880 0 0 {name=l190 lab=eq_b}
C {lab_pin.sym} 540 2910 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 540 2880 0 1 {name=l192 lab=vss}
T {minimum, gates wl_en with eq_b} 600 2860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2880 0 0 {name=M_WL_PA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2850 0 1 {name=l193 lab=vdd_wl}
C {lab_pin.sym} 1020 2880 0 0 {name=l194 lab=wl_en}
C {lab_pin.sym} 1060 2910 0 1 {name=l195 lab=wl_en_n}
C {lab_pin.sym} 1060 2880 0 1 {name=l196 lab=vdd_wl}
T {minimum, light wl_en input load} 1120 2860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2880 0 0 {name=M_WL_PB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2850 0 1 {name=l197 lab=vdd_wl}
C {lab_pin.sym} 1540 2880 0 0 {name=l198 lab=eq_b}
C {lab_pin.sym} 1580 2910 0 1 {name=l199 lab=wl_en_n}
C {lab_pin.sym} 1580 2880 0 1 {name=l200 lab=vdd_wl}
T {minimum, gates wl_en with eq_b} 1640 2860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3080 0 0 {name=M_WL_EN_O_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3050 0 1 {name=l201 lab=wl_en_o}
C {lab_pin.sym} -20 3080 0 0 {name=l202 lab=wl_en_n}
C {lab_pin.sym} 20 3110 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 20 3080 0 1 {name=l204 lab=vss}
T {minimum, wl_en_o fall on 10 fF} 80 3060 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3080 0 0 {name=M_WL_EN_O_P L=0.15 W=1.40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3050 0 1 {name=l205 lab=vdd_wl}
C {lab_pin.sym} 500 3080 0 0 {name=l206 lab=wl_en_n}
C {lab_pin.sym} 540 3110 0 1 {name=l207 lab=wl_en_o}
C {lab_pin.sym} 540 3080 0 1 {name=l208 lab=vdd_wl}
T {wl_en_o rise on 10 fF within 300 ps} 600 3060 0 0 0.25 0.25 {}
