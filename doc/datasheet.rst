.. ===========================================================================
.. datasheet.rst    vassist_sram datasheet
.. ===========================================================================

vassist_sram: 16 x 16 6T SRAM with bitline charge sharing
=========================================================

1. Description
--------------

vassist_sram is a 256-bit single-port SRAM macro, 16 words of 16 bits, for
the always-on register file of a SKY130 microcontroller.  It runs from one
supply of 1.4 V to 1.95 V between -40 C and 85 C, with one access every
40 ns.  Every column holds one bit of the word, so there is no column
multiplexer and every write drives all 16 columns.

Each column uses bitline charge sharing, after "Bitline Charge Sharing
Suppressed Bitline and Cell Supply Collapse Assists for Energy-Efficient 6T
SRAM" (sections III and IV).  A charge-sharing precharger leaves one bitline
at VDD and the other at ground after each access, and an equalizer then
shares their charge, so that the pair starts every access at half VDD
without drawing charge from the supply.  In a write, the column's cell
supply CVDD is disconnected from VDD and shared onto the bitline that the
write driver raises.  A reference column with a full-VDD precharger and an
inverter write driver, with the same cells and timing, is simulated beside
it in every column bench.

.. code-block:: text

    clk 200 MHz -> sequencer (rtl/sequencer.sv, 8 cycles an access)
                     | eq wl_en sae cs pre      a[3:0]        din[15:0]     ^ dout[15:0]
                     v                           v              v            |
               control_driver --- wl_en_o --> row_decoder    column 0 .. column 15
               pc pc_b eq_b cs_o cs_b sae_o   NAND-NOR 4:16   16 bitcells, precharge_cs,
                     +------------------------------------->  write_driver_cs, sense_amp

The column and the reference column are drawn and extracted.  The row
decoder and the line drivers are simulated from their xschem schematics.

2. Pins
-------

The macro's pins are listed in the following table.  Every input is a CMOS
level on VDD.

.. csv-table::
   :header: Pin, Direction, Function

   "a[3:0]", input, "word address, held from cycle 0 to the end of the access"
   "din[15:0]", input, "write data, held through the wordline cycle of a write"
   "dout[15:0]", output, "read data, held by each column's latch until the next read"
   eq, input, "equalize the bitline pairs (cycles 1 and 2)"
   wl_en, input, "wordline enable (cycle 3)"
   cs, input, "write enable, cell-supply switch (cycle 3 of a write)"
   sae, input, "sense enable (cycle 4 of a read)"
   pre, input, "precharge (cycles 5 to 7, and in reset and idle)"
   vdd, supply, "1.4 V to 1.95 V"
   vss, supply, ground

3. Access cycle and timing
--------------------------

The sequencer runs from a 200 MHz clock, eight 5 ns cycles an access, and
changes its outputs on the rising edge only, as the following table gives.
The address and write data are taken from its ports at the edge that
starts cycle 0 and reach a and din at the edge that starts cycle 1, which
leaves the decoder cycles 1 and 2 before the wordline.  Read data is
captured from dout at the edge that ends cycle 5.

.. csv-table::
   :header: Cycle, 0, 1, 2, 3, 4, 5, 6, 7

   eq, 0, 1, 1, 0, 0, 0, 0, 0
   wl_en, 0, 0, 0, 1, 0, 0, 0, 0
   cs (write only), 0, 0, 0, 1, 0, 0, 0, 0
   sae (read only), 0, 0, 0, 0, 1, 0, 0, 0
   pre, 0, 0, 0, 0, 0, 1, 1, 1

Access time runs from the wordline rising through half VDD to dout crossing
half VDD towards its new value, the worse of both polarities.  The following
table gives it for the drawn column at each corner, from the column bench of
the sign-off run of commit 2f973a9 (extracted columns, decoder and line
drivers from their schematics), with the read after 200 ns of idle and the
time by which the precharger latch follows the wordline's fall.

