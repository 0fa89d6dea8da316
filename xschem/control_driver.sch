v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* control_driver.sch    gated buffers for the column control lines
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
C {iopin.sym} -420 40 0 0 {name=p13 lab=vdd}
C {iopin.sym} -420 60 0 0 {name=p14 lab=vss}
T {precharge, on while pre or sae is high} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M_PC_PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pre}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pc_mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {series NOR pull-up, twice minimum} 80 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M_PC_PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=pc_mid}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=sae}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=pc_nor}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
T {series NOR pull-up, twice minimum} 600 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M_PC_NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=pc_nor}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=pre}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {minimum, light pre input load} 1120 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M_PC_NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=pc_nor}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=sae}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
T {minimum, light sae input load} 1640 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=M_PC_OR_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=pc_on}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=pc_nor}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=vss}
T {predriver for the pc inverter} 2160 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M_PC_OR_P L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=pc_nor}
C {lab_pin.sym} 2620 30 0 1 {name=l23 lab=pc_on}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=vdd}
T {predriver, pc fall follows it} 2680 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 0 0 0 {name=M_PC_N L=0.15 W=0.74 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 1 {name=l25 lab=pc}
C {lab_pin.sym} 3100 0 0 0 {name=l26 lab=pc_on}
C {lab_pin.sym} 3140 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 3140 0 0 1 {name=l28 lab=vss}
T {pc fall on 22 fF within 300 ps} 3200 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 0 0 0 {name=M_PC_P L=0.15 W=3.80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 3620 0 0 0 {name=l30 lab=pc_on}
C {lab_pin.sym} 3660 30 0 1 {name=l31 lab=pc}
C {lab_pin.sym} 3660 0 0 1 {name=l32 lab=vdd}
T {pc rise on 22 fF within 300 ps} 3720 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 0 0 0 {name=M_PC_B_N L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -30 0 1 {name=l33 lab=pc_b}
C {lab_pin.sym} 4140 0 0 0 {name=l34 lab=pc}
C {lab_pin.sym} 4180 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 4180 0 0 1 {name=l36 lab=vss}
T {pc_b fall on 13 fF} 4240 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4680 0 0 0 {name=M_PC_B_P L=0.15 W=1.90 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4700 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 4660 0 0 0 {name=l38 lab=pc}
C {lab_pin.sym} 4700 30 0 1 {name=l39 lab=pc_b}
C {lab_pin.sym} 4700 0 0 1 {name=l40 lab=vdd}
T {pc_b rise on 13 fF} 4760 -20 0 0 0.25 0.25 {}
T {equalizer gate, eq and pc high} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M_EQ_NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l41 lab=eq_n}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=eq}
C {lab_pin.sym} 20 230 0 1 {name=l43 lab=eq_stack}
C {lab_pin.sym} 20 200 0 1 {name=l44 lab=vss}
T {minimum, light eq input load} 80 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M_EQ_NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l45 lab=eq_stack}
C {lab_pin.sym} 500 200 0 0 {name=l46 lab=pc}
C {lab_pin.sym} 540 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l48 lab=vss}
T {minimum, gates eq with pc} 600 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M_EQ_PA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=eq}
C {lab_pin.sym} 1060 230 0 1 {name=l51 lab=eq_n}
C {lab_pin.sym} 1060 200 0 1 {name=l52 lab=vdd}
T {minimum, light eq input load} 1120 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=M_EQ_PB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1540 200 0 0 {name=l54 lab=pc}
C {lab_pin.sym} 1580 230 0 1 {name=l55 lab=eq_n}
C {lab_pin.sym} 1580 200 0 1 {name=l56 lab=vdd}
T {minimum, gates eq with pc} 1640 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 200 0 0 {name=M_EQ_ON_N L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l57 lab=eq_on}
C {lab_pin.sym} 2060 200 0 0 {name=l58 lab=eq_n}
C {lab_pin.sym} 2100 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2100 200 0 1 {name=l60 lab=vss}
T {predriver for the eq_b inverter} 2160 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=M_EQ_ON_P L=0.15 W=1.50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2580 200 0 0 {name=l62 lab=eq_n}
C {lab_pin.sym} 2620 230 0 1 {name=l63 lab=eq_on}
C {lab_pin.sym} 2620 200 0 1 {name=l64 lab=vdd}
T {predriver, eq_b rise follows it} 2680 180 0 0 0.25 0.25 {}
T {equalizer driver} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M_EQ_B_N L=0.15 W=1.00 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=eq_b}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=eq_on}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
T {eq_b fall on 40 fF within 300 ps} 80 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=M_EQ_B_P L=0.15 W=6.00 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l70 lab=eq_on}
C {lab_pin.sym} 540 430 0 1 {name=l71 lab=eq_b}
C {lab_pin.sym} 540 400 0 1 {name=l72 lab=vdd}
T {eq_b rise on 40 fF within 300 ps} 600 380 0 0 0.25 0.25 {}
T {write select gate, cs and eq_b high} 0 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M_CS_NA L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=cs_n}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=cs}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=cs_stack}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
T {drives both cs predrivers} 80 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M_CS_NB L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l77 lab=cs_stack}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=eq_b}
C {lab_pin.sym} 540 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l80 lab=vss}
T {drives both cs predrivers} 600 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=M_CS_PA L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l82 lab=cs}
C {lab_pin.sym} 1060 630 0 1 {name=l83 lab=cs_n}
C {lab_pin.sym} 1060 600 0 1 {name=l84 lab=vdd}
T {drives both cs predrivers} 1120 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=M_CS_PB L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1540 600 0 0 {name=l86 lab=eq_b}
C {lab_pin.sym} 1580 630 0 1 {name=l87 lab=cs_n}
C {lab_pin.sym} 1580 600 0 1 {name=l88 lab=vdd}
T {drives both cs predrivers} 1640 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 0 {name=M_CS_ON_N L=0.15 W=1.00 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l89 lab=cs_on}
C {lab_pin.sym} 2060 600 0 0 {name=l90 lab=cs_n}
C {lab_pin.sym} 2100 630 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2100 600 0 1 {name=l92 lab=vss}
T {fast extra stage, cs_b lags cs_o 100 ps} 2160 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 600 0 0 {name=M_CS_ON_P L=0.15 W=3.60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2580 600 0 0 {name=l94 lab=cs_n}
C {lab_pin.sym} 2620 630 0 1 {name=l95 lab=cs_on}
C {lab_pin.sym} 2620 600 0 1 {name=l96 lab=vdd}
T {fast extra stage, cs_b lags cs_o 100 ps} 2680 580 0 0 0.25 0.25 {}
T {write select drivers} 0 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M_CS_O_N L=0.15 W=1.50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=cs_o}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=cs_n}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vss}
T {cs_o fall on 50 fF within 300 ps} 80 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=M_CS_O_P L=0.15 W=6.80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 500 800 0 0 {name=l102 lab=cs_n}
C {lab_pin.sym} 540 830 0 1 {name=l103 lab=cs_o}
C {lab_pin.sym} 540 800 0 1 {name=l104 lab=vdd}
T {cs_o rise on 50 fF within 300 ps} 600 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M_CS_B_N L=0.15 W=2.00 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l105 lab=cs_b}
C {lab_pin.sym} 1020 800 0 0 {name=l106 lab=cs_on}
C {lab_pin.sym} 1060 830 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l108 lab=vss}
T {cs_b fall fast to cut its lag} 1120 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=M_CS_B_P L=0.15 W=8.50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1540 800 0 0 {name=l110 lab=cs_on}
C {lab_pin.sym} 1580 830 0 1 {name=l111 lab=cs_b}
C {lab_pin.sym} 1580 800 0 1 {name=l112 lab=vdd}
T {cs_b rise on 60 fF within 300 ps} 1640 780 0 0 0.25 0.25 {}
T {sense enable} 0 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M_SAE_N_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l113 lab=sae_n}
C {lab_pin.sym} -20 1000 0 0 {name=l114 lab=sae}
C {lab_pin.sym} 20 1030 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l116 lab=vss}
T {minimum, light sae input load} 80 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=M_SAE_N_P L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 500 1000 0 0 {name=l118 lab=sae}
C {lab_pin.sym} 540 1030 0 1 {name=l119 lab=sae_n}
C {lab_pin.sym} 540 1000 0 1 {name=l120 lab=vdd}
T {predriver for the sae_o inverter} 600 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=M_SAE_O_N L=0.15 W=0.90 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l121 lab=sae_o}
C {lab_pin.sym} 1020 1000 0 0 {name=l122 lab=sae_n}
C {lab_pin.sym} 1060 1030 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1060 1000 0 1 {name=l124 lab=vss}
T {sae_o fall on 35 fF within 300 ps} 1120 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1000 0 0 {name=M_SAE_O_P L=0.15 W=5.00 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1540 1000 0 0 {name=l126 lab=sae_n}
C {lab_pin.sym} 1580 1030 0 1 {name=l127 lab=sae_o}
C {lab_pin.sym} 1580 1000 0 1 {name=l128 lab=vdd}
T {sae_o rise on 35 fF within 300 ps} 1640 980 0 0 0.25 0.25 {}
T {wordline enable, wl_en and eq_b high} 0 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M_WL_NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l129 lab=wl_en_n}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=wl_en}
C {lab_pin.sym} 20 1230 0 1 {name=l131 lab=wl_en_stack}
C {lab_pin.sym} 20 1200 0 1 {name=l132 lab=vss}
T {minimum, light wl_en input load} 80 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=M_WL_NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l133 lab=wl_en_stack}
C {lab_pin.sym} 500 1200 0 0 {name=l134 lab=eq_b}
C {lab_pin.sym} 540 1230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 540 1200 0 1 {name=l136 lab=vss}
T {minimum, gates wl_en with eq_b} 600 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=M_WL_PA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l138 lab=wl_en}
C {lab_pin.sym} 1060 1230 0 1 {name=l139 lab=wl_en_n}
C {lab_pin.sym} 1060 1200 0 1 {name=l140 lab=vdd}
T {minimum, light wl_en input load} 1120 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1200 0 0 {name=M_WL_PB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1540 1200 0 0 {name=l142 lab=eq_b}
C {lab_pin.sym} 1580 1230 0 1 {name=l143 lab=wl_en_n}
C {lab_pin.sym} 1580 1200 0 1 {name=l144 lab=vdd}
T {minimum, gates wl_en with eq_b} 1640 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1200 0 0 {name=M_WL_EN_O_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l145 lab=wl_en_o}
C {lab_pin.sym} 2060 1200 0 0 {name=l146 lab=wl_en_n}
C {lab_pin.sym} 2100 1230 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2100 1200 0 1 {name=l148 lab=vss}
T {minimum, wl_en_o fall on 10 fF} 2160 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1200 0 0 {name=M_WL_EN_O_P L=0.15 W=1.40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2580 1200 0 0 {name=l150 lab=wl_en_n}
C {lab_pin.sym} 2620 1230 0 1 {name=l151 lab=wl_en_o}
C {lab_pin.sym} 2620 1200 0 1 {name=l152 lab=vdd}
T {wl_en_o rise on 10 fF within 300 ps} 2680 1180 0 0 0.25 0.25 {}
