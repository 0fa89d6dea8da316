.. ===========================================================================
.. design_review.rst    findings of the plan review and their cover
.. ===========================================================================

Design review of the plan
=========================

The plan was reviewed against the specification and the locked limits before
any circuit was drawn.  Each finding below is a case that was worked through
and failed; the table gives the fix taken into the design and the run that
shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's section fs is slow NMOS with fast PMOS and section sf the
       reverse, so read stability judged at "fs" would be judged at the easy
       skew.
     - High
     - Corners are named by skew: snfp_1v40_m40C on section fs and
       fnsp_1v40_85C on section sf.  The mismatch rows use them.
     - devices bench, project rows skew_* at every corner
   * - R2
     - The rows on the extracted column would pass on the schematic with
       estimated wires.
     - High
     - Until the column is drawn, access_time and the column_mc rows run on
       the schematic with the wire estimate, and a pending row says so.
     - signoff/pending (column layout); open until the column is drawn
   * - R3
     - On the vdd pin alone the ratio is about 0.61 to 0.66, but the column
       drives six control lines where the reference drives three.
     - High
     - write_ratio counts the charge delivered into each control line while
       it rises.  The vdd-pin ratio and each line's share are printed beside
       it.
     - energy bench
   * - R4
     - An extracted assisted column against an estimated reference compares
       unlike bitlines.
     - Medium
     - The reference column keeps the same wire estimate as the assisted
       column until both are drawn and extracted.
     - signoff/pending (reference column layout); open until it is drawn
   * - R5
     - At ss, -40 C and 1.4 V a pfet_01v8 equalizer stalls with the pair 0.3
       to 0.5 V apart, and an L = 0.15 um lvt sense input may not resolve at a
       0.7 V common mode.
     - High
     - Equalizer pfet_01v8_lvt 0.42/0.35 um with two cycles of equalization;
       sense inputs nfet_01v8_lvt 1.5/0.5 um.  The lvt inputs alone still
       stalled at a 0.65 V bitline, so the precharger also latches the pair
       while sae is high (doc/failures.rst, entry 1).
     - column bench, bitline levels at wordline rise and at sense enable
   * - R6
     - The precharger fighting the equalizer, an unresolved precharger after
       idle, and eq_b against cs switching on one edge.
     - High
     - Dead cycle 0; reset and idle hold pre high; control_driver gates
       cs_o and wl_en_o with the buffered eq_b line and eq_b with pc.
     - column bench, read after 200 ns of idle and overlap_ps
   * - R7
     - A constant or a model fitted on the compared run meets 15% without
       modelling anything.
     - High
     - The model bench computes each delay and energy from its own block
       runs at the corner and runs the compared column separately, so the
       compared run supplies no parameter.
     - model bench, rows model_agreement and model_sae_to_dout at every
       corner
   * - R8
     - The macro at every corner, 60 mismatch samples and faults rerun at
       every corner can exceed the CI time.
     - Medium
     - column_mc starts from .ic; faults aim at single-run rows; each bench's
       minutes come from a measured run.
     - README, table of runs

Review of the first circuit
===========================

The first circuit, as built and run, was reviewed against the specification
and the plan.  The table gives each finding, its fix and the run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The write energy row was met only because the reference paid for its
       own cs_b inverter on its supply while the assisted column's lines were
       counted by the charge delivered into them.
     - High
     - Each column takes every line from its own line driver on its own
       supply, loaded with 16 columns, and a column is charged one sixteenth
       of its driver's supply.  Every block of a column has a supply pin of
       its own, so the energy bench prints a breakdown.  The row stands in
       the open items while it is missed.
     - energy bench; doc/attempts, records 4 to 6
   * - R10
     - The sign-off run took 313 CPU-minutes, more than two cores finish in
       CI's time.
     - High
     - The macro and power benches use the trapezoidal rule with a 1 ns
       maximum step, a looser truncation tolerance, the KLU solver, device
       bypass and a sequencer clocked by a digital source, and save only
       checked nodes.  The energy bench keeps Gear at a step where halving
       it moves the absolute energies by at most 0.3%.
     - README, table of runs
   * - R11
     - No block run contains the block that decides a read at the slow cold
       corner.
     - High
     - The precharger latch decides the read and keeps its sense-enable
       term.  Its restore has a block bench, and the sense amplifier's has
       another, each with a project row at every corner.
     - precharge and sense_amp benches, rows precharge_restore and
       sense_decision
   * - R12
     - The precharger latch fired while the wordline was still high, so an
       early sense enable would write the cell.
     - High
     - The latch's sense-enable term waits for the wordline enable to fall
       and for a long-channel delay chain, and the wordline driver's pull-down
       was doubled.
     - column bench, rows latch_after_wordline and early_sense_flips (a read
       with sense enable raised with the wordline)
   * - R13
     - The benches' measurements had no tests.
     - Medium
     - Each measurement is a command script in benches/measure, used by the
       benches and driven by test decks of known answer in tests/cases.  The
       model bench's own steps (figures from a log, Icarus against Verilator,
       the sense decision-time fit, the minimum-supply search and its supply
       header) run on given data and are tested the same way.
     - tests/run.tcl
   * - R14
     - The planted fault "PS stuck on" moves no row.
     - Medium
     - The circuit fault is PS drawn ten times wide instead.  Because
       write_energy_ratio stands open, the fault is aimed at the project row
       write_energy_column (the assisted column's write energy, at most
       125 fJ at the typical corner), which it moves from 113.6 fJ to
       170.3 fJ.
     - fault ps_wide in signoff run, row write_energy_column
   * - R15
     - Cells that are never written sat between the rails through the
       benches.
     - Medium
     - Every column bench starts both columns' cells from a checkerboard set
       by .ic, and the macro and power benches start every cell of the
       array from a rail, so every word holds data.  Under mismatch at
       slow NMOS, fast PMOS and -40 C the .ic alone did not decide every
       cell (doc/failures.rst, entry 8), so column_mc also writes the
       checkerboard before its measured accesses.  Each bench prints how
       many storage nodes lie between 20% and 80% of VDD at its first
       access.
     - mid_rail_nodes in the column, energy, column_mc, precharge, macro and
       power benches; rows column_mid_rail and macro_mid_rail

