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

The leaf blocks are xschem schematics in `xschem/`, each size explained beside its device. The column (`spice/column.spice`), the reference column (`spice/column_ref.spice`), the array and the macro are hand-written SPICE over the leaves, and `spice/wires.spice` holds the estimated wire loads of one column.

The following table lists the leaf blocks.

| Block | Ports | Contents |
|---|---|---|
| bitcell | bl blb wl cvdd vdd vss | 6T cell; pass gates 0.42/0.15, pull-downs 0.64/0.15, pull-ups 0.42/0.30 um on cvdd |
| precharge_cs | bl blb pc pc_b eq_b vdd vss | PMOS head, NMOS foot, cross-coupled pair, pfet_01v8_lvt equalizer 0.42/0.35 um |
| write_driver_cs | bl blb din cs cs_b cvdd vdd vss | PS (vdd to cvdd), PCS (cvdd to wvdd), pull-ups on wvdd, enabled pull-downs |
| sense_amp | bl blb sae dout vdd vss | StrongARM with nfet_01v8_lvt inputs 1.5/0.5 um, NAND SR latch, output inverter |
| precharge_ref | bl blb pc vdd | Two PMOS precharge devices and a PMOS equalizer on pc |
| write_driver_ref | bl blb din cs vdd vss | Inverter write driver on vdd, enabled while cs is high |
| row_decoder | a0..a3 wl_en wl0..wl15 vdd vss | Two 2:4 NAND predecoders, NOR3 per row, two-stage wordline driver |
| control_driver | eq wl_en sae cs pre pc pc_b eq_b cs_o cs_b sae_o wl_en_o vdd vss | Line drivers with eq_b gated by pc, cs_o and wl_en_o gated by the eq_b line |

The precharger is also switched on while sae is high, so its cross-coupled pair latches the bitline pair to the rails during sensing (doc/failures.rst, entry 1).

## 2. Results

All figures below come from the schematic with the estimated wire loads; no block is drawn yet, and the model is not built. They come from one `signoff run` of commit e308488, made by `.ci/run` on a clean clone on 2026-12-23, which ended SIGNOFF OPEN with every built row met. The circuits and benches that run judged are unchanged since, except that the column bench now also prints the bitline levels as figures.

The following table gives each row of the specification with its limit and figure.

| Row | Limit | Figure | Corner | Run | Source |
|---|---|---|---|---|---|
| function_typical | 0 wrong words | 0 | tt_1v80_25C | signoff run, macro | schematic |
| pattern | 0 wrong words | 0 at each of the 5 corners | every corner | signoff run, macro | schematic |
| pattern_1v3 (stretch) | 0 wrong words | 0 at 0 C and at 70 C | ss_1v40_m40C at 1.3 V | signoff run, macro | schematic |
| access_time | at most 8 ns | 5.11 ns | ss_1v40_m40C | signoff run, column | schematic, wire estimate (not extracted) |
| write_energy_ratio | at most 0.70 | 0.692 | tt_1v80_25C | signoff run, energy | schematic |
| read_energy | reported | 124 fJ | tt_1v80_25C | signoff run, energy | schematic |
| read_energy_ratio | reported | 0.878 | tt_1v80_25C | signoff run, energy | schematic |
| power | at most 150 uW | 49.0 uW | tt_1v80_25C | signoff run, power | schematic |
| read_flips | 0 cells | 0 in 30 samples | fnsp_1v40_85C | signoff run, column_mc | schematic, wire estimate (not extracted) |
| write_time | at most 3 ns | 0.3 to 0.4 ns in 30 samples | snfp_1v40_m40C | signoff run, column_mc | schematic, wire estimate (not extracted) |
| unselected_flips | 0 cells | 0 in 60 samples | both skews | signoff run, column_mc | schematic, wire estimate (not extracted) |
| sense_margin | at least 100 mV | 641 mV worst of 60 samples | both skews | signoff run, column_mc | schematic, wire estimate (not extracted) |
| read_correct | 0 reads | 0 in 60 samples | both skews | signoff run, column_mc | schematic, wire estimate (not extracted) |
| model_agreement | within 15% | not built | every corner | none | none |
| sequencer_bench, sequencer_reset | 0 | not built | tt_1v80_25C | none | none |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | not built | tt_1v80_25C | none | none |

