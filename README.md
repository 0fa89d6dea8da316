# vassist_sram

vassist_sram is a 256-bit single-port 6T SRAM macro, 16 words of 16 bits, for the always-on register file of a SKY130 microcontroller. It runs from one supply of 1.4 V to 1.95 V between -40 C and 85 C, with one access every 40 ns. Each column uses bitline charge sharing: a charge-sharing precharger leaves one bitline at VDD and the other at ground after each access and then equalizes the pair to half VDD, and the write driver floats the column's cell supply (CVDD) onto the bitline that it raises. The aim is a write energy per column of at most 70% of a conventional full-VDD column, with every cell reading and writing under mismatch at 1.4 V.

## 1. Block diagram

```
 clk 200 MHz -> sequencer (rtl/sequencer.sv, 8 cycles an access, d_cosim in the benches)
                  | eq wl_en sae cs pre      a[3:0]           din[15:0]        ^ dout[15:0]
                  v                           v                 v              |
            control_driver --- wl_en_o --> row_decoder       column 0 .. column 15 (drawn)
            pc pc_b eq_b cs_o cs_b sae_o   NAND-NOR 4:16     16 bitcells on bl/blb and cvdd
                  |                        wl[15:0] -------> precharge_cs, write_driver_cs,
                  +----------------------------------------> sense_amp (StrongARM, SR latch)
```

The leaf blocks are xschem schematics in `xschem/`, each size explained beside its device. The column (`spice/column.spice`), the reference column (`spice/column_ref.spice`), the array and the macro are hand-written SPICE over the leaves. Both columns are drawn by Magic Tcl scripts in `layout/`, and every bench simulates their extracted netlists. The row decoder and the line drivers stay schematic.

The following table lists the leaf blocks. Every block of a column has a supply pin of its own, so that the energy bench can split a column's energy; the array ties them together.

