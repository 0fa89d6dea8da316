# vassist_sram

vassist_sram is a 256-bit single-port 6T SRAM macro, 16 words of 16 bits, for the always-on register file of a SKY130 microcontroller. It runs from one supply of 1.4 V to 1.95 V between -40 C and 85 C, with one access every 40 ns. Each column uses bitline charge sharing: a charge-sharing precharger leaves one bitline at VDD and the other at ground after each access and then equalizes the pair to half VDD, and the write driver floats the column's cell supply (CVDD) onto the bitline that it raises. The aim is a write energy per column of at most 70% of a conventional full-VDD column, with every cell reading and writing under mismatch at 1.4 V.

## 1. Block diagram

```
 clk 200 MHz -> sequencer (rtl/sequencer.sv, 8 cycles an access, d_cosim in the benches)
                  | eq wl_en sae cs pre      a[3:0]           din[15:0]        ^ dout[15:0]
                  v                           v                 v              |
            control_driver --- wl_en_o --> row_decoder       column 0 .. column 15
            pc pc_b eq_b cs_o cs_b sae_o   NAND-NOR 4:16     16 bitcells on bl/blb and cvdd
                  |                        wl[15:0] -------> precharge_cs, write_driver_cs,
                  +----------------------------------------> sense_amp (StrongARM, SR latch)
```

The leaf blocks are xschem schematics in `xschem/`, each size explained beside its device. The column (`spice/column.spice`), the reference column (`spice/column_ref.spice`), the array and the macro are hand-written SPICE over the leaves. Every leaf of the macro is drawn by a short Magic Tcl script in `layout/`: both columns, the row decoder, the line drivers of both columns, and the macro itself, which `layout/macro.tcl` assembles with its LEF. Every bench simulates the drawn leaves from their extracted netlists (capacitance only), and signoff/macro.toml runs the pattern on the flat extracted macro.

The following table lists the leaf blocks. Every block of a column has a supply pin of its own, so that the energy bench can split a column's energy; the array ties them together.