.. csv-table::
   :header: Corner, Assisted column (ns), After idle (ns), Reference column (ns), Latch after wordline (ns)

   "tt, 1.8 V, 25 C", 5.17, 5.18, 4.97, 0.174
   "ss, 1.4 V, -40 C", 6.94, 6.97, 4.98, 0.339
   "ff, 1.95 V, 85 C", 5.02, 5.03, 4.96, 0.141
   "slow NMOS, fast PMOS, 1.4 V, -40 C", 6.24, 6.28, 5.00, 0.239
   "fast NMOS, slow PMOS, 1.4 V, 85 C", 5.40, 5.42, 4.99, 0.313

The assisted column is slower than the reference because its sense
amplifier waits for the precharger latch, which fires only once a dummy
row in the line drivers, driven and loaded like a third of a wordline, has
risen and fallen again, so that a sense enable can never write the cell.
The margin against 8 ns at the slow corner is 1.06 ns.  Figure
doc/plots/waves.png shows two writes and three reads of the column bench at
ss, 1.4 V and -40 C (wordlines, bitlines, CVDD, sense enable and dout).

.. image:: plots/waves.png

4. Electrical characteristics
-----------------------------

The following table gives every row of the specification with its limit,
its worst figure over its corners and the margin.  All figures are from the
sign-off run of commit 2f973a9 (`.ci/run` on a clean clone).  "Extracted"
means both columns from their layouts, capacitance only, with the decoder
and line drivers from their schematics.

.. csv-table::
   :header: Row, Limit, Worst figure, Margin, Worst corner, Bench, Source

   "pattern, typical alone", 0 words, 0, met, tt_1v80_25C, macro, extracted
   "pattern, every corner", 0 words, 0, met, all five, macro, extracted
   "pattern at 1.3 V, 0 C and 70 C (stretch)", 0 words, 0, met, ss_1v40_m40C, macro, extracted
   access time, at most 8 ns, 6.94 ns, 1.06 ns, ss_1v40_m40C, column, extracted
   write energy ratio, at most 0.70, 0.830, "-0.130, unmet, recorded out of reach", tt_1v80_25C, energy, extracted
   read energy (reported), none, 139.2 fJ, , tt_1v80_25C, energy, extracted
   read energy ratio (reported), none, 0.926, , tt_1v80_25C, energy, extracted
   macro power, at most 150 uW, 54.2 uW, 95.8 uW, tt_1v80_25C, power, extracted
   read flips (30 samples), 0 cells, 0, met, fnsp_1v40_85C, column_mc, extracted
   write time (30 samples), at most 3 ns, 0.498 ns, 2.50 ns, snfp_1v40_m40C, column_mc, extracted
   unselected flips (60 samples), 0 cells, 0, met, both skews, column_mc, extracted
   sense margin (60 samples), at least 100 mV, 661 mV, 561 mV, snfp_1v40_m40C, column_mc, extracted
   wrong reads (60 samples), 0 reads, 0, met, both skews, column_mc, extracted
   model access time against transistors, at most 15%, 1.67%, 13.3%, ss_1v40_m40C, model, model against extracted column
   "model sense enable to dout (project row)", at most 15%, 3.34%, 11.7%, ss_1v40_m40C, model, model against extracted column

Macro power is the supply power with alternating reads and writes every
40 ns at tt, 1.8 V and 25 C, sequencer excluded, with every word holding
data.

5. Write and read energy
------------------------