| Block | Ports | Contents |
|---|---|---|
| bitcell | bl blb wl cvdd vdd vss | 6T cell; pass gates 0.42/0.15, pull-downs 0.64/0.15, pull-ups 0.42/0.30 um on cvdd |
| precharge_cs | bl blb pc pc_b eq_b vdd vss | PMOS head and NMOS foot 0.42/0.15 um, cross-coupled pair 0.42/0.15 um, pfet_01v8_lvt equalizer 0.42/0.35 um |
| write_driver_cs | bl blb din cs cs_b cvdd vdd vdd_data vss | PS (vdd to cvdd) and PCS (cvdd to the drivers' supply) 0.42/0.15 um, pull-ups on that supply, enabled pull-downs, data inverter on vdd_data |
| sense_amp | bl blb sae dout vdd vss | StrongARM with nfet_01v8_lvt inputs 1.5/0.5 um, NAND SR latch, output inverter |
| precharge_ref | bl blb pc vdd | Two PMOS precharge devices and a PMOS equalizer, 0.42/0.15 um |
| write_driver_ref | bl blb din cs cs_b vdd vdd_data vss | Inverter write driver on vdd, enabled by cs and cs_b, data inverter on vdd_data |
| row_decoder | a0..a3 wl_en wl0..wl15 vdd vss | Two 2:4 NAND predecoders, NOR3 per row, two-stage wordline driver (NMOS 1.68 um) |
| control_driver | eq wl_en sae cs pre pc pc_b eq_b cs_o cs_b sae_o wl_en_o vdd_pc vdd_eq vdd_cs vdd_sae vdd_wl vss | Line drivers for 16 columns at a fanout of 6; eq_b gated by pc, cs_o and wl_en_o gated by the eq_b line; the latch term of pc waits for wl_en_o to fall and for four long-channel inverters |
| control_driver_ref | sae cs pre pc cs_o cs_b sae_o vdd_pc vdd_cs vdd_sae vss | The reference column's line drivers, sized by the same rule |

The precharger is also switched on while sae is high, so its cross-coupled pair latches the bitline pair to the rails during sensing (doc/failures.rst, entry 1). That latch fires only after the wordline is off (entry 6), so an early sense enable can't write the cell.

## 2. Results

Every figure below comes from the sign-off run of section 8 (`.ci/run` on a clean clone of commit b829128). The column benches (column, energy, column_mc) and the macro and power benches simulate both columns from their extracted layouts (capacitance only) with the row decoder and the line drivers from their schematics, which the sign-off tool reports as "on the schematic" because not every leaf is drawn. The block benches (sense_amp, precharge, devices) run schematics. The following table gives each row of the specification with its worst figure over its corners and the margin to its limit.

| Row | Limit | Worst figure | Margin | Worst corner | Bench | Source |
|---|---|---|---|---|---|---|
| function_typical | at most 0 words | 0 | met | tt_1v80_25C | macro | extracted columns |
| pattern | at most 0 words | 0 at all five corners | met | all | macro | extracted columns |
| pattern_1v3 (stretch) | at most 0 words | 0 at 0 C and 70 C | met | ss_1v40_m40C at 1.3 V | macro | extracted columns |
| access_time | at most 8 ns | 7.48 ns | 0.52 ns | ss_1v40_m40C | column | extracted columns |
| write_energy_ratio | at most 0.70 | 0.827 | -0.127, unmet (section 3) | tt_1v80_25C | energy | extracted columns |
| read_energy (reported) | no limit | 178.2 fJ | | tt_1v80_25C | energy | extracted columns |
| read_energy_ratio (reported) | no limit | 0.916 | | tt_1v80_25C | energy | extracted columns |
| power | at most 150 uW | 63.1 uW | 86.9 uW | tt_1v80_25C | power | extracted columns |
| read_flips | at most 0 cells | 0 in 30 samples | met | fnsp_1v40_85C | column_mc | extracted columns |
| write_time | at most 3 ns | 0.527 ns (samples 0.332 to 0.527) | 2.47 ns | snfp_1v40_m40C, sample 23 | column_mc | extracted columns |
| unselected_flips | at most 0 cells | 0 in 60 samples | met | snfp_1v40_m40C, fnsp_1v40_85C | column_mc | extracted columns |
| sense_margin | at least 100 mV | 649 mV (samples 649 to 751) | 549 mV | snfp_1v40_m40C, sample 6 | column_mc | extracted columns |
| read_correct | at most 0 reads | 0 in 60 samples | met | snfp_1v40_m40C, fnsp_1v40_85C | column_mc | extracted columns |
| model_agreement | at most 15% | 2.19% | 12.8% | ss_1v40_m40C | model | model against extracted column |
| sequencer_bench | at most 0 failed checks | 0 (59176 checks, 307 reads compared) | met | one run | sequencer | Icarus, sequencer around the model |
| sequencer_reset | at most 0 unknown outputs | 0 | met | one run | sequencer | Icarus |
| flow_violations | at most 0 | 0 | met | one run | flow | OpenROAD, sky130_fd_sc_hd |
| flow_setup_slack | at least 0 ns | 0.020 ns | 0.020 ns | ss_n40C_1v40 Liberty | flow | OpenROAD, 5% derate |
| flow_hold_slack | at least 0 ns | 0.129 ns | 0.129 ns | ff_n40C_1v95 Liberty | flow | OpenROAD, 5% derate |

The project's own rows, which hold the design's block figures and the review's repairs, are given in the following table.

| Row | Limit | Worst figure | Margin | Worst corner | Bench | Source |
|---|---|---|---|---|---|---|
| column access_time (signoff/column.toml) | at most 8 ns | 7.48 ns (tt 5.06 ns, ff 4.95 ns) | 0.52 ns | ss_1v40_m40C | column | extracted column |
| reference_read (signoff/column_ref.toml) | at most 0 reads | 0 | met | tt, ss, ff | column | extracted column |
| model_sae_to_dout | at most 15% | 3.83% | 11.2% | ss_1v40_m40C | model | model against extracted column |
| write_energy_column | at most 125 fJ | 113.6 fJ | 11.4 fJ | tt_1v80_25C | energy | extracted columns |
| sense_decision | at most 1 ns | 0.559 ns | 0.44 ns | ss_1v40_m40C | sense_amp | schematic |
| precharge_restore | at most 4 ns | 2.82 ns | 1.18 ns | ss_1v40_m40C | precharge | schematic |
| latch_after_wordline | at least 0.1 ns | 0.160 ns | 0.060 ns | ff_1v95_85C | column | extracted columns |
| column_reads | at most 0 reads | 0 at all five corners | met | all | column | extracted columns |
| early_sense_flips | at most 0 cells | 0 at all five corners | met | all | column | extracted columns |
| column_mid_rail | at most 0 nodes | 0 at all five corners | met | all | column | extracted columns |
| macro_mid_rail | at most 0 nodes | 0 at all five corners | met | all | macro | extracted columns |
| skew rows (eight) | at least 0% | 24.3% (NMOS above typical at ff) | 24.3% | ff_1v95_85C | devices | schematic |

In the same mismatch runs the lowest CVDD of any write was 1.086 V at 1.4 V, the reference column read every sample correctly with at least 1332 mV of bitline differential, and none of its cells flipped (printed as ref_flips and ref_sense_mv, judged by no row).

## 3. Write and read energy

Write energy is taken at tt_1v80_25C from 16 flipping writes of the energy bench, averaged over the writes, with both columns charged alike: each column's vdd pin, plus what the line drivers of its own control lines draw from their supplies, the column's sixteenth share of each line. The wordline (17.1 fJ) and din (12.5 fJ) are the same for both columns and are left out of the ratio. The following table gives the breakdown from the sign-off run of section 8 (extracted columns, schematic line drivers).

| Part, fJ a write | Assisted column | Reference column |
|---|---|---|
| Bitline restore (precharger) | 17.4 | 78.0 |
| Write driver and cell supply (PS, PCS, CVDD) | 61.4 | 20.6 |
| Cell flip (cell vdd pins) | -0.1 | 10.7 |
| Data inverter | 5.2 | 6.9 |
| Sense amplifier | 0.1 | 0.1 |
| Core (vdd pins) | 84.0 | 116.3 |
| Line pc (and pc_b) | 9.2 | 9.0 |
| Line eq_b | 4.6 | |
| Line cs (cs_o and cs_b) | 15.7 | 12.1 |
| Line sae | 0.0 | 0.0 |
| Lines | 29.6 | 21.0 |
| Total | 113.6 | 137.3 |

The ratio is 0.827 against the limit of 0.70, a margin of -0.127, so write_energy_ratio stands open in signoff/pending. On the vdd pins alone the ratio is 0.722. In the assisted column the cell-supply term stays in the write driver's pin, because CVDD is shared onto the rising bitline there, while the reference column's cells draw their flip from their own pins. The charge that each line takes while it rises is printed beside the drivers' supply figure (pc 3.4 fJ, pc_b 3.7 fJ, eq_b 4.0 fJ, cs 8.9 fJ, cs_b 5.0 fJ for the assisted column). doc/attempts holds the seven recorded attempts on this row: against the reference, the charge-sharing write saves 60.6 fJ of bitline restore and 10.8 fJ of cell flip, but spends 40.8 fJ more in its write driver and 8.6 fJ more on its control lines, and records 4 to 7 show the remaining gap out of reach for a 16-cell bitline.

Read energy over 16 reads is 178.2 fJ against 194.4 fJ for the reference column (ratio 0.916). The half-VDD pair saves 37.4 fJ of precharge, of which the write driver's pin (9.0 fJ), the extra lines (7.9 fJ) and the sense amplifier (4.5 fJ) take back about 21 fJ.

## 4. Layout and area

Both columns are drawn at a pitch of 1.84 um by one short Magic script each (`layout/column.tcl`, `layout/column_ref.tcl`) over the same cell array (`layout/cell_array.tcl`, cells mirrored in pairs that share contacts). The bitline pair runs in metal 2 over the 16 cells, CVDD is a rail of its own, the sense amplifier's input pair is one strip of four fingers in the order A B B A between two dummy polys, and the precharger and equalizer are mirrored about the column centre. Every control line crosses the column in one pitch. `make layout` writes build/layout/*.gds and runs Magic's DRC on each block. doc/plots/column.png and doc/plots/column_ref.png are drawn from those GDS files by doc/plots/layout_png.py (`make plots`).

The following table gives the drawn areas, as printed by `signoff run` on signoff/column.toml and signoff/column_ref.toml in the sign-off run of section 8.

| Column | Bounding box | Area | Area per bit | DRC (KLayout deck, Magic full rules) | LVS |
|---|---|---|---|---|---|
| column | 1.84 um pitch, 88.96 um tall with its periphery | 223.29 um² | 13.96 um² | 0 errors | match |
| column_ref | 1.84 um pitch | 213.25 um² | 13.33 um² | 0 errors | match |

## 5. Planted faults

Each fault is a patch in tests/faults whose first lines say that it is a deliberate test bug. `signoff run` applies it to a copy and checks that the named row fails.

| Fault | Patch | Fails | Run | Figure with the fault |
|---|---|---|---|---|
| equalizer_open | precharge_cs without its equalizer | spec:access_time | column bench, ss_1v40_m40C | no valid output in the access (printed as 1000 ns), against 7.48 ns |
| ps_wide | PS drawn 4.2 um wide in write_driver_cs and its layout | spec:write_energy_column | energy bench, tt_1v80_25C | 170.3 fJ against the limit of 125 fJ (113.6 fJ without the fault); the model's write energy at tt rose from 107.2 to 163.6 fJ in one model bench run on a patched copy, outside the sign-off run |
| bitline_via | one bitline via left out of write_driver_cs's layout | lvs of signoff/column.toml | LVS | bl and blb unmatched, 81 nets in the layout against 80 in the schematic |
| sae_early | sequencer.sv sets sense enable one cycle early, with the wordline | spec:sequencer_bench | sequencer testbench | 1601 failed checks |

The PS fault is aimed at the project row write_energy_column rather than at write_energy_ratio, because write_energy_ratio stands open (section 2), and a fault on a row that already fails would show nothing.

## 6. Known limits

The following findings of block runs are not rows of the specification and stand as limits of the design.

| Block | Finding | Run |
|---|---|---|
| sense_amp | On its own with ideal inputs (schematic), it resolves 100 mV at half VDD in 1.07 ns at ss, 1.4 V, -40 C, and the read pair (0.46 VDD against ground) in 3.05 ns. In the column the precharger latch drives the pair to the rails first, and the StrongARM then decides a full-swing pair in 0.56 ns (row sense_decision). | `signoff sim` of benches/sense_amp.sp at ss_1v40_m40C, schematic |
| precharge_cs | The precharger latch resolves the read pair in 2.27 ns at ss, 1.4 V, -40 C, but does not resolve 100 mV at half VDD within 20 ns at that corner. It decides the read only because a read leaves the low bitline at ground. | `signoff sim` of benches/precharge.sp at ss_1v40_m40C, schematic |
| column_mc | The write time is read off a 100 ps grid, and moved by up to 15% when the maximum step was halved. Every figure stays far below the 3 ns limit. | plain step trials of column_mc at snfp_1v40_m40C |
| row_decoder | On the schematic, while VDD ramps through about 1 V, unselected wordlines rise to 67 mV (tt) and 80 mV (ss); once VDD is up they stay below 0.1 mV. | plain ngspice block runs |
| sequencer | The setup slack at the slow Liberty corner is 0.020 ns at 200 MHz. The address and write data reach a and din at the start of cycle 1, not cycle 0, to keep the ports' enable off the slow path. | flow and sequencer benches of the sign-off run of section 8 |
| model | The model's energies come from one write and one read of one word (107.2 and 145.6 fJ at tt), not from the energy bench's average over 16. | model bench of the sign-off run of section 8 |
| control_driver | cs_o waits for eq_b, but eq_b does not wait for cs_o: eq must not rise while cs is high, which the sequencer never does (eq in cycles 1 and 2, cs in cycle 3). | by construction, not simulated |

## 7. Set-up and use

A fresh machine of the project's kind needs two commands:

    make          # the main job: the macro bench at the typical corner, printing macro.pattern_errors
    make test     # the project's own tests, then `signoff run` on every configuration in signoff/

The project needs the sign-off tool `signoff`, together with ngspice (with d_cosim), Icarus Verilog, Verilator, xschem, Magic, Netgen, KLayout, Yosys, OpenROAD with its stock flow under $FLOW_HOME, Tcl and the sky130A kit under $PDK_ROOT. `make plots` also needs Debian's gnuplot-nox, which it installs when missing. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure stands in signoff/pending, which lists each row not yet met and each part not yet built. `.ci/run` installs the Debian packages that it uses, runs `make test` and prints signoff/pending.

The leaf netlists in build/netlist are generated by `make netlist` from the schematics, the sequencer images in build/cosim by `make cosim`, the benches' cell states and sequences in build/stimulus by `make stimulus` (benches/stimulus.tcl, benches/macro_cells.tcl), and the layouts in build/layout by `make layout`. `make crossings` runs the block benches beyond the five corners (doc/crossings.rst), and `make model` runs the timed model's own testbench in Icarus and Verilator. The measurements that the benches share are command scripts in benches/measure, each tested by a deck of known answer in tests/cases (`make unit`). The model bench's own steps (reading figures from a log, the agreement of Icarus and Verilator, the sense path's decision-time fit, the minimum-supply search and the header it moves to each supply) run on given data as `tclsh benches/model.tcl STEP ...`, and `make unit` tests each with cases of known answer, swapped order and garbled input.