| Block | Ports | Contents |
|---|---|---|
| bitcell | bl blb wl cvdd vdd vss | 6T cell; pass gates 0.42/0.15, pull-downs 0.64/0.15, pull-ups 0.42/0.30 um on cvdd |
| precharge_cs | bl blb pc pc_b eq_b vdd vss | PMOS head and NMOS foot 0.42/0.15 um, cross-coupled pair 0.42/0.15 um, pfet_01v8_lvt equalizer 0.42/0.35 um |
| write_driver_cs | bl blb din cs cs_b cvdd vdd vdd_data vss | PS (vdd to cvdd) and PCS (cvdd to the drivers' supply) 0.42/0.15 um, pull-ups on that supply, enabled pull-downs, data inverter on vdd_data |
| sense_amp | bl blb sae dout vdd vss | StrongARM with nfet_01v8_lvt inputs 0.84/0.5 um in two fingers, tail, latch and two output resets 0.42/0.15 um, no fall-node reset, minimum NAND SR latch and output inverter |
| precharge_ref | bl blb pc vdd | Two PMOS precharge devices and a PMOS equalizer, 0.42/0.15 um |
| write_driver_ref | bl blb din cs cs_b vdd vdd_data vss | Inverter write driver on vdd, enabled by cs and cs_b, data inverter on vdd_data |
| row_decoder | a0..a3 wl_en wl0..wl15 vdd vss | Two 2:4 NAND predecoders, NOR3 per row, two-stage wordline driver (NMOS 1.68 um) |
| control_driver | eq wl_en sae cs pre pc pc_b eq_b cs_o cs_b sae_o wl_en_o vdd_pc vdd_eq vdd_cs vdd_sae vdd_wl vss | Line drivers for 16 columns at a fanout of 6; eq_b gated by pc, cs_o and wl_en_o gated by the eq_b line; the latch term of pc waits for the fall of a dummy row, a copy of the decoder's path at a third of a wordline, switched in reads only |
| control_driver_ref | sae cs pre pc cs_o cs_b sae_o vdd_pc vdd_cs vdd_sae vss | The reference column's line drivers, sized by the same rule |

The precharger is also switched on while sae is high, so its cross-coupled pair latches the bitline pair to the rails during sensing (doc/failures.rst, entry 1), and the StrongARM, sized for that role, decides a near full-swing pair. The latch fires only after a dummy row in control_driver, driven and loaded like a third of a wordline, has risen and fallen again (entries 6 and 11), so it follows the wordline's own fall and an early sense enable can't write the cell. A read flag, cleared by cs and set by pre, keeps the dummy row low in writes.

## 2. Results

Every figure below comes from the sign-off run of section 8 (`.ci/run` on a clean clone of commit 17b97f0). Every bench simulates the drawn leaves from their extracted layouts (capacitance only): both columns, the row decoder and the line drivers of both columns. The block benches (sense_amp, precharge, devices) run schematics, and signoff/macro.toml runs the pattern on the flat extracted macro (section 4). The following table gives each row of the specification with its worst figure over its corners and the margin to its limit.

| Row | Limit | Worst figure | Margin | Worst corner | Bench | Source |
|---|---|---|---|---|---|---|
| function_typical | at most 0 words | 0 | met | tt_1v80_25C | macro | extracted leaves |
| pattern | at most 0 words | 0 at all five corners | met | all | macro | extracted leaves |
| pattern_1v3 (stretch) | at most 0 words | 0 at 0 C and 70 C | met | ss_1v40_m40C at 1.3 V | macro | extracted leaves |
| access_time | at most 8 ns | 6.99 ns | 1.01 ns | ss_1v40_m40C | column | extracted leaves |
| write_energy_ratio | at most 0.70 | 0.855 | -0.155, unmet, recorded out of reach (section 3) | tt_1v80_25C | energy | extracted leaves |
| read_energy (reported) | no limit | 152.2 fJ | | tt_1v80_25C | energy | extracted leaves |
| read_energy_ratio (reported) | no limit | 1.002 | | tt_1v80_25C | energy | extracted leaves |
| power | at most 150 uW | 64.2 uW | 85.8 uW | tt_1v80_25C | power | extracted leaves |
| read_flips | at most 0 cells | 0 in 30 samples | met | fnsp_1v40_85C | column_mc | extracted leaves |
| write_time | at most 3 ns | 0.425 ns (samples 0.294 to 0.425) | 2.57 ns | snfp_1v40_m40C | column_mc | extracted leaves |
| unselected_flips | at most 0 cells | 0 in 60 samples | met | snfp_1v40_m40C, fnsp_1v40_85C | column_mc | extracted leaves |
| sense_margin | at least 100 mV | 661 mV (samples 661 to 745) | 561 mV | snfp_1v40_m40C | column_mc | extracted leaves |
| read_correct | at most 0 reads | 0 in 60 samples | met | snfp_1v40_m40C, fnsp_1v40_85C | column_mc | extracted leaves |
| model_agreement | at most 15% | 1.30% | 13.7% | snfp_1v40_m40C | model | model against extracted leaves |
| sequencer_bench | at most 0 failed checks | 0 (59176 checks, 307 reads compared) | met | one run | sequencer | Icarus, sequencer around the model |
| sequencer_reset | at most 0 unknown outputs | 0 | met | one run | sequencer | Icarus |
| flow_violations | at most 0 | 0 | met | one run | flow | OpenROAD, sky130_fd_sc_hd |
| flow_setup_slack | at least 0 ns | 0.020 ns | 0.020 ns | ss_n40C_1v40 Liberty | flow | OpenROAD, 5% derate |
| flow_hold_slack | at least 0 ns | 0.129 ns | 0.129 ns | ff_n40C_1v95 Liberty | flow | OpenROAD, 5% derate |

The access time is the worse of both polarities after opposite data. The read after 200 ns of idle takes 7.02 ns at ss_1v40_m40C. The following table gives the access time at every corner.

| Corner | Assisted column (ns) | After idle (ns) | Reference column (ns) | latch_after_wordline (ns) |
|---|---|---|---|---|
| tt_1v80_25C | 4.93 | 4.93 | 4.73 | 0.318 |
| ss_1v40_m40C | 6.99 | 7.02 | 4.25 | 0.492 |
| ff_1v95_85C | 4.87 | 4.87 | 4.81 | 0.270 |
| snfp_1v40_m40C | 6.40 | 6.41 | 4.52 | 0.403 |
| fnsp_1v40_85C | 5.00 | 5.02 | 4.61 | 0.568 |

The precharger latch follows the wordline's fall by at least 0.270 ns with the decoder and the line drivers drawn, against 0.141 ns with both from their schematics (sign-off run of commit 2f973a9). The dummy row in the line drivers carries wiring like a wordline's, so it tracks the drawn decoder. With the decoder drawn and the line drivers still from their schematic, the latch fired 0.077 ns before the wordline's fall at ss (a trial outside the sign-off run), which is why the two blocks are signed off together.

The project's own rows, which hold the design's block figures and the review's repairs, are given in the following table. The rows of the drawn blocks' own configurations are in section 4.

| Row | Limit | Worst figure | Margin | Worst corner | Bench | Source |
|---|---|---|---|---|---|---|
| model_sae_to_dout | at most 15% | 4.64% | 10.4% | ff_1v95_85C | model | model against extracted leaves |
| write_energy_column | at most 125 fJ | 116.2 fJ | 8.8 fJ | tt_1v80_25C | energy | extracted leaves |
| sense_decision | at most 1 ns | 0.684 ns | 0.32 ns | ss_1v40_m40C | sense_amp | schematic |
| precharge_restore | at most 4 ns | 2.77 ns | 1.23 ns | ss_1v40_m40C | precharge | schematic |
| latch_after_wordline | at least 0.1 ns | 0.270 ns | 0.170 ns | ff_1v95_85C | column | extracted leaves |
| column_reads | at most 0 reads | 0 at all five corners | met | all | column | extracted leaves |
| early_sense_flips | at most 0 cells | 0 at all five corners | met | all | column | extracted leaves |
| column_mid_rail | at most 0 nodes | 0 at all five corners | met | all | column | extracted leaves |
| macro_mid_rail | at most 0 nodes | 0 at all five corners | met | all | macro | extracted leaves |
| skew rows (eight) | at least 0% | 24.3% (NMOS above typical at ff) | 24.3% | ff_1v95_85C | devices | schematic |

In the same mismatch runs, which draw every device's mismatch including the sense amplifier's and the drawn decoder's and line drivers', the lowest CVDD of any write was 1.096 V at 1.4 V, the reference column read every sample correctly with at least 1355 mV of bitline differential, and none of its cells flipped (printed as ref_flips and ref_sense_mv, judged by no row).

The sense_amp bench also decides the pair on floating 28 fF bitlines set by .ic, so that the amplifier's kickback shows. The following table gives its decision times, from sense enable at half VDD to dout at half VDD (schematic).

| Corner | Full swing, driven (ns) | Read pair 0.46 VDD and 0 V, driven (ns) | Read pair, floating (ns) | 100 mV about half VDD, floating (ns) | Kickback on a floating bitline (mV) |
|---|---|---|---|---|---|
| tt_1v80_25C | 0.279 | 0.449 | 0.449 | 0.380 | 49.9 |
| ss_1v40_m40C | 0.684 | 2.828 | 2.495 | 1.153 | 24.7 |
| ff_1v95_85C | 0.221 | 0.323 | 0.305 | 0.278 | 64.1 |
| snfp_1v40_m40C | 0.543 | 2.698 | 2.311 | 0.925 | 23.4 |
| fnsp_1v40_85C | 0.467 | 0.817 | 0.810 | 0.604 | 39.4 |

The amplifier's input pair is nfet_01v8_lvt at L 0.5 um because a shorter channel is slower at the cold slow corner. The devices bench prints the lvt drain current of a 1 um wide device at a 0.65 V gate and 0.7 V drain, given in the following table for three corners.

| Corner | L 0.15 um (uA) | L 0.25 um (uA) | L 0.5 um (uA) | L 1 um (uA) |
|---|---|---|---|---|
| ss_1v40_m40C | 0.361 | 0.847 | 1.565 | 1.560 |
| snfp_1v40_m40C | 0.234 | 0.547 | 1.293 | 1.395 |
| ff_1v95_85C | 18.38 | 10.57 | 8.77 | 5.54 |

## 3. Write and read energy

Write energy is taken at tt_1v80_25C from 16 flipping writes of the energy bench, averaged over the writes, with both columns charged alike: each column's vdd pin, plus what the line drivers of its own control lines draw from their supplies, the column's sixteenth share of each line. Both columns' line drivers are drawn and extracted. The wordline (28.1 fJ) and din (11.7 fJ) are the same for both columns and are left out of the ratio. The following table gives the breakdown from the sign-off run of section 8.

| Part, fJ a write | Assisted column | Reference column |
|---|---|---|
| Bitline restore (precharger) | 15.9 | 75.8 |
| Write driver and cell supply (PS, PCS, CVDD) | 58.0 | 18.4 |
| Cell flip (cell vdd pins) | 0.1 | 10.9 |
| Data inverter | 5.3 | 7.0 |
| Sense amplifier | 0.1 | 0.3 |
| Core (vdd pins) | 79.3 | 112.3 |
| Line pc (and pc_b) | 12.4 | 10.0 |
| Line eq_b | 6.5 | |
| Line cs (cs_o and cs_b) | 18.0 | 13.6 |
| Line sae | 0.0 | 0.0 |
| Lines | 36.8 | 23.6 |
| Total | 116.2 | 135.9 |

The ratio is 0.855 against the limit of 0.70, a margin of -0.155. The lock records the row as out of reach with records 5 to 7 of doc/attempts, and it stays in signoff/pending, printed as unmet. Its best figure was 0.827, with the line drivers from their schematics (sign-off run of commit 8291e4a), and 0.830 in the sign-off run of commit 2f973a9. The drawn line drivers add 7.3 fJ to the assisted column's lines and 2.6 fJ to the reference's, because the assisted column has two more lines (pc_b and eq_b) and the dummy row on the pc supply. On the vdd pins alone the ratio is 0.706. The charge that each line takes while it rises is printed beside the drivers' supply figure (pc 3.5 fJ, pc_b 3.8 fJ, eq_b 4.0 fJ, cs 8.8 fJ, cs_b 5.0 fJ for the assisted column).

The row is out of reach with 16 cells on a bitline. With an ideal core and every line at its rising charge, the ratio would be 102.3 / 134.6 = 0.76 in the sign-off run of commit 8291e4a. The half bitline restore that charge sharing saves (39 fJ) stands against about 60 fJ that both columns spend alike (cell flip, data inverter, lines) and the column's two extra lines (pc_b and eq_b). doc/attempts holds the seven recorded attempts on this row.

Read energy over 16 reads of a checkerboard is 152.2 fJ a column against 151.9 fJ for the reference column (ratio 1.002). The following table gives the read breakdown from the same run, with the sense amplifier split into its decision while sae is high and the precharge of its internal nodes after sae falls.

| Part, fJ a read | Assisted column | Reference column |
|---|---|---|
| Bitline restore (precharger) | 40.4 | 76.6 |
| Write driver pin | 8.4 | 0.0 |
| Sense amplifier, decision | 32.8 | 33.1 |
| Sense amplifier, precharge | 24.7 | 21.9 |
| Cells and data inverter | 0.0 | -0.2 |
| Core (vdd pins) | 106.3 | 131.4 |
| Line pc (and pc_b), with the dummy row | 29.0 | 10.1 |
| Line eq_b | 6.5 | |
| Line sae, decision and precharge | 10.4 (5.5 and 4.9) | 10.4 (5.4 and 5.0) |
| Lines | 45.8 | 20.5 |
| Total | 152.2 | 151.9 |

The half-VDD pair saves 36.2 fJ of bitline restore in a read, but the assisted column's lines take 25.3 fJ more than the reference's and its write driver pin 8.4 fJ. Most of the line difference is on the pc supply, which takes 29.0 fJ in a read against 12.4 fJ in a write: the dummy row that triggers the precharger latch, its select and enable nodes and the armed flag switch in reads only. With the line drivers from their schematics the same difference was 9.9 fJ (19.1 against 9.2 fJ, sign-off run of commit 2f973a9), so the drawn wiring of that path costs about 7 fJ a column in every read. Three recorded attempts in doc/attempts (read_energy) brought the read from 178.2 fJ in the sign-off run of commit 8291e4a to 139.1 fJ with the line drivers from their schematics.

## 4. Layout and area

The macro is 45.30 um wide and 85.54 um tall (3875.0 um², 15.14 um² a bit). Its origin in the scripts is the lower left corner of column 0's cell array, and the LEF's origin is the macro's lower left corner, 12.90 um left of and 27.02 um below it. The 16 columns stand at a pitch of 1.84 um from x = 0, with their periphery (write driver and sense amplifier) below the array and the precharger above it. The row decoder lies left of the array (x -8.7 to 0, y 0 to 52.37), one NOR3, predriver and wordline driver in each 3.24 um cell row, so that each wordline enters the array on the cell's own wordline layer in line with its row. The line drivers lie below it, beside the column periphery (x -12.09 to 0, y -27.02 to 0), and meet cs_b, cs_o and sae_o where the columns carry them across their pitch. pc, pc_b and eq_b leave the drivers on met2 and climb over the decoder on met3 to the precharger's lines above the array. vdd and vss run on met3 straps across the array's n-tap and vss rows and on two met4 spines right of the array.

Each drawn block is one short Magic script in `layout/`. The columns share one cell array (`layout/cell_array.tcl`, cells mirrored in pairs that share contacts). The bitline pair runs in metal 2 over the 16 cells, CVDD is a rail of its own, the sense amplifier's input pair is one strip of four fingers in the order A B B A between two dummy polys, and the precharger and equalizer are mirrored about the column centre. Every column carries its own substrate taps and its own implant band, so that 16 of them tile at the pitch (doc/failures.rst, entry 16). `make layout` writes build/layout/*.gds and build/layout/macro.lef and runs Magic's DRC on each block.

The following table gives every drawn block with its checks and its own row, as printed by `signoff run` in the sign-off run of section 8. DRC means zero errors in both the kit's KLayout deck and Magic's full rules.

| Block | Configuration | Size (um) | Area (um²) | DRC | LVS | Row of its own | Worst figure |
|---|---|---|---|---|---|---|---|
| column | signoff/column.toml | 2.51 by 85.54 | 214.71 (13.42 a bit) | 0 errors | match | access_time at most 8 ns | 6.90 ns at ss (tt 5.17, ff 5.03), decoder and drivers from their schematics |
| column_ref | signoff/column_ref.toml | 2.51 by 81.54 | 204.67 (12.79 a bit) | 0 errors | match | reference_read at most 0 | 0 |
| control_driver_ref | signoff/column_ref.toml | 7.26 by 17.78 | 128.96 | 0 errors | match | | |
| row_decoder | signoff/row_decoder.toml | 8.70 by 52.37 | 455.62 | 0 errors | match | wordline_rise at most 1.5 ns | 1.229 ns at ss (tt 0.499, ff 0.375); unselected wordlines at most 2.1% of VDD |
| control_driver | signoff/control_driver.toml | 12.09 by 27.02 | 326.5 | 0 errors | match | break_before_make at least 0 ns | 0.046 ns at ff (tt 0.090, ss 0.367) |
| macro | signoff/macro.toml | 45.30 by 85.54 | 3875.0 (15.14 a bit, goal at most 18) | 0 errors | match, flat | pattern at most 0 words | 0 at tt, ss and ff, flat extracted macro |

The column bounding boxes include the n-wells, which reach 0.335 um past the pitch on each side and overlap the neighbouring column's in the array. The macro's LEF passes the sign-off tool's check (CLASS BLOCK, every pin on its own net's metal, all other metal under OBS). Its pins are given in the following table.