The project rows on the corner skews hold at every corner: the devices bench measured NMOS 24.9% slow and PMOS 46.9% fast at snfp_1v40_m40C, and NMOS 24.9% fast and PMOS 29.4% slow at fnsp_1v40_85C, each against the typical devices at the same supply and temperature.

The write time is counted in steps of the 100 ps output grid of column_mc. The lowest CVDD of a write, printed by column_mc but judged by no row, was 1.14 V to 1.16 V over the 60 samples at 1.4 V, against 0.6 V needed for retention of the unselected cells.

Write energy per column counts the charge that one write draws from the column's vdd pin and the charge delivered into each of the column's control lines while it rises, both times VDD, averaged over 16 writes that each flip their cell. In that run the assisted column drew 76.3 fJ a write (16.7 fJ of it on its control lines: cs 5.5, eq_b 3.2, pc_b 3.0, pc 2.6, cs_b 2.4, sae 0.1) against 110.4 fJ for the reference column (17.1 fJ on its lines), and the ratio on the vdd pin alone is 0.639. The margin is 1.2%. The first cut gave 0.794 in a plain ngspice run on the kit's sky130.lib.spice tt section; the three attempts that brought it to this figure are recorded in doc/attempts.

## 3. Known limits

The following findings of the block runs are not rows of the specification and stand as limits of the first cut.

| Block | Finding | Run |
|---|---|---|
| sense_amp | On its own (schematic), with ideal inputs, it does not resolve 100 mV at a common mode of 0.4 V or 0.5 V at ss, 1.4 V, -40 C (1.2 ns at 0.7 V). In the column the precharger latches the bitlines to the rails while sae is high, so the sense amplifier sees full swing. | plain ngspice block runs |
| row_decoder | On the schematic, while VDD ramps through about 1 V, unselected wordlines rise to 67 mV (tt) and 80 mV (ss); once VDD is up they stay below 0.1 mV. The pass gates stay far below threshold. | plain ngspice block runs |
| control_driver | cs_o waits for eq_b, but eq_b does not wait for cs_o: eq must not rise while cs is high, which the sequencer never does (eq in cycles 1 and 2, cs in cycle 3). | by construction, not simulated |

## 4. Set-up and use

A fresh machine of the project's kind needs two commands:

    make          # the main job: the macro bench at the typical corner, printing macro.pattern_errors
    make test     # the project's own tests, then `signoff run` on every configuration in signoff/

The project needs the sign-off tool `signoff`, together with ngspice (with d_cosim), Icarus Verilog, xschem, Tcl and the sky130A kit under $PDK_ROOT. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure stands in signoff/pending, which lists each row not yet met and each part not yet built. `.ci/run` installs the Debian packages that it uses, runs `make test` and prints signoff/pending.

The leaf netlists in build/netlist are generated by `make netlist` from the schematics, the sequencer images in build/cosim by `make cosim`, and the column benches' sources in build/stimulus by `make stimulus` (benches/stimulus.tcl).

## 5. Runs

The following table gives each bench, its runs in `signoff run` and the minutes of one run, taken from the run folders of the sign-off run above (8 runs at a time on 8 cores).

| Bench | Runs | Minutes a run |
|---|---|---|
| macro | 5 corners and 2 stretch points | 28 on average, 31 at most |
| power | 1 | 10.7 |
| column | 1 | 1.0 |
| energy | 1 | 3.0 |
| column_mc | 60 (30 samples at each skew corner) | 1.7 on average, 2.2 at most |
| devices | 5 | under 0.1 |

The whole sign-off run took 40 minutes, and `.ci/run` 45, against the 30 minutes aimed at. The macro runs set that time: each is about 2,500 transistors over 1.5 us.

## 6. Documents

- doc/design_review.rst: the findings of the plan review, their fixes and the runs that cover them.
- doc/failures.rst: design failures met so far, with cause and fix.
- doc/attempts: the recorded attempts on rows not yet met.
