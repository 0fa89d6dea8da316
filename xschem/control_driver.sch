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
T {precharge, on while pre is high, or at sense enable once the dummy row has fallen} 0 -80 0 0 0.3 0.3 {}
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
T {light pre input load, one finger as drawn} 600 40 0 0 0.25 0.25 {}
T {read flag, cleared by cs and set again by pre} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M_READ_CLEAR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=read}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=cs}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
T {cs moves with wl_en on both edges, so the dummy row is gated by this flag, which holds from cs until pre} 80 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 320 0 0 {name=M_READ_SET L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l13 lab=vdd_pc}
C {lab_pin.sym} 500 320 0 0 {name=l14 lab=pre_b}
C {lab_pin.sym} 540 350 0 1 {name=l15 lab=read}
C {lab_pin.sym} 540 320 0 1 {name=l16 lab=vdd_pc}
T {minimum; the flag floats from pre to cs, and only a write discharges it} 600 300 0 0 0.25 0.25 {}
T {dummy row enable, the decoder's wl_en inverter gated by the flag} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=M_DUMMY_EN_NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l17 lab=dummy_en_b}
C {lab_pin.sym} -20 580 0 0 {name=l18 lab=wl_en_o}
C {lab_pin.sym} 20 610 0 1 {name=l19 lab=dummy_en_stack}
C {lab_pin.sym} 20 580 0 1 {name=l20 lab=vss}
T {minimum, the dummy row's rise is not timed} 80 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 580 0 0 {name=M_DUMMY_EN_NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 550 0 1 {name=l21 lab=dummy_en_stack}
C {lab_pin.sym} 500 580 0 0 {name=l22 lab=read}
C {lab_pin.sym} 540 610 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 580 0 1 {name=l24 lab=vss}
T {read falls one stage after cs and ahead of wl_en_o, so a write leaves the dummy row low} 600 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 580 0 0 {name=M_DUMMY_EN_P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 550 0 1 {name=l25 lab=vdd_pc}
C {lab_pin.sym} 1020 580 0 0 {name=l26 lab=wl_en_o}
C {lab_pin.sym} 1060 610 0 1 {name=l27 lab=dummy_en_b}
C {lab_pin.sym} 1060 580 0 1 {name=l28 lab=vdd_pc}
T {half the decoder's 1.68; minimum widths do not track the decoder across corners} 1120 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 580 0 0 {name=M_DUMMY_EN_LOAD L=0.15 W=5.0 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 550 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1540 580 0 0 {name=l30 lab=dummy_en_b}
C {lab_pin.sym} 1580 610 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1580 580 0 1 {name=l32 lab=vss}
T {gate load, the decoder's fanout on half its pull-up; five fingers} 1640 560 0 0 0.25 0.25 {}
T {dummy row select, a selected row's NOR3} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M_DUMMY_SEL_NL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l33 lab=dummy_sel}
C {lab_pin.sym} -20 840 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 870 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 840 0 1 {name=l36 lab=vss}
T {as the row, address input held selected} 80 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=M_DUMMY_SEL_NH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l37 lab=dummy_sel}
C {lab_pin.sym} 500 840 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 540 870 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 540 840 0 1 {name=l40 lab=vss}
T {as the row, address input held selected} 600 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 840 0 0 {name=M_DUMMY_SEL_NE L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l41 lab=dummy_sel}
C {lab_pin.sym} 1020 840 0 0 {name=l42 lab=dummy_en_b}
C {lab_pin.sym} 1060 870 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1060 840 0 1 {name=l44 lab=vss}
T {long channel: the dummy row lags the wordline most at the fast corners, where the latch has the least time} 1120 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 840 0 0 {name=M_DUMMY_SEL_PH L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 810 0 1 {name=l45 lab=vdd_pc}
C {lab_pin.sym} 1540 840 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1580 870 0 1 {name=l47 lab=dummy_sel_mid}
C {lab_pin.sym} 1580 840 0 1 {name=l48 lab=vdd_pc}
T {as the row, series stack of three} 1640 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M_DUMMY_SEL_PL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l49 lab=dummy_sel_mid}
C {lab_pin.sym} -20 1040 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 1070 0 1 {name=l51 lab=dummy_sel_top}
C {lab_pin.sym} 20 1040 0 1 {name=l52 lab=vdd_pc}
T {as the row, series stack of three, body on vdd_pc as the row's} 80 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=M_DUMMY_SEL_PE L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l53 lab=dummy_sel_top}
C {lab_pin.sym} 500 1040 0 0 {name=l54 lab=dummy_en_b}
C {lab_pin.sym} 540 1070 0 1 {name=l55 lab=dummy_sel}
C {lab_pin.sym} 540 1040 0 1 {name=l56 lab=vdd_pc}
T {as the row, last input next to the output, body on vdd_pc as the row's} 600 1020 0 0 0.25 0.25 {}
T {dummy row driver, a third of a wordline driver} 0 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M_DUMMY_ROW_B_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l57 lab=dummy_row_b}
C {lab_pin.sym} -20 1300 0 0 {name=l58 lab=dummy_sel}
C {lab_pin.sym} 20 1330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l60 lab=vss}
T {as the row} 80 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1300 0 0 {name=M_DUMMY_ROW_B_P L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l61 lab=vdd_pc}
C {lab_pin.sym} 500 1300 0 0 {name=l62 lab=dummy_sel}
C {lab_pin.sym} 540 1330 0 1 {name=l63 lab=dummy_row_b}
C {lab_pin.sym} 540 1300 0 1 {name=l64 lab=vdd_pc}
T {as the row} 600 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=M_DUMMY_WL_N L=0.30 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l65 lab=dummy_wl}
C {lab_pin.sym} 1020 1300 0 0 {name=l66 lab=dummy_row_b}
C {lab_pin.sym} 1060 1330 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1060 1300 0 1 {name=l68 lab=vss}
T {a third of the current of the wordline driver's 1.68/0.15 at every corner, within 4%} 1120 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1300 0 0 {name=M_DUMMY_WL_P L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1270 0 1 {name=l69 lab=vdd_pc}
C {lab_pin.sym} 1540 1300 0 0 {name=l70 lab=dummy_row_b}
C {lab_pin.sym} 1580 1330 0 1 {name=l71 lab=dummy_wl}
C {lab_pin.sym} 1580 1300 0 1 {name=l72 lab=vdd_pc}
T {a third of 3.60, rise not timed} 1640 1280 0 0 0.25 0.25 {}
T {dummy row load, three columns of pass gates and wire} 0 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=M_DUMMY_PG0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l73 lab=vss}
C {lab_pin.sym} -20 1560 0 0 {name=l74 lab=dummy_wl}
C {lab_pin.sym} 20 1590 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l76 lab=vss}
T {pass gate of a cell} 80 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1560 0 0 {name=M_DUMMY_PG1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1530 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 500 1560 0 0 {name=l78 lab=dummy_wl}
C {lab_pin.sym} 540 1590 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 540 1560 0 1 {name=l80 lab=vss}
T {pass gate of a cell} 600 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1560 0 0 {name=M_DUMMY_PG2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1020 1560 0 0 {name=l82 lab=dummy_wl}
C {lab_pin.sym} 1060 1590 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1060 1560 0 1 {name=l84 lab=vss}
T {pass gate of a cell} 1120 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1560 0 0 {name=M_DUMMY_PG3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1530 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1540 1560 0 0 {name=l86 lab=dummy_wl}
C {lab_pin.sym} 1580 1590 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1580 1560 0 1 {name=l88 lab=vss}
T {pass gate of a cell} 1640 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M_DUMMY_PG4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l89 lab=vss}
C {lab_pin.sym} -20 1760 0 0 {name=l90 lab=dummy_wl}
C {lab_pin.sym} 20 1790 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l92 lab=vss}
T {pass gate of a cell} 80 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1760 0 0 {name=M_DUMMY_PG5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1730 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 500 1760 0 0 {name=l94 lab=dummy_wl}
C {lab_pin.sym} 540 1790 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 540 1760 0 1 {name=l96 lab=vss}
T {pass gate of a cell} 600 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1760 0 0 {name=M_DUMMY_WIRE L=0.30 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 1 {name=l97 lab=vdd_pc}
C {lab_pin.sym} 1020 1760 0 0 {name=l98 lab=dummy_wl}
C {lab_pin.sym} 1060 1790 0 1 {name=l99 lab=vdd_pc}
C {lab_pin.sym} 1060 1760 0 1 {name=l100 lab=vdd_pc}
T {wire of three columns, on vdd_pc so that it loads the row most as it falls} 1120 1740 0 0 0.25 0.25 {}
T {armed once the dummy row has risen, cleared by pre} 0 1880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2020 0 0 {name=M_ARMED_B_NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1990 0 1 {name=l101 lab=armed_b}
C {lab_pin.sym} -20 2020 0 0 {name=l102 lab=dummy_wl}
C {lab_pin.sym} 20 2050 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 20 2020 0 1 {name=l104 lab=vss}
T {minimum, sets armed as the dummy row rises} 80 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2020 0 0 {name=M_ARMED_B_NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1990 0 1 {name=l105 lab=armed_b}
C {lab_pin.sym} 500 2020 0 0 {name=l106 lab=armed}
C {lab_pin.sym} 540 2050 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 540 2020 0 1 {name=l108 lab=vss}
T {minimum, cross-coupled} 600 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2020 0 0 {name=M_ARMED_B_PA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1990 0 1 {name=l109 lab=vdd_pc}
C {lab_pin.sym} 1020 2020 0 0 {name=l110 lab=dummy_wl}
C {lab_pin.sym} 1060 2050 0 1 {name=l111 lab=armed_b_stack}
C {lab_pin.sym} 1060 2020 0 1 {name=l112 lab=vdd_pc}
T {minimum, cross-coupled} 1120 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2020 0 0 {name=M_ARMED_B_PB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1990 0 1 {name=l113 lab=armed_b_stack}
C {lab_pin.sym} 1540 2020 0 0 {name=l114 lab=armed}
C {lab_pin.sym} 1580 2050 0 1 {name=l115 lab=armed_b}
C {lab_pin.sym} 1580 2020 0 1 {name=l116 lab=vdd_pc}
T {minimum, cross-coupled; body on vdd_pc, so that it needs no well of its own} 1640 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2220 0 0 {name=M_ARMED_NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2190 0 1 {name=l117 lab=armed}
C {lab_pin.sym} -20 2220 0 0 {name=l118 lab=pre}
C {lab_pin.sym} 20 2250 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 20 2220 0 1 {name=l120 lab=vss}
T {minimum; pre clears armed, and reset and idle hold pre high} 80 2200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2220 0 0 {name=M_ARMED_NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2190 0 1 {name=l121 lab=armed}
C {lab_pin.sym} 500 2220 0 0 {name=l122 lab=armed_b}
C {lab_pin.sym} 540 2250 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 540 2220 0 1 {name=l124 lab=vss}
T {minimum, cross-coupled} 600 2200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2220 0 0 {name=M_ARMED_PA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2190 0 1 {name=l125 lab=vdd_pc}
C {lab_pin.sym} 1020 2220 0 0 {name=l126 lab=armed_b}
C {lab_pin.sym} 1060 2250 0 1 {name=l127 lab=armed_stack}
C {lab_pin.sym} 1060 2220 0 1 {name=l128 lab=vdd_pc}
T {minimum, cross-coupled} 1120 2200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2220 0 0 {name=M_ARMED_PB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2190 0 1 {name=l129 lab=armed_stack}
C {lab_pin.sym} 1540 2220 0 0 {name=l130 lab=pre}
C {lab_pin.sym} 1580 2250 0 1 {name=l131 lab=armed}
C {lab_pin.sym} 1580 2220 0 1 {name=l132 lab=vdd_pc}
T {pre next to the output, so that its edges draw no charge in a write; body on vdd_pc, no well of its own} 1640 2200 0 0 0.25 0.25 {}
T {latch term: sense enable, armed, and the dummy row low} 0 2340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2480 0 0 {name=M_READY_NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=l133 lab=ready_b}
C {lab_pin.sym} -20 2480 0 0 {name=l134 lab=sae}
C {lab_pin.sym} 20 2510 0 1 {name=l135 lab=ready_stack}
C {lab_pin.sym} 20 2480 0 1 {name=l136 lab=vss}
T {minimum, only reads switch it} 80 2460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2480 0 0 {name=M_READY_NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2450 0 1 {name=l137 lab=ready_stack}
C {lab_pin.sym} 500 2480 0 0 {name=l138 lab=armed}
C {lab_pin.sym} 540 2510 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 540 2480 0 1 {name=l140 lab=vss}
T {minimum, only reads switch it} 600 2460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2480 0 0 {name=M_READY_PA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2450 0 1 {name=l141 lab=vdd_pc}
C {lab_pin.sym} 1020 2480 0 0 {name=l142 lab=sae}
C {lab_pin.sym} 1060 2510 0 1 {name=l143 lab=ready_b}
C {lab_pin.sym} 1060 2480 0 1 {name=l144 lab=vdd_pc}
T {minimum, only reads switch it} 1120 2460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2480 0 0 {name=M_READY_PB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2450 0 1 {name=l145 lab=vdd_pc}
C {lab_pin.sym} 1540 2480 0 0 {name=l146 lab=armed}
C {lab_pin.sym} 1580 2510 0 1 {name=l147 lab=ready_b}
C {lab_pin.sym} 1580 2480 0 1 {name=l148 lab=vdd_pc}
T {minimum, only reads switch it} 1640 2460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2680 0 0 {name=M_READY_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2650 0 1 {name=l149 lab=ready}
C {lab_pin.sym} -20 2680 0 0 {name=l150 lab=ready_b}
C {lab_pin.sym} 20 2710 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 20 2680 0 1 {name=l152 lab=vss}
T {minimum, only reads switch it} 80 2660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2680 0 0 {name=M_READY_P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2650 0 1 {name=l153 lab=vdd_pc}
C {lab_pin.sym} 500 2680 0 0 {name=l154 lab=ready_b}
C {lab_pin.sym} 540 2710 0 1 {name=l155 lab=ready}
C {lab_pin.sym} 540 2680 0 1 {name=l156 lab=vdd_pc}
T {minimum, only reads switch it} 600 2660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2680 0 0 {name=M_DUMMY_OFF_N L=0.15 W=1.26 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2650 0 1 {name=l157 lab=dummy_off}
C {lab_pin.sym} 1020 2680 0 0 {name=l158 lab=dummy_wl}
C {lab_pin.sym} 1060 2710 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1060 2680 0 1 {name=l160 lab=vss}
T {as wide as the pull-up, so that dummy_off rises only near the end of the dummy row's fall; two fingers} 1120 2660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2680 0 0 {name=M_DUMMY_OFF_P L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2650 0 1 {name=l161 lab=vdd_pc}
C {lab_pin.sym} 1540 2680 0 0 {name=l162 lab=dummy_wl}
C {lab_pin.sym} 1580 2710 0 1 {name=l163 lab=dummy_off}
C {lab_pin.sym} 1580 2680 0 1 {name=l164 lab=vdd_pc}
T {wide, minimum widths are slow at ss} 1640 2660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=M_FIRE_NA L=0.15 W=1.00 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l165 lab=fire_b}
C {lab_pin.sym} -20 2880 0 0 {name=l166 lab=dummy_off}
C {lab_pin.sym} 20 2910 0 1 {name=l167 lab=fire_stack}
C {lab_pin.sym} 20 2880 0 1 {name=l168 lab=vss}
T {dummy_off falls as the dummy row rises, two stages before armed, so a sense enable with the wordline never fires the latch} 80 2860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2880 0 0 {name=M_FIRE_NB L=0.15 W=1.00 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2850 0 1 {name=l169 lab=fire_stack}
C {lab_pin.sym} 500 2880 0 0 {name=l170 lab=ready}
C {lab_pin.sym} 540 2910 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 540 2880 0 1 {name=l172 lab=vss}
T {wide, the series pair sets the latch's delay at ss} 600 2860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2880 0 0 {name=M_FIRE_PA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2850 0 1 {name=l173 lab=vdd_pc}
C {lab_pin.sym} 1020 2880 0 0 {name=l174 lab=dummy_off}
C {lab_pin.sym} 1060 2910 0 1 {name=l175 lab=fire_b}
C {lab_pin.sym} 1060 2880 0 1 {name=l176 lab=vdd_pc}
T {minimum, only reads switch it} 1120 2860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2880 0 0 {name=M_FIRE_PB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2850 0 1 {name=l177 lab=vdd_pc}
C {lab_pin.sym} 1540 2880 0 0 {name=l178 lab=ready}
C {lab_pin.sym} 1580 2910 0 1 {name=l179 lab=fire_b}
C {lab_pin.sym} 1580 2880 0 1 {name=l180 lab=vdd_pc}
T {minimum, only reads switch it} 1640 2860 0 0 0.25 0.25 {}
T {pc and pc_b drivers} 0 3000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3140 0 0 {name=M_PC_ON_NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3110 0 1 {name=l181 lab=pc_on}
C {lab_pin.sym} -20 3140 0 0 {name=l182 lab=pre_b}
C {lab_pin.sym} 20 3170 0 1 {name=l183 lab=pc_on_stack}
C {lab_pin.sym} 20 3140 0 1 {name=l184 lab=vss}
T {minimum, the pc stage is light} 80 3120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3140 0 0 {name=M_PC_ON_NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3110 0 1 {name=l185 lab=pc_on_stack}
C {lab_pin.sym} 500 3140 0 0 {name=l186 lab=fire_b}
C {lab_pin.sym} 540 3170 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 540 3140 0 1 {name=l188 lab=vss}
T {minimum, the pc stage is light} 600 3120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3140 0 0 {name=M_PC_ON_PA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3110 0 1 {name=l189 lab=vdd_pc}
C {lab_pin.sym} 1020 3140 0 0 {name=l190 lab=pre_b}
C {lab_pin.sym} 1060 3170 0 1 {name=l191 lab=pc_on}
C {lab_pin.sym} 1060 3140 0 1 {name=l192 lab=vdd_pc}
T {minimum, the pc stage is light} 1120 3120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3140 0 0 {name=M_PC_ON_PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3110 0 1 {name=l193 lab=vdd_pc}
C {lab_pin.sym} 1540 3140 0 0 {name=l194 lab=fire_b}
C {lab_pin.sym} 1580 3170 0 1 {name=l195 lab=pc_on}
C {lab_pin.sym} 1580 3140 0 1 {name=l196 lab=vdd_pc}
T {twice the pull-up for the latch; one finger as drawn, for about 0.2 fF more on pc_on} 1640 3120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3340 0 0 {name=M_PC_N L=0.15 W=0.50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3310 0 1 {name=l197 lab=pc}
C {lab_pin.sym} -20 3340 0 0 {name=l198 lab=pc_on}
C {lab_pin.sym} 20 3370 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 20 3340 0 1 {name=l200 lab=vss}
T {fanout 6 on 16 column heads} 80 3320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3340 0 0 {name=M_PC_P L=0.15 W=1.00 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3310 0 1 {name=l201 lab=vdd_pc}
C {lab_pin.sym} 500 3340 0 0 {name=l202 lab=pc_on}
C {lab_pin.sym} 540 3370 0 1 {name=l203 lab=pc}
C {lab_pin.sym} 540 3340 0 1 {name=l204 lab=vdd_pc}
T {fanout 6 on 16 column heads, one finger as drawn} 600 3320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3340 0 0 {name=M_PC_B_N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3310 0 1 {name=l205 lab=pc_b}
C {lab_pin.sym} 1020 3340 0 0 {name=l206 lab=pc}
C {lab_pin.sym} 1060 3370 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1060 3340 0 1 {name=l208 lab=vss}
T {0.84, was 0.55: pc_b must fall past 20% before eq_b falls past 80%, and at 0.55 the drawn driver missed by 2.5 ps at ff} 1120 3320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3340 0 0 {name=M_PC_B_P L=0.15 W=1.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3310 0 1 {name=l209 lab=vdd_pc}
C {lab_pin.sym} 1540 3340 0 0 {name=l210 lab=pc}
C {lab_pin.sym} 1580 3370 0 1 {name=l211 lab=pc_b}
C {lab_pin.sym} 1580 3340 0 1 {name=l212 lab=vdd_pc}
T {fanout 6 on 16 column feet, one finger as drawn} 1640 3320 0 0 0.25 0.25 {}
T {equalizer gate, eq and pc high} 0 3460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=M_EQ_NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l213 lab=eq_n}
C {lab_pin.sym} -20 3600 0 0 {name=l214 lab=eq}
C {lab_pin.sym} 20 3630 0 1 {name=l215 lab=eq_stack}
C {lab_pin.sym} 20 3600 0 1 {name=l216 lab=vss}
T {minimum, light eq input load} 80 3580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3600 0 0 {name=M_EQ_NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3570 0 1 {name=l217 lab=eq_stack}
C {lab_pin.sym} 500 3600 0 0 {name=l218 lab=pc}
C {lab_pin.sym} 540 3630 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 540 3600 0 1 {name=l220 lab=vss}
T {minimum, gates eq with pc} 600 3580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3600 0 0 {name=M_EQ_PA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3570 0 1 {name=l221 lab=vdd_eq}
C {lab_pin.sym} 1020 3600 0 0 {name=l222 lab=eq}
C {lab_pin.sym} 1060 3630 0 1 {name=l223 lab=eq_n}
C {lab_pin.sym} 1060 3600 0 1 {name=l224 lab=vdd_eq}
T {minimum, light eq input load} 1120 3580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3600 0 0 {name=M_EQ_PB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3570 0 1 {name=l225 lab=vdd_eq}
C {lab_pin.sym} 1540 3600 0 0 {name=l226 lab=pc}
C {lab_pin.sym} 1580 3630 0 1 {name=l227 lab=eq_n}
C {lab_pin.sym} 1580 3600 0 1 {name=l228 lab=vdd_eq}
T {minimum, gates eq with pc} 1640 3580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3800 0 0 {name=M_EQ_ON_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l229 lab=eq_on}
C {lab_pin.sym} -20 3800 0 0 {name=l230 lab=eq_n}
C {lab_pin.sym} 20 3830 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 20 3800 0 1 {name=l232 lab=vss}
T {minimum predriver} 80 3780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3800 0 0 {name=M_EQ_ON_P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3770 0 1 {name=l233 lab=vdd_eq}
C {lab_pin.sym} 500 3800 0 0 {name=l234 lab=eq_n}
C {lab_pin.sym} 540 3830 0 1 {name=l235 lab=eq_on}
C {lab_pin.sym} 540 3800 0 1 {name=l236 lab=vdd_eq}
T {minimum predriver} 600 3780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3800 0 0 {name=M_EQ_B_N L=0.15 W=0.70 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3770 0 1 {name=l237 lab=eq_b}
C {lab_pin.sym} 1020 3800 0 0 {name=l238 lab=eq_on}
C {lab_pin.sym} 1060 3830 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1060 3800 0 1 {name=l240 lab=vss}
T {fanout 6 on 16 equalizers} 1120 3780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3800 0 0 {name=M_EQ_B_P L=0.15 W=1.40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3770 0 1 {name=l241 lab=vdd_eq}
C {lab_pin.sym} 1540 3800 0 0 {name=l242 lab=eq_on}
C {lab_pin.sym} 1580 3830 0 1 {name=l243 lab=eq_b}
C {lab_pin.sym} 1580 3800 0 1 {name=l244 lab=vdd_eq}
T {fanout 6 on 16 equalizers, two fingers} 1640 3780 0 0 0.25 0.25 {}
T {write select gate, cs and eq_b high} 0 3920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4060 0 0 {name=M_CS_NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4030 0 1 {name=l245 lab=cs_n}
C {lab_pin.sym} -20 4060 0 0 {name=l246 lab=cs}
C {lab_pin.sym} 20 4090 0 1 {name=l247 lab=cs_stack}
C {lab_pin.sym} 20 4060 0 1 {name=l248 lab=vss}
T {minimum, drives both cs predrivers} 80 4040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4060 0 0 {name=M_CS_NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4030 0 1 {name=l249 lab=cs_stack}
C {lab_pin.sym} 500 4060 0 0 {name=l250 lab=eq_b}
C {lab_pin.sym} 540 4090 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 540 4060 0 1 {name=l252 lab=vss}
T {minimum, drives both cs predrivers} 600 4040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 4060 0 0 {name=M_CS_PA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4030 0 1 {name=l253 lab=vdd_cs}
C {lab_pin.sym} 1020 4060 0 0 {name=l254 lab=cs}
C {lab_pin.sym} 1060 4090 0 1 {name=l255 lab=cs_n}
C {lab_pin.sym} 1060 4060 0 1 {name=l256 lab=vdd_cs}
T {minimum, drives both cs predrivers} 1120 4040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 4060 0 0 {name=M_CS_PB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4030 0 1 {name=l257 lab=vdd_cs}
C {lab_pin.sym} 1540 4060 0 0 {name=l258 lab=eq_b}
C {lab_pin.sym} 1580 4090 0 1 {name=l259 lab=cs_n}
C {lab_pin.sym} 1580 4060 0 1 {name=l260 lab=vdd_cs}
T {minimum, drives both cs predrivers} 1640 4040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4260 0 0 {name=M_CS_ON_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4230 0 1 {name=l261 lab=cs_on}
C {lab_pin.sym} -20 4260 0 0 {name=l262 lab=cs_n}
C {lab_pin.sym} 20 4290 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 20 4260 0 1 {name=l264 lab=vss}
T {minimum, cs_b lags cs_o one stage} 80 4240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 4260 0 0 {name=M_CS_ON_P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4230 0 1 {name=l265 lab=vdd_cs}
C {lab_pin.sym} 500 4260 0 0 {name=l266 lab=cs_n}
C {lab_pin.sym} 540 4290 0 1 {name=l267 lab=cs_on}
C {lab_pin.sym} 540 4260 0 1 {name=l268 lab=vdd_cs}
T {minimum, cs_b lags cs_o one stage} 600 4240 0 0 0.25 0.25 {}
T {write select drivers} 0 4380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4520 0 0 {name=M_CS_O_N L=0.15 W=1.00 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4490 0 1 {name=l269 lab=cs_o}
C {lab_pin.sym} -20 4520 0 0 {name=l270 lab=cs_n}
C {lab_pin.sym} 20 4550 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 20 4520 0 1 {name=l272 lab=vss}
T {fanout 6 on 16 PS and enable pairs} 80 4500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 4520 0 0 {name=M_CS_O_P L=0.15 W=2.10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4490 0 1 {name=l273 lab=vdd_cs}
C {lab_pin.sym} 500 4520 0 0 {name=l274 lab=cs_n}
C {lab_pin.sym} 540 4550 0 1 {name=l275 lab=cs_o}
C {lab_pin.sym} 540 4520 0 1 {name=l276 lab=vdd_cs}
T {fanout 6 on 16 PS and enable pairs, two fingers} 600 4500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4520 0 0 {name=M_CS_B_N L=0.15 W=0.50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4490 0 1 {name=l277 lab=cs_b}
C {lab_pin.sym} 1020 4520 0 0 {name=l278 lab=cs_on}
C {lab_pin.sym} 1060 4550 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1060 4520 0 1 {name=l280 lab=vss}
T {fanout 6 on 16 PCS gates} 1120 4500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 4520 0 0 {name=M_CS_B_P L=0.15 W=1.00 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4490 0 1 {name=l281 lab=vdd_cs}
C {lab_pin.sym} 1540 4520 0 0 {name=l282 lab=cs_on}
C {lab_pin.sym} 1580 4550 0 1 {name=l283 lab=cs_b}
C {lab_pin.sym} 1580 4520 0 1 {name=l284 lab=vdd_cs}
T {fanout 6 on 16 PCS gates} 1640 4500 0 0 0.25 0.25 {}
T {sense enable} 0 4640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4780 0 0 {name=M_SAE_N_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4750 0 1 {name=l285 lab=sae_n}
C {lab_pin.sym} -20 4780 0 0 {name=l286 lab=sae}
C {lab_pin.sym} 20 4810 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 20 4780 0 1 {name=l288 lab=vss}
T {predriver} 80 4760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 4780 0 0 {name=M_SAE_N_P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4750 0 1 {name=l289 lab=vdd_sae}
C {lab_pin.sym} 500 4780 0 0 {name=l290 lab=sae}
C {lab_pin.sym} 540 4810 0 1 {name=l291 lab=sae_n}
C {lab_pin.sym} 540 4780 0 1 {name=l292 lab=vdd_sae}
T {predriver} 600 4760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4780 0 0 {name=M_SAE_O_N L=0.15 W=1.30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4750 0 1 {name=l293 lab=sae_o}
C {lab_pin.sym} 1020 4780 0 0 {name=l294 lab=sae_n}
C {lab_pin.sym} 1060 4810 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 1060 4780 0 1 {name=l296 lab=vss}
T {fanout 6 on 16 sense amplifiers, two fingers} 1120 4760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 4780 0 0 {name=M_SAE_O_P L=0.15 W=2.60 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4750 0 1 {name=l297 lab=vdd_sae}
C {lab_pin.sym} 1540 4780 0 0 {name=l298 lab=sae_n}
C {lab_pin.sym} 1580 4810 0 1 {name=l299 lab=sae_o}
C {lab_pin.sym} 1580 4780 0 1 {name=l300 lab=vdd_sae}
T {fanout 6 on 16 sense amplifiers, two fingers} 1640 4760 0 0 0.25 0.25 {}
T {wordline enable, wl_en and eq_b high} 0 4900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5040 0 0 {name=M_WL_NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5010 0 1 {name=l301 lab=wl_en_n}
C {lab_pin.sym} -20 5040 0 0 {name=l302 lab=wl_en}
C {lab_pin.sym} 20 5070 0 1 {name=l303 lab=wl_en_stack}
C {lab_pin.sym} 20 5040 0 1 {name=l304 lab=vss}
T {minimum, light wl_en input load} 80 5020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 5040 0 0 {name=M_WL_NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 5010 0 1 {name=l305 lab=wl_en_stack}
C {lab_pin.sym} 500 5040 0 0 {name=l306 lab=eq_b}
C {lab_pin.sym} 540 5070 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 540 5040 0 1 {name=l308 lab=vss}
T {minimum, gates wl_en with eq_b} 600 5020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 5040 0 0 {name=M_WL_PA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 5010 0 1 {name=l309 lab=vdd_wl}
C {lab_pin.sym} 1020 5040 0 0 {name=l310 lab=wl_en}
C {lab_pin.sym} 1060 5070 0 1 {name=l311 lab=wl_en_n}
C {lab_pin.sym} 1060 5040 0 1 {name=l312 lab=vdd_wl}
T {minimum, light wl_en input load} 1120 5020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 5040 0 0 {name=M_WL_PB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5010 0 1 {name=l313 lab=vdd_wl}
C {lab_pin.sym} 1540 5040 0 0 {name=l314 lab=eq_b}
C {lab_pin.sym} 1580 5070 0 1 {name=l315 lab=wl_en_n}
C {lab_pin.sym} 1580 5040 0 1 {name=l316 lab=vdd_wl}
T {minimum, gates wl_en with eq_b} 1640 5020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5240 0 0 {name=M_WL_EN_O_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5210 0 1 {name=l317 lab=wl_en_o}
C {lab_pin.sym} -20 5240 0 0 {name=l318 lab=wl_en_n}
C {lab_pin.sym} 20 5270 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 20 5240 0 1 {name=l320 lab=vss}
T {minimum, wl_en_o fall on 10 fF} 80 5220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 5240 0 0 {name=M_WL_EN_O_P L=0.15 W=1.40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 5210 0 1 {name=l321 lab=vdd_wl}
C {lab_pin.sym} 500 5240 0 0 {name=l322 lab=wl_en_n}
C {lab_pin.sym} 540 5270 0 1 {name=l323 lab=wl_en_o}
C {lab_pin.sym} 540 5240 0 1 {name=l324 lab=vdd_wl}
T {wl_en_o rise on 10 fF within 300 ps, two fingers} 600 5220 0 0 0.25 0.25 {}