| Pin | Layer | Edge |
|---|---|---|
| a0, a1, a2, a3 | met1 | left, beside the decoder's predecoders |
| din0 to din15, dout0 to dout15 | met2 | bottom, each under its column |
| eq, wl_en, sae, cs, pre | met2 | bottom, under the line drivers |
| vdd, vss | met4 | bottom, the two spines right of the array, which run the full height |

doc/plots/layout_png.py draws each column whole in three strips (column.png, column_ref.png) and close views of two mirrored cells and of the periphery, and doc/plots/macro_png.py draws the whole macro (macro.png) and the corner where the decoder, the line drivers and the first columns meet (macro_corner.png), in the kit's colours (`make plots`).

## 5. Planted faults

Each fault is a patch in tests/faults whose first lines say that it is a deliberate test bug. `signoff run` applies it to a copy and checks that the named row fails.

| Fault | Patch | Fails | Run | Figure with the fault |
|---|---|---|---|---|
| equalizer_open | precharge_cs without its equalizer | spec:access_time | column bench, ss_1v40_m40C | no valid output in the access (printed as 1000 ns), against 6.99 ns |
| ps_wide | PS drawn 4.2 um wide in write_driver_cs and its layout; the fault builds the leaves only, since a column out of pitch can't be assembled | spec:write_energy_column | energy bench, tt_1v80_25C | 151.9 fJ against the limit of 125 fJ (116.2 fJ without the fault); the model's write energy at tt rose from 103.0 to 159.7 fJ in one model bench run on a patched copy of commit b098cf9, outside the sign-off run |
| bitline_via | one bitline via left out of write_driver_cs's layout | lvs of signoff/column.toml | LVS | bl and blb unmatched, 81 nets in the layout against 80 in the schematic |
| sae_early | sequencer.sv sets sense enable one cycle early, with the wordline | spec:sequencer_bench | sequencer testbench | 1601 failed checks |
| wordline_open | macro.tcl leaves the last 0.3 um of wordline 5 off the decoder, a 0.155 um gap to the array | lvs of signoff/macro.toml | LVS of the flat macro | 982 nets in the layout against 981 in the schematic |