Write energy is VDD times the charge that one write draws from the column's
vdd pin, plus what the line drivers of the column's control lines draw from
the supply (the column's sixteenth share of each line), averaged over 16
flipping writes at tt, 1.8 V and 25 C.  Both columns are charged alike.
The wordline and din energies are the same for both columns and are left
out.  The following table gives the breakdown from the energy bench of the
sign-off run of commit 2f973a9 (extracted).

.. csv-table::
   :header: "Part, fJ a write", Assisted column, Reference column

   bitline restore, 16.5, 75.9
   write driver and CVDD, 60.4, 19.8
   cell flip, -0.1, 10.8
   data inverter, 5.3, 6.9
   sense amplifier, 0.1, 0.3
   "control lines (pc, pc_b, eq_b, cs_o, cs_b, sae)", 29.5, 21.1
   total, 111.8, 134.7

.. image:: plots/energy.png

The ratio is 0.830 against the limit of 0.70, so the row is unmet, and it
is recorded as out of reach.  The charge-sharing write saves 59.4 fJ of
bitline restore and 10.8 fJ of cell flip, but its write driver takes
40.6 fJ more, because CVDD is recharged through PS after being shared onto
the rising bitline, and its extra control lines take 8.5 fJ more.  On the
vdd pins alone the ratio is 0.724.  The best figure was 0.827, in the
sign-off run of commit 8291e4a; the smaller sense amplifier of this run
unloads both columns' bitlines, and the reference column, which restores a
full bitline, gains about twice as much.

With an ideal core and every line at its rising charge the ratio would
still be 102.3 / 134.6 = 0.76 (sign-off run of commit 8291e4a): the half
bitline restore that charge sharing saves, 39 fJ, stands against about
60 fJ that both columns spend alike (cell flip, data inverter and lines)
and the column's two extra lines (pc_b and eq_b).  Seven recorded attempts
(doc/attempts) did not close the gap for a 16-cell bitline.

Read energy over 16 reads of a checkerboard is 139.2 fJ a column against
150.3 fJ for the reference column (ratio 0.926).  The following table
gives the read breakdown of the same run, with the sense amplifier split
into its decision while sae is high and the precharge of its internal
nodes after sae falls.

.. csv-table::
   :header: "Part, fJ a read", Assisted column, Reference column

   bitline restore, 40.3, 77.1
   write driver pin, 8.2, 0.0
   "sense amplifier, decision", 32.3, 32.5
   "sense amplifier, precharge", 24.8, 22.0
   "line pc (and pc_b), with the dummy row", 19.1, 9.0
   line eq_b, 4.7,
   "line sae (decision 5.2, precharge 4.6)", 9.8, 9.8
   total, 139.2, 150.3

The amplifier's inputs are nfet_01v8_lvt at 0.84/0.5 um in two fingers,
with its tail, latch, output resets, SR latch and output inverter at
0.42/0.15 um and no reset on the fall nodes, because the precharger latch
already drives the read pair to the rails.  A shorter input channel would
not decide the pair at the cold slow corner: at a 0.65 V gate, 0.7 V drain,
ss and -40 C a 1 um wide lvt device carries 0.36 uA at L 0.15 um, 0.85 uA
at L 0.25 um and 1.57 uA at L 0.5 um (devices bench).

6. Mismatch
-----------

The column_mc bench draws 30 fixed-seed mismatch samples at each skewed
corner (1.4 V), every device's mismatch drawn including the sense
amplifier's, writes every cell to its inverse and reads it back, after 16
writes that set the starting checkerboard.  The following table gives the
range over the samples of the sign-off run of commit 2f973a9 (extracted).

.. csv-table::
   :header: Figure, slow NMOS fast PMOS -40 C, fast NMOS slow PMOS 85 C

   write time (ns), 0.326 to 0.498, 0.210 to 0.274 (judged at the other skew)
   sense margin (mV), 661 to 670, 678 to 744
   read flips, judged at the other skew, 0
   unselected flips, 0, 0
   wrong reads, 0, 0
   lowest CVDD in a write (V), 1.081, 1.082

The reference column read every sample correctly, with at least 1359 mV
of bitline differential, and none of its cells flipped.

7. Minimum supply
-----------------

The model bench searches, at each corner's process and temperature, the
lowest supply in 50 mV steps down from 1.4 V at which the drawn column
writes and reads both polarities (short transistor runs of the extracted
column).  The following table gives the result of the sign-off run of
commit 2f973a9.  The figure feeds the model, whose output goes unknown
below it.

.. csv-table::
   :header: Corner, Minimum supply (V)

   "tt, 25 C", 1.10
   "ss, -40 C", 1.25
   "ff, 85 C", 0.90
   "slow NMOS, fast PMOS, -40 C", 1.15
   "fast NMOS, slow PMOS, 85 C", 1.05

The slow corner's 1.25 V lies below the stretch row's 1.3 V, whose
pattern passes at 0 C and 70 C on the whole macro.

.. image:: plots/model.png

8. Crossings
------------

The block benches were run once outside CI where the supply and
temperature ranges cross beyond the five corners (doc/crossings.rst, on
commit b098cf9).  Every case passed.  The narrowest margin was the
precharger latch against the falling wordline at ff, 1.95 V and -40 C
(0.12 ns against 0.1 ns).  The design holds no resistor or capacitor of
the kit.

9. Layout and area
------------------

Both columns are drawn at a pitch of 1.84 um by one short Magic script
each, over a shared cell array of bitcells mirrored in pairs.  The
following table gives the areas printed by the sign-off run of commit
2f973a9.  The bounding box of each is 2.51 um wide, because the n-wells
reach past the pitch and overlap the neighbour's in the array.

.. csv-table::
   :header: Column, Bounding box (um), Area (um2), Area per bit (um2), DRC, LVS

   column, 2.51 by 85.54, 214.71, 13.42, 0 errors (KLayout deck and Magic), match
   column_ref, 2.51 by 81.54, 204.67, 12.79, 0 errors (KLayout deck and Magic), match

Figure doc/plots/column.png shows the assisted column whole, in three
strips, and doc/plots/column_cells.png and doc/plots/column_periphery.png
show two mirrored cells and the periphery up close (the reference column's
views are column_ref*.png).

.. image:: plots/column.png

10. Model
---------

model/vassist_sram.sv is a timed real-number SystemVerilog model of the
macro with the macro's pins and a real supply input.  It runs in Icarus
and in Verilator.  The wordline rises and falls after the decoder's delays,
the low bitline falls as dV = I_cell t / C_BL from the equalized pair, and
the sense path decides after SENSE_NS + SENSE_TAU_NS ln(SENSE_DV_V / dV),
moved linearly by the common mode.  Below the minimum supply, on a pair
smaller than the smallest one resolved in the block runs, or on a phase
order the circuit can't take (sense enable with the wordline, eq with cs,
the wordline with pre), dout goes unknown.

