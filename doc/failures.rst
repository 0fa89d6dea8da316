.. ===========================================================================
.. failures.rst    design failures met on the way, with cause and fix
.. ===========================================================================

Design failures
===============

Each entry gives what was run, what failed, the cause and the fix.  Figures
are from the schematic with the estimated wire loads.  Unless an entry says
otherwise, the runs were plain ngspice runs of the project's decks outside
the sign-off tool, on the kit's sky130.lib.spice section of the corner at
27 C.

1. Sense amplifier does not decide at the slow cold corner
----------------------------------------------------------

Run: column bench at ss, 1.4 V, -40 C.  Both reads of a 1 returned 0, and
dout never moved in any read: the reads of 0 passed only because dout
already held 0.  The reference column, whose high bitline stays at VDD, read
correctly with the same sense amplifier.

Cause: after equalization the high bitline of the assisted column stays at
half VDD (0.65 V at sense enable) while the other falls to ground.  An
nfet_01v8_lvt of 1.5/0.5 um conducts about 1 uA at that gate voltage at ss
and -40 C, and the latch firing kicks the floating bitline down by a further
60 mV.  The StrongARM output had fallen only to 0.73 V when sae fell 5 ns
later, so the SR latch never set.

Fix: control_driver holds pc low and pc_b high while sae is high as well as
while pre is high.  The precharger's cross-coupled pair then latches the
bitline pair to the rails from a differential of about 650 mV, and the sense
amplifier sees a full-swing input within the first nanosecond.  The
reference column takes its pc from a second control driver with sae held
low, so its own read is unchanged.  After the fix the column bench at the
same corner (plain ngspice run on the kit's sky130.lib.spice ss section)
read all four words correctly with access_ns 5.05, and the sign-off run
gave 5.11 ns.

2. Control-line charges inflated by trapezoidal ringing
-------------------------------------------------------

Run: energy bench at tt, 1.8 V, with the transistor control driver.  The
charge into eq_b came out at 48 fC a read, ten times its gate and wire load,
and write_ratio at 1.18.

Cause: with trapezoidal integration the current through each zero-volt
probe of a stiffly driven capacitive line rings from step to step.  Taking
only the positive part of that current rectifies the ringing.

Fix: the column, energy, column_mc, macro and power benches integrate with
Gear (method=gear).  The same line then takes 2.8 fC (5.0 fJ).

3. Singular matrix on the reference column's spare wire nodes
-------------------------------------------------------------

Run: column bench at tt.  The reference column's wire estimate left pc_b,
eq_b and cs_b on stub nodes joined only by capacitors, which made the
operating point singular.

Fix: the reference column grounds the wire estimate's pins for the lines
that it does not have.

4. Sequencer stepping twice a clock edge
----------------------------------------

Run: macro bench at tt, 1.8 V.  Reads came back every 20 ns instead of
every 40 ns, all reading 0000, and pattern_errors was 18.

Cause: the clock reached the sequencer through the same analog-to-digital
bridge as dout, whose band between 0.3 and 0.7 VDD reads as unknown.  A step
from 0 to unknown is a rising edge in SystemVerilog, so every clock edge
clocked the sequencer twice.

Fix: the clock and reset go through a bridge with one threshold at half
VDD; dout keeps its unknown band, so an output that never settles still
reaches the checker as an error.

5. Write energy above the limit in the first cut
------------------------------------------------

Run: energy bench at tt, 1.8 V, after the fix of entry 2.  write_ratio was
0.794 against the limit of 0.70, with 29.0 fJ on the column's six control
lines against 18.1 fJ on the reference's three.

Cause: the first-cut switches on cs, cs_b, pc and eq_b were twice the
minimum width, and the bitline pull-ups carried enable devices on cs_b that
the floating driver supply wvdd makes unnecessary.

Fix: three recorded attempts (doc/attempts) brought every control-line
switch to minimum width and removed the pull-up enables.  The reference
write driver was given minimum enables by the same rule.  The sign-off run
on the sign-off models gives 0.692.

6. Precharger latch firing with the wordline still high
--------------------------------------------------------

Run: column bench, `signoff sim` at ss_1v40_m40C and ff_1v95_85C, after the
latch's sense-enable term was first gated by the wordline enable through
four minimum inverters.  latch_after_wordline_ns (wordline below 10% of VDD
to pc below 90% of VDD) was -0.06 ns at ss and -0.10 ns at ff.

Cause: from the falling wordline enable the decoder has four stages to the
wordline, and its last one, a 0.84 um NMOS, pulls down 16 columns of pass
gates, while the gate path to pc has as many stages with light loads.

Fix: the wordline driver's NMOS went to 1.68 um and the four delay inverters
to L 0.35 um.  The same bench gave +0.19 ns at ff and +0.78 ns at ss, at
0.6 ns more access time at ss (6.58 ns).

7. Charge recycling shorting the supply through the write driver
-----------------------------------------------------------------

Run: energy bench, `signoff sim` at tt_1v80_25C, with cs_o and cs_b joined
for a short window at each edge (doc/attempts, records 5 and 6).  The
assisted column's supply energy rose from 60.5 to 75.0 fJ a write.

Cause: while the two lines share charge both sit near half VDD, so PS, PCS
and the bitline pull-down enables are half on at once and VDD reaches ground
through the write driver.

Fix: none that keeps sharing.  The break-before-make of PS against PCS rules
out charge sharing between cs_o and cs_b, and control_driver went back to
plain drivers.

8. Cells resolving against their starting state under mismatch
---------------------------------------------------------------

Run: column_mc in the sign-off run of the whole configuration, all 30
samples at snfp_1v40_m40C, extracted columns.  In sample 13 cell 13 of the
assisted column held 0 before the first access although its .ic set it to
1, so its inverting write found no crossing and the sample failed every
mismatch row.  23 of the 30 samples showed such cells in one column or the
other, and the reference column's count (ref_flips, printed only) was made
of them.  The same deck run again outside the tool gave other cells.

Cause: the .ic gives the high node 0.3 V while the supply is at 0 V.  At
slow NMOS, fast PMOS and -40 C both pull-ups raise both nodes as the supply
ramps, and the cell had not resolved when the supply reached 1.2 V (0.68 V
against 0.35 V in a cell of the reference column), so the precharge edge at
the end of the ramp decided it.  ngspice also ran each deck on two OpenMP
threads, so the rounding, and with it the outcome, changed from run to run.

Fix: column_mc writes the starting checkerboard into every cell (16 preset
writes) after the ramp and before the measured accesses, and every
configuration sets num_threads to 1.  The flip count still starts at the
first measured access, so a preset write that fails counts there.

9. Sequencer missing 200 MHz at the slow Liberty corner
--------------------------------------------------------

Run: flow bench, `signoff sim` (stock OpenROAD flow on sky130_fd_sc_hd,
ss_n40C_1v40 and ff_n40C_1v95 Liberty, 5% derate).  The first sequencer
had a setup slack of -1.161 ns.  A version with one flop a cycle, every
phase output still decoded from all of them, gave -3.20 ns.

Cause: at 1.4 V and -40 C a flop takes 1.6 to 2.2 ns from clock to Q and
0.7 ns of setup, which leaves about 2.5 ns of the 5 ns cycle for logic.
The binary cycle count and its decode, a seven-input OR for pre and ready,
the enable of the 20 address and data registers from ready and req, and
the 16 read-data enables from a decode each took more.  The flow also put
2.2 ns delay cells on dout for a hold budget of 0.1 ns.

Fix: one flop a cycle, pre and ready held between their edges, the ports
taken on every edge and passed to a and din at the end of cycle 0 by a
flop, a capture flop without reset for the read data, and a hold budget
of 0.5 ns on dout, the drawn column's sense-enable-to-dout delay at the
fast corner.  The setup slack is 0.020 ns and the sequencer testbench
passes.

10. Model outputs unknown at a supply set at time 0
---------------------------------------------------

Run: sequencer bench with the timed model in place of a plain array.  Every
read returned unknown data (307 failed checks).

Cause: the model set its supply flag in a block that waits on a change of
vdd, and the testbench gave vdd its value at time 0, before the block
waited.

Fix: the flag is a continuous assignment.

11. Dummy row ahead of the wordline at the fast corners
-------------------------------------------------------

Run: column bench, `signoff sim` at tt_1v80_25C and ff_1v95_85C, first cuts
of the dummy row in control_driver that took the precharger latch's
sense-enable term from a copy of the decoder's path with a scaled load.
latch_after_wordline_ns was 0.088 ns at tt and at ff against the row's
0.1 ns, while ss had 0.3 ns to spare.

Cause: the scaled copy used minimum-width devices, whose drive rises from
ss to ff by a factor of 6.0 where the decoder's wider wordline driver rises
by 4.2, so the dummy row fell relatively earlier the faster the corner.

Fix: the dummy row's pull-down is 0.84/0.30 um, which carries a third of
the wordline driver's current at every corner to within 4%, into a third
of a wordline's load, and the enable NMOS of its NOR3 is 0.42/0.8 um, which
delays it most at the fast corners.  The same bench gives 0.13 ns at ff,
0.16 ns at tt and 0.32 ns at ss with the re-sized amplifier.

12. Read flag charged in every write
------------------------------------

Run: energy bench, `signoff sim` at tt_1v80_25C on commit 81b11ca, with the
dummy-row trigger and the old amplifier.  write_ratio rose from 0.8270 to
0.8277, against the rule that the trigger must not raise it.

Cause: the read flag that keeps the dummy row low in writes is cleared by
cs and set again by pre, so its node and gates are charged once a write,
about 0.5 fJ a column more than the wl_off inverter it replaced.  Flags
cleared by eq, a static NOR latch and a set path from the eq pin cost more
or failed at slow NMOS and fast PMOS.

Fix: the pull-ups of pre_b, pc and pc_b are drawn as two fingers on one
drain (same widths), which takes more charge off the pc line in every
access than the flag adds.  The same bench gave 0.8268 with the old
amplifier.

13. Access time read through a 1 ns stride
------------------------------------------

Run: column bench at ss_1v40_m40C, `signoff sim` on commits 49b120a and
dbcd6db, which differ only in the reference column's sense-enable driver.
The assisted column's access time moved from 6.58 to 6.87 ns and
latch_after_wordline from 0.32 to 0.26 ns, although nothing of the assisted
column had changed.

Cause: the bench capped its steps at 1 ns so that quiet phases could stride,
and the trapezoidal rule's default truncation tolerance let the integrator
cross the wordline edge, the bitline development and the latch's decision
in steps of several hundred picoseconds.  Any change elsewhere in the deck
moved those steps, and with them the interpolated crossings.  Copies of the
same flattened deck gave 6.87 ns at a 1 ns cap, 6.94 ns at 0.4 ns and 6.97
ns at 0.1 ns; 0.05 ns with reltol 1e-4 gave 6.93 ns for the same read and
6.97 ns for the read after idle.

Fix: the column bench and the model bench's decoder and column runs cap
their steps at 0.2 ns with trtol=1, which gives 6.95 and 6.99 ns on the same
deck, within 0.02 ns of the finest run, for twice the CPU time of a column
run (43 s against 21 s).  The mismatch bench keeps its 1 ns cap for its CPU
budget, and its write time stays a known limit.

14. Model bench timed out in the sign-off run
---------------------------------------------

Run: `.ci/run` on a clean clone of commit b098cf9, eight cores shared with
other layout and simulation jobs.  The model bench at tt_1v80_25C was
stopped by the sign-off tool's 5-minute time-out, so model_agreement and
model_sae_to_dout had no value there and the run failed.

Cause: the 0.2 ns step cap of entry 13 doubled the CPU time of the model
bench's decoder and column runs and of its minimum-supply search, from
about 1.3 to about 2.5 CPU-minutes a corner, which left no room for a
loaded machine under a 5-minute time-out.

Fix: the model bench's time-out is raised to 10 minutes in
signoff/vassist_sram.toml.  Its CPU time counts to the run's budget as
measured (section 8 of the README).

15. Break before make 2.5 ps short on the drawn line drivers
------------------------------------------------------------

Run: control_driver bench at ff_1v95_85C, `signoff sim` of
signoff/control_driver.toml on the first drawn line drivers, extracted,
with the 16 extracted columns on the lines.

Cause: eq_b's fall is gated by pc, but pc_b comes one inverter after pc.
With the drawn drivers' wiring, pc_b reached 20% of VDD 2.5 ps after eq_b
had fallen past 80%, so the equalizer and the foot of the precharger
conducted together for a moment at the fast corner.

Fix: the pc_b pull-down PC_B_N widened from 0.55 to 0.84 um.  The least
gap is then 0.044 ns at ff, 0.088 ns at tt and 0.365 ns at ss.

16. Latch-up rule across the tiled columns
------------------------------------------

Run: Magic's full DRC of the first assembled macro, 16 columns at the
1.84 um pitch.

Cause: each column passed alone, but tiled 16 wide the n-wells of the
write driver's and the sense amplifier's PMOS rows join across every
column, and the NMOS rows between them had their only substrate taps
round the wells' far ends.  Magic's latch-up rule LU.2 failed 37 times in
the middle columns.  Where two sense amplifiers abut, the KLayout deck also
found n+ implant slivers (nsdm.2 width, then nsdm.1 spacing), which Magic
does not check.

Fix: every column carries its own substrate taps.  write_driver_cs has a
p-tap between its two pull-down legs and sense_amp one beside its tail,
each tied to the row's vss bar, without moving any pin or line.  sense_amp
also carries an n+ implant band across its whole pitch (a mask hint, 0.38
um tall), so that abutting amplifiers meet edge to edge, because the
0.27 um diffusion spacing always leaves a 0.02 um implant gap.  Magic drops
mask hints when it reads a GDS back, so the scripts that read the column
set `gds maskhints yes` first.  The 16 columns then tile at the 1.84 um
pitch with no LU.2 or implant error.

17. Line driver pins against the decoder's rail
-----------------------------------------------

Run: Magic's DRC and LVS of the first assembled macro.

Cause: the line drivers brought pc, eq_b and pc_b to their top edge on
met2 at x -3.41, -2.72 and -2.03, where the decoder's met2 vdd rail starts
(x -3.25 to -2.0 from y = 0).  eq_b and pc_b touched it and pc came within
0.13 um.  The drivers' top wells also ended 0.935 um below the decoder's,
under the 1.27 um well spacing.

Fix: the three tracks stop on via2 landings at y -0.6, -1.3 and -2.0,
where the macro's met3 climbs begin, at least 0.375 um from the decoder's
rail, and the top row's wells run up to y = 0, where the decoder's well
begins.