The PS fault is aimed at the project row write_energy_column rather than at write_energy_ratio, because write_energy_ratio stands open (section 2), and a fault on a row that already fails would show nothing.

## 6. Known limits

The following findings of block runs are not rows of the specification and stand as limits of the design.

| Block | Finding | Run |
|---|---|---|
| sense_amp | On its own with ideal driven inputs (schematic), it resolves 100 mV at half VDD in 1.24 ns at ss, 1.4 V, -40 C, and the read pair (0.46 VDD against ground) in 2.83 ns. In the column the precharger latch drives the pair to the rails first, and the StrongARM then decides a full-swing pair in 0.68 ns (row sense_decision). | sense_amp bench of the sign-off run of section 8, schematic |
| precharge_cs | The precharger latch resolves the read pair in 2.77 ns at ss, 1.4 V, -40 C, but does not resolve 100 mV at half VDD within 20 ns at that corner. It decides the read only because a read leaves the low bitline at ground. | precharge bench of the sign-off run of section 8, schematic |
| control_driver | The read flag that keeps the dummy row low in writes is a dynamic node. pre sets it, and it floats high for the 25 ns that pre is low in each access (cycles 0 to 4), where only a write's cs discharges it. The sequencer never holds pre low for longer, and reset and idle hold pre high. | column and energy benches; longer gaps not simulated |
| column_mc | The mismatch bench keeps steps of up to 1 ns for its CPU budget, so its write time is read through a coarse grid and can move by 15% when the step changes (doc/failures.rst, entry 13). Every figure stays far below the 3 ns limit. | plain step trials of column_mc at snfp_1v40_m40C |
| row_decoder | On the schematic, while VDD ramps through about 1 V, unselected wordlines rise to 67 mV (tt) and 80 mV (ss); once VDD is up they stay below 0.1 mV. | plain ngspice block runs |
| minimum supply | With the drawn decoder and line drivers the model bench's minimum supply at ss and -40 C rose from 1.25 to 1.35 V, 50 mV under the specified 1.4 V. One step below the minimum, at every corner, the bitline pair is right by about half the supply while sae is high but dout never moves: the sense amplifier sets the minimum supply (datasheet, section 7). The pattern still passes at 1.3 V at 0 C and 70 C. | model bench of the sign-off run of section 8 |
| extraction | Every drawn block is extracted with capacitance only, so no figure includes a wire's resistance or a far-end delay along a wordline or a control line. | all benches |
| crossings | The block benches beyond the five corners (doc/crossings.rst) passed on the drawn leaves. The narrowest margin is the precharger latch against the falling wordline at 1.95 V and -40 C, 0.215 ns at slow NMOS with fast PMOS against 0.1 ns. | `make crossings` on commit 1014497 |
| sequencer | The setup slack at the slow Liberty corner is 0.020 ns at 200 MHz. The address and write data reach a and din at the start of cycle 1, not cycle 0, to keep the ports' enable off the slow path. | flow and sequencer benches of the sign-off run of section 8 |
| model | The model's energies come from one write and one read of one word (107.5 and 151.6 fJ at tt), not from the energy bench's average over 16. | model bench of the sign-off run of section 8 |
| control_driver | cs_o waits for eq_b, but eq_b does not wait for cs_o: eq must not rise while cs is high, which the sequencer never does (eq in cycles 1 and 2, cs in cycle 3). | by construction, not simulated |