The model bench (benches/model.tcl) takes every parameter from block runs
at the corner (decoder and line driver, bitline development, sense path,
one write and one read for the energies, the minimum-supply search), runs
the model in both simulators, and compares it with a separate read run of
the drawn column's transistors, which supplies no parameter.  The
following table gives the parameters and the comparison from the sign-off
run of commit 2f973a9.

.. csv-table::
   :header: Parameter, tt 1.8 V 25 C, ss 1.4 V -40 C, ff 1.95 V 85 C, snfp 1.4 V -40 C, fnsp 1.4 V 85 C

   wordline rise (ns), 0.682, 1.633, 0.533, 1.251, 1.040
   wordline fall (ns), 0.421, 0.969, 0.329, 0.716, 0.646
   cell read current (uA), 80.9, 37.8, 100.1, 36.6, 52.3
   bitline capacitance (fF), 27.0, 27.4, 26.6, 27.4, 26.7
   sense enable to dout at the read pair (ns), 0.869, 3.665, 0.558, 2.557, 1.462
   sense time constant (ns), 0.667, 1.681, 0.270, 0.695, 1.370
   write completion (ns), 0.138, 0.286, 0.118, 0.296, 0.176
   write energy a column (fJ), 103.0, 58.3, 138.6, 60.5, 59.0
   read energy a column (fJ), 138.7, 78.2, 185.0, 80.9, 82.5
   minimum supply (V), 1.10, 1.25, 0.90, 1.15, 1.05
   "access time, model (ns)", 5.187, 7.032, 5.025, 6.306, 5.422
   "access time, transistors (ns)", 5.175, 6.917, 5.022, 6.255, 5.401
   access time error (%), 0.236, 1.668, 0.062, 0.815, 0.391
   "sense enable to dout, transistors (ns)", 0.847, 3.547, 0.546, 2.494, 1.435
   sense enable to dout error (%), 2.585, 3.335, 2.160, 2.510, 1.903