## 8. Runs

The following table gives the CPU time of the sign-off run that made every figure in this document: `.ci/run` on a clean clone of commit b829128 with an empty HOME, pinned to six cores, one ngspice thread a run. CPU time was sampled every 3 s from the process table, so processes shorter than 3 s (most of the flow's steps, the Verilator builds and the sequencer benches) are missed, and the flow is given from its own timed run. The run took 27.6 minutes of wall time on the six cores, so its CPU time was at most 166 minutes.

| Configuration | Bench or check | Runs | CPU-minutes of one run | CPU-minutes in all |
|---|---|---|---|---|
| column | DRC, LVS, extraction, bitline_via fault (LVS) | 1 each | under 0.1 | 0.1 |
| column | column, extracted column | 3 | 0.2 to 0.25 | 0.7 |
| column_ref | DRC, LVS, extraction | 1 each | under 0.1 | 0.1 |
| column_ref | column, extracted column | 3 | 0.2 to 0.3 | 0.8 |
| vassist_sram | macro | 7 | 4.0 to 4.7 | 30.3 |
| vassist_sram | power | 1 | 2.6 | 2.6 |
| vassist_sram | column | 5 | 0.2 to 0.3 | 1.4 |
| vassist_sram | energy | 1 | 4.6 | 4.6 |
| vassist_sram | column_mc | 60 | 0.92 to 1.8, mean 1.26 | 76.0 |
| vassist_sram | model | 5 | 1.0 to 1.5 sampled | 6.4 |
| vassist_sram | sequencer | 1 | under 0.1 | under 0.1 |
| vassist_sram | flow | 1 | 1.8 (timed alone by `time`) | 1.8 |
| vassist_sram | sense_amp, precharge, devices | 15 | under 0.1 | 0.3 |
| vassist_sram | faults equalizer_open, ps_wide, sae_early | 3 | 0.4, 4.7, under 0.1 | 5.1 |
| all | netlists, stimulus, layout, unit tests | | | under 0.5 |
| | Sum | | | about 131 |

Half of the sum is about 66 minutes, under the 100 minutes that two cores have inside CI's 120, and no run takes more than 30 minutes. The macro runs meet the aim of 10 minutes a run. A column_mc sample took 1.26 CPU-minutes on average in this run, above the aimed one minute, with six runs sharing the machine; in the two-core sign-off run of commit 59477f2 the same samples took 0.91 minutes on average (54.4 minutes in all, the slowest 74 s). The samples grew by the 16 writes that set the starting checkerboard (doc/failures.rst, entry 8).

## 9. Documents

- doc/datasheet.rst: the datasheet, with its plots in doc/plots (`make plots`).
- doc/design_review.rst: the findings of the plan review and of the review of the first circuit, their fixes and the runs that cover them.
- doc/failures.rst: design failures met so far, with cause and fix.
- doc/attempts: the recorded attempts on write_energy_ratio.
- doc/crossings.rst: the block benches where the supply and temperature ranges cross beyond the five corners.