## 7. Set-up and use

A fresh machine of the project's kind needs two commands:

    make          # the main job: the macro bench at the typical corner, printing macro.pattern_errors
    make test     # the project's own tests, then `signoff run` on every configuration in signoff/

The project needs the sign-off tool `signoff`, together with ngspice (with d_cosim), Icarus Verilog, Verilator, xschem, Magic, Netgen, KLayout, Yosys, OpenROAD with its stock flow under $FLOW_HOME, Tcl and the sky130A kit under $PDK_ROOT. `make plots` also needs Debian's gnuplot-nox, which it installs when missing. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure stands in signoff/pending, which lists each row not yet met and each part not yet built. `.ci/run` installs the Debian packages that it uses, runs `make test` and prints signoff/pending.

The leaf netlists in build/netlist are generated by `make netlist` from the schematics, the sequencer images in build/cosim by `make cosim`, the benches' cell states and sequences in build/stimulus by `make stimulus` (benches/stimulus.tcl, benches/macro_cells.tcl), and the layouts in build/layout by `make layout`, which draws the leaves (`make leaves`) and then assembles build/layout/macro.gds with build/layout/macro.lef. `make crossings` runs the block benches beyond the five corners (doc/crossings.rst), and `make model` runs the timed model's own testbench in Icarus and Verilator. The measurements that the benches share are command scripts in benches/measure, each tested by a deck of known answer in tests/cases (`make unit`). The model bench's own steps (reading figures from a log, the agreement of Icarus and Verilator, the sense path's decision-time fit, the minimum-supply search and the header it moves to each supply) run on given data as `tclsh benches/model.tcl STEP ...`, and `make unit` tests each with cases of known answer, swapped order and garbled input.