The rows model_agreement and model_sae_to_dout allow 15%.  The model's
energies come from one flipping write and one read of one word, so they
differ from the energy bench's average over 16 (103.0 against 111.8 fJ for
a write at tt).  With PS drawn ten times wide the model's write energy
at tt rose from 103.0 to 159.7 fJ (one model bench run on a patched copy,
outside the sign-off run).  At the slow corner the sense time counts from
sense enable, which rises while the wordline is still on, and includes
the wait for the precharger latch.

11. Sequencer
-------------

rtl/sequencer.sv holds one flop a cycle of the access, so that every phase
output is one or two gates from a flop.  A self-checking testbench
(tests/sequencer_tb.sv) runs it in Icarus around the timed model with a
fixed seed: every word written and read back, back-to-back writes of
opposite data, a read of the word just written, reads after idle, a reset
in each cycle of a write and of a read, and 600 random accesses.  It checks
the cycle table in every cycle and every word read back.  A reset test
(tests/sequencer_reset.sv) holds the data inputs unknown and checks every
output for an unknown or floating value in reset and after it.  The stock
OpenROAD flow (flow/run.tcl) places and routes the sequencer on
sky130_fd_sc_hd at 200 MHz, timed at the ss_n40C_1v40 and ff_n40C_1v95
Liberty corners with a 5% derate.  The following table gives the results
of the sign-off run of commit 2f973a9.

.. csv-table::
   :header: Figure, Limit, Result

   failed checks of the testbench, 0, 0 (59176 checks, 307 reads compared)
   unknown outputs after reset, 0, 0
   routing violations, 0, 0
   worst setup slack (ns), at least 0, 0.020
   worst hold slack (ns), at least 0, 0.129
   standard-cell area (um2), , 3693.5
   standard cells (fill and taps left out), , 274

The setup slack is thin because the slow Liberty corner at 1.4 V and
-40 C takes about 1.7 ns from clock to Q and 0.7 ns of setup out of the
5 ns cycle.  The hold budget of dout starts at 0.5 ns, the drawn column's
sense-enable-to-dout delay at the fast corner (section 10), because dout
moves only after a sense enable that the sequencer launches.

12. Planted faults
------------------

Each planted fault is a patch in tests/faults, applied by the sign-off run
to a copy of the project.  The following table gives what caught each in
the sign-off run of commit 2f973a9.

.. csv-table::
   :header: Fault, Caught by, Figure with the fault

   equalizer left open, access time (column bench at ss), no valid output
   PS drawn 4.2 um wide, write energy of the assisted column (at most 125 fJ), 168.7 fJ
   one bitline via left out, LVS of the drawn column, bl and blb unmatched
   sense enable one cycle early, sequencer testbench, 1601 failed checks

13. Known limits
----------------

The sense amplifier alone, with driven inputs, resolves 100 mV at half VDD
in 1.24 ns at ss, 1.4 V and -40 C and the read pair in 2.83 ns, so in the
column the read is decided by the precharger latch, which drives the pair
to the rails before sense enable.  The precharger latch does not resolve
100 mV at half VDD within 20 ns at that corner and decides a read only
because a read leaves the low bitline at ground.  The read flag that keeps
the dummy row low in writes floats high for the 25 ns that pre is low in
each access.  While VDD ramps through about 1 V the unselected wordlines
rise to 80 mV at the slow corner.  eq must not rise while cs is high, which
the sequencer never does.

The plots are generated by doc/plots/plots.tcl and doc/plots/layout_png.py
(`make plots`) from `signoff sim` runs of the column bench at ss and the
energy bench at tt.
