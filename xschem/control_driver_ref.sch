v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* control_driver_ref.sch    line drivers of the reference columns
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -420 -200 0 0 {name=p1 lab=sae}
C {ipin.sym} -420 -180 0 0 {name=p2 lab=cs}
C {ipin.sym} -420 -160 0 0 {name=p3 lab=pre}
C {opin.sym} -420 -140 0 0 {name=p4 lab=pc}
C {opin.sym} -420 -120 0 0 {name=p5 lab=cs_o}
C {opin.sym} -420 -100 0 0 {name=p6 lab=cs_b}
C {opin.sym} -420 -80 0 0 {name=p7 lab=sae_o}
C {iopin.sym} -420 -60 0 0 {name=p8 lab=vdd_pc}
C {iopin.sym} -420 -40 0 0 {name=p9 lab=vdd_cs}
C {iopin.sym} -420 -20 0 0 {name=p10 lab=vdd_sae}
C {iopin.sym} -420 0 0 0 {name=p11 lab=vss}
T {precharge and equalize, on while pre is high} 0 -80 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1040 60 0 0 {name=M_PC_ON_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=pc_on}
C {lab_pin.sym} 1020 60 0 0 {name=l10 lab=pre_b}
C {lab_pin.sym} 1060 90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 60 0 1 {name=l12 lab=vss}
T {minimum predriver} 1120 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 60 0 0 {name=M_PC_ON_P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l13 lab=vdd_pc}
C {lab_pin.sym} 1540 60 0 0 {name=l14 lab=pre_b}
C {lab_pin.sym} 1580 90 0 1 {name=l15 lab=pc_on}
C {lab_pin.sym} 1580 60 0 1 {name=l16 lab=vdd_pc}
T {minimum predriver} 1640 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M_PC_N L=0.15 W=1.00 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=pc}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=pc_on}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {fanout 6 on 16 precharge and equalizer sets} 80 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=M_PC_P L=0.15 W=2.00 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l21 lab=vdd_pc}
C {lab_pin.sym} 500 260 0 0 {name=l22 lab=pc_on}
C {lab_pin.sym} 540 290 0 1 {name=l23 lab=pc}
C {lab_pin.sym} 540 260 0 1 {name=l24 lab=vdd_pc}
T {fanout 6 on 16 precharge and equalizer sets, two fingers: a drawn row holds 1.3 um of PMOS} 600 240 0 0 0.25 0.25 {}
T {write select} 0 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M_CS_N_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l25 lab=cs_n}
C {lab_pin.sym} -20 520 0 0 {name=l26 lab=cs}
C {lab_pin.sym} 20 550 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l28 lab=vss}
T {minimum, drives both cs predrivers} 80 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=M_CS_N_P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l29 lab=vdd_cs}
C {lab_pin.sym} 500 520 0 0 {name=l30 lab=cs}
C {lab_pin.sym} 540 550 0 1 {name=l31 lab=cs_n}
C {lab_pin.sym} 540 520 0 1 {name=l32 lab=vdd_cs}
T {minimum, drives both cs predrivers} 600 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=M_CS_ON_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l33 lab=cs_on}
C {lab_pin.sym} 1020 520 0 0 {name=l34 lab=cs_n}
C {lab_pin.sym} 1060 550 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1060 520 0 1 {name=l36 lab=vss}
T {minimum, cs_b lags cs_o one stage} 1120 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 520 0 0 {name=M_CS_ON_P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l37 lab=vdd_cs}
C {lab_pin.sym} 1540 520 0 0 {name=l38 lab=cs_n}
C {lab_pin.sym} 1580 550 0 1 {name=l39 lab=cs_on}
C {lab_pin.sym} 1580 520 0 1 {name=l40 lab=vdd_cs}
T {minimum, cs_b lags cs_o one stage} 1640 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M_CS_O_N L=0.15 W=0.78 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l41 lab=cs_o}
C {lab_pin.sym} -20 720 0 0 {name=l42 lab=cs_n}
C {lab_pin.sym} 20 750 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l44 lab=vss}
T {fanout 6 on 16 enable pairs} 80 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=M_CS_O_P L=0.15 W=1.56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l45 lab=vdd_cs}
C {lab_pin.sym} 500 720 0 0 {name=l46 lab=cs_n}
C {lab_pin.sym} 540 750 0 1 {name=l47 lab=cs_o}
C {lab_pin.sym} 540 720 0 1 {name=l48 lab=vdd_cs}
T {fanout 6 on 16 enable pairs, two fingers: a drawn row holds 1.3 um of PMOS} 600 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 720 0 0 {name=M_CS_B_N L=0.15 W=0.78 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l49 lab=cs_b}
C {lab_pin.sym} 1020 720 0 0 {name=l50 lab=cs_on}
C {lab_pin.sym} 1060 750 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1060 720 0 1 {name=l52 lab=vss}
T {fanout 6 on 16 enable pairs} 1120 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 720 0 0 {name=M_CS_B_P L=0.15 W=1.56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l53 lab=vdd_cs}
C {lab_pin.sym} 1540 720 0 0 {name=l54 lab=cs_on}
C {lab_pin.sym} 1580 750 0 1 {name=l55 lab=cs_b}
C {lab_pin.sym} 1580 720 0 1 {name=l56 lab=vdd_cs}
T {fanout 6 on 16 enable pairs, two fingers: a drawn row holds 1.3 um of PMOS} 1640 700 0 0 0.25 0.25 {}
T {sense enable} 0 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=M_SAE_N_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l57 lab=sae_n}
C {lab_pin.sym} -20 980 0 0 {name=l58 lab=sae}
C {lab_pin.sym} 20 1010 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 980 0 1 {name=l60 lab=vss}
T {predriver} 80 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 980 0 0 {name=M_SAE_N_P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 950 0 1 {name=l61 lab=vdd_sae}
C {lab_pin.sym} 500 980 0 0 {name=l62 lab=sae}
C {lab_pin.sym} 540 1010 0 1 {name=l63 lab=sae_n}
C {lab_pin.sym} 540 980 0 1 {name=l64 lab=vdd_sae}
T {predriver} 600 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 980 0 0 {name=M_SAE_O_N L=0.15 W=1.30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l65 lab=sae_o}
C {lab_pin.sym} 1020 980 0 0 {name=l66 lab=sae_n}
C {lab_pin.sym} 1060 1010 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1060 980 0 1 {name=l68 lab=vss}
T {fanout 6 on 16 sense amplifiers, two fingers: a drawn row holds 1.0 um of NMOS} 1120 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 980 0 0 {name=M_SAE_O_P L=0.15 W=2.60 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 950 0 1 {name=l69 lab=vdd_sae}
C {lab_pin.sym} 1540 980 0 0 {name=l70 lab=sae_n}
C {lab_pin.sym} 1580 1010 0 1 {name=l71 lab=sae_o}
C {lab_pin.sym} 1580 980 0 1 {name=l72 lab=vdd_sae}
T {fanout 6 on 16 sense amplifiers, two fingers: a drawn row holds 1.3 um of PMOS} 1640 960 0 0 0.25 0.25 {}