## 8. Runs

The following table gives the CPU time of the sign-off run that made every figure in this document: `.ci/run` on a clean clone of commit 17b97f0 with an empty HOME, on eight cores, one ngspice thread a run. The run took 28.8 minutes of wall time and 149.1 CPU-minutes in all (user and system time of `.ci/run` and its children, from `/usr/bin/time`). The split by bench was sampled every 2 s from the process table, grouping each process by its run folder. A fault's run is counted with the bench that it reruns. Processes outside a run folder or shorter than 2 s (the flow's steps, the Verilator builds, the sequencer benches) make up the rest of the sum.

| Configuration | Bench or check | Runs | CPU-minutes of one run | CPU-minutes in all |
|---|---|---|---|---|
| column | DRC, LVS, extraction, bitline_via fault (LVS) | 1 each | under 0.1 | under 0.1 |
| column | column, extracted column | 3 | 0.48 | 1.5 |
| column_ref | DRC, LVS, extraction of the column and its line drivers | 1 each | under 0.1 | 0.1 |
| column_ref | column, extracted column | 3 | 0.40 | 1.2 |
| row_decoder | DRC, LVS, extraction | 1 each | under 0.1 | 0.1 |
| row_decoder | row_decoder, 16 extracted columns as load | 3 | 0.56 | 1.7 |
| control_driver | DRC, LVS, extraction | 1 each | under 0.1 | under 0.1 |
| control_driver | control_driver, 16 extracted columns as load | 3 | 0.78 | 2.3 |
| macro | DRC, LVS, LEF, extraction, wordline_open fault (LVS) | 1 each | under 0.1 | 0.2 |
| macro | pattern on the flat extracted macro | 3 | 5.5 | 16.4 |
| vassist_sram | macro | 7 | 4.2 | 29.6 |
| vassist_sram | power | 1 | 2.0 | 2.0 |
| vassist_sram | column, and the equalizer_open fault | 6 | 0.87 | 5.2 |
| vassist_sram | energy, and the ps_wide fault | 2 | 4.8 | 9.6 |
| vassist_sram | column_mc | 60 | 1.02 | 61.1 |
| vassist_sram | model | 5 | 2.4 | 12.2 |
| vassist_sram | sense_amp, precharge, devices | 15 | under 0.1 | 0.2 |
| all | netlists, stimulus, layout, unit tests, flow, sequencer and sae_early fault | | | 5.9 |
| | Sum | | | 149.1 |

Half of the sum is about 75 minutes, under the 100 minutes that two cores have inside CI's 120, and no run takes more than 30 minutes. The drawn decoder and line drivers made every bench that simulates them slower, and the mismatch samples run on KLU, which took a third off each sample with the same figures (a nominal run at snfp_1v40_m40C, 84 against 58 CPU-seconds). The model bench's CPU time grew with the 0.2 ns steps of its decoder and column runs (doc/failures.rst, entries 13 and 14), and its time-out is 10 minutes.

## 9. Documents

- doc/datasheet.rst: the datasheet, with its plots in doc/plots (`make plots`).
- doc/design_review.rst: the findings of the plan review and of the review of the first circuit, their fixes and the runs that cover them.
- doc/failures.rst: design failures met so far, with cause and fix.
- doc/attempts: the recorded attempts on write_energy_ratio and on the read energy.
- doc/crossings.rst: the block benches where the supply and temperature ranges cross beyond the five corners.
