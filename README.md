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

All figures below come from the schematic with the estimated wire loads; no block is drawn yet, and the model is not built. Each figure names its run. Runs named `signoff sim` were made with `signoff sim signoff/vassist_sram.toml BENCH --corner NAME`; runs named "ngspice" were plain ngspice runs of the same deck outside the sign-off tool, with the kit's `sky130.lib.spice` section named, at 27 C instead of 25 C.

The following table gives each row of the specification with its limit and latest figure.

| Row | Limit | Figure | Corner | Run | Source |
|---|---|---|---|---|---|
| function_typical, pattern | 0 wrong words | 0 errors in 18 reads by 1472 ns; the run was stopped by its time-out before 1500 ns, so no figure was printed | tt_1v80_25C | signoff sim macro | schematic |
| pattern | 0 wrong words | 0 | ss_1v40_m40C | ngspice macro, section ss, 1.4 V, -40 C | schematic |
| access_time | at most 8 ns | 5.11 ns | ss_1v40_m40C | signoff sim column | schematic, wire estimate (not extracted) |
| write_energy_ratio | at most 0.70 | 0.692 | tt_1v80_25C | signoff sim energy | schematic |
| read_energy | reported | 124 fJ | tt_1v80_25C | signoff sim energy | schematic |
| read_energy_ratio | reported | 0.88 | tt_1v80_25C | signoff sim energy | schematic |
| power | at most 150 uW | 48.9 uW over 480 ns, 0 read errors | tt_1v80_25C | ngspice power, section tt | schematic |
| read_flips, unselected_flips | 0 cells | 0 (nominal sample only) | fnsp_1v40_85C | ngspice column_mc, section sf, 1.4 V, 85 C | schematic |
| write_time | at most 3 ns | 0.1 ns (nominal sample only) | snfp_1v40_m40C | ngspice column_mc, section fs, 1.4 V, -40 C | schematic |
| sense_margin | at least 100 mV | 649 mV at snfp, 815 mV at fnsp (nominal samples) | both skews | ngspice column_mc | schematic |
| model_agreement | within 15% | not built | every corner | none | none |

The mismatch rows are judged by the sign-off run on 30 fixed-seed samples at each skew corner; the table above holds only the nominal samples run outside it. The lowest CVDD in the nominal samples was 1.15 V at fnsp and 1.17 V at snfp, against 0.6 V needed for retention.

Write energy per column counts the charge that one write draws from the column's vdd pin and the charge delivered into each of the column's control lines while it rises, both times VDD, averaged over 16 writes that each flip their cell. In the signoff sim energy run at tt_1v80_25C the assisted column drew 76.3 fJ a write (16.7 fJ of it on its control lines: cs 5.5, eq_b 3.2, pc_b 3.0, pc 2.6, cs_b 2.4, sae 0.1) against 110.4 fJ for the reference column (17.1 fJ on its lines), and the ratio on the vdd pin alone is 0.639. The margin is 1.2%. The three attempts that brought the first cut from 0.794 to this figure are recorded in doc/attempts.

## 3. Set-up and use

A fresh machine of the project's kind needs two commands:

    make          # the main job: the macro bench at the typical corner, printing macro.pattern_errors
    make test     # the project's own tests, then `signoff run` on every configuration in signoff/

The project needs the sign-off tool `signoff`, together with ngspice (with d_cosim), Icarus Verilog, xschem, Tcl and the sky130A kit under $PDK_ROOT. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure stands in signoff/pending, which lists each row not yet met and each part not yet built. `.ci/run` installs the Debian packages that it uses, runs `make test` and prints signoff/pending.

The leaf netlists in build/netlist are generated by `make netlist` from the schematics, the sequencer images in build/cosim by `make cosim`, and the column benches' sources in build/stimulus by `make stimulus` (benches/stimulus.tcl).

## 4. Runs

The following table gives each bench, its runs in `signoff run` and the time of one run measured on this machine.

| Bench | Runs | Measured minutes a run | Run that measured it |
|---|---|---|---|
| macro | 5 corners and 2 stretch points | 24 at tt and 25 at ss with the kit's sky130.lib.spice; about 37 at tt with the sign-off models, extrapolated from a 150 ns run | ngspice |
| power | 1 | 12 | ngspice, section tt |
| column | 5 | 1.2 | ngspice, section ss |
| energy | 1 | 2.8 | ngspice, section tt |
| column_mc | 60 (30 samples at each skew corner) | 2.5 to 2.9 at a 50 ps step, before the step was raised to 100 ps | ngspice, sections fs and sf |
| devices | 5 | under 1 | signoff sim |

The whole sign-off run therefore takes roughly an hour on 8 cores, more than the 30 minutes aimed at, because one macro run is about 2,500 transistors over 1.5 us and one column_mc sample 1.3 us of two columns.

## 5. Documents

- doc/design_review.rst: the findings of the plan review, their fixes and the runs that cover them.
- doc/failures.rst: design failures met so far, with cause and fix.
- doc/attempts: the recorded attempts on rows not yet met.