Review of the built specification
=================================

The sign-off run of commit 8291e4a, the netlists and the supply currents of
one energy run at tt on the extracted columns were reviewed against the
specification, the lock and the plan's later work.  The table gives each
finding, its fix and the run that covers it.  R21 to R23 concern the
underdrive mode and the march self-test, which are not built yet, and
stand open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The write-energy row is out of reach with 16 cells on a bitline: 0.827
       on the extracted columns, and 0.76 even with an ideal core and every
       line at its rising charge.
     - High
     - The lock records the row as out of reach with records 5 to 7 of
       doc/attempts.  It stays in signoff/pending, printed as unmet with its
       best figure, and the README and the datasheet give the bound and its
       cause.
     - energy bench, row write_energy_ratio (sign-off run of commit
       b098cf9)
   * - R17
     - The sense amplifier took 90.4 fJ on the sense pin and 20.6 fJ on the
       sae line of a 178.2 fJ read, sized for offset at half VDD while the
       pair it decides is at least 649 mV apart and already being driven to
       the rails.
     - Medium
     - lvt inputs 0.84/0.5 um in two fingers, tail, latch, output resets,
       SR latch and output inverter at 0.42/0.15 um, and no reset on the
       fall nodes, which precharge through the latch nfets.  The block is
       redrawn 18.07 um tall with short internal nodes, and the sae driver
       is sized at a fanout of 6 for the smaller load.  Three recorded
       attempts in doc/attempts (read_energy).
     - energy bench, read breakdown with the amplifier split by phase;
       column_mc rows with the amplifier's own mismatch (sign-off run of
       commit b098cf9)
   * - R18
     - A short-channel StrongARM would not decide the read pair at ss and
       -40 C, and the sense_amp bench's 2 kOhm source hid the kickback on a
       floating bitline.
     - Medium
     - The precharger latch stays the deciding block.  The devices bench
       prints the lvt drain current at a 0.65 V gate for L 0.15, 0.25, 0.5
       and 1 um at every corner, and the sense_amp bench decides pairs on
       floating 28 fF bitlines set by .ic and prints the kickback.
     - devices and sense_amp benches (sign-off run of commit b098cf9)
   * - R19
     - The latch's sense-enable term counted four long-channel inverters
       after wl_en_o, not the wordline itself (0.16 ns at ff against
       0.1 ns), and a drawn decoder would fall later.
     - High
     - control_driver fires the latch after the fall of a dummy row: a copy
       of the decoder's path at a third of the wordline driver's current
       into a third of a wordline's load, switched in reads only by a read
       flag that cs clears and pre sets.  An armed flag, set as the dummy row
       rises and cleared by pre, makes a sense enable that rises with the
       wordline wait for its fall.  The four long-channel inverters are
       gone.
     - column bench, rows latch_after_wordline and early_sense_flips at
       every corner, with the decoder and the line drivers extracted
       (sign-off run of commit 1014497)
   * - R20
     - A break-before-make row at half VDD passes by construction.
     - Medium
     - The line drivers are drawn, and their bench switches eq, cs and pre
       on one edge with the 16 extracted columns on the lines, judging each
       line off past 80% and on past 20% of its swing.  The pc_b pull-down
       was widened for the fast corner (doc/failures.rst, entry 15).
     - signoff/control_driver.toml, row break_before_make at tt, ss and ff
       (sign-off run of commit 1014497)
   * - R21
     - A wordline step a threshold below VDD stops under the pass gate's
       threshold.
     - Medium
     - Open: the underdrive mode is not built.
     - not built yet
   * - R22
     - A march on the request port would break the sequencer's setup slack.
     - Medium
     - Open: the march self-test is not built.
     - not built yet
   * - R23
     - The march's planted fault would pass a broken March C-.
     - Medium
     - Open: the march self-test is not built.
     - not built yet
   * - R24
     - The layout plots were 1600 by 62 pixels.
     - Low
     - doc/plots/layout_png.py draws each column whole in three strips, and
       close views of two mirrored cells and of the periphery, in the kit's
       colours with a layer legend.
     - the committed PNGs in doc/plots, made by `make plots`
