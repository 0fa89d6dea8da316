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

Every block is drawn: the column, the row decoder and the line drivers
are assembled into one macro with its LEF, and the reference column and
its line drivers are drawn for the energy comparison.  Every figure below
comes from the blocks' extracted netlists, capacitance only.

2. Pins
-------

The macro's pins are listed in the following table.  Every input is a CMOS
level on VDD.  The pins lie on metal at the macro's edge, as the LEF
(build/layout/macro.lef, written by `make layout`) gives them.

.. csv-table::
   :header: Pin, Direction, Layer and edge, Function

   "a[3:0]", input, "met1, left", "word address, held from cycle 0 to the end of the access"
   "din[15:0]", input, "met2, bottom", "write data, held through the wordline cycle of a write"
   "dout[15:0]", output, "met2, bottom", "read data, held by each column's latch until the next read"
   eq, input, "met2, bottom", "equalize the bitline pairs (cycles 1 and 2)"
   wl_en, input, "met2, bottom", "wordline enable (cycle 3)"
   cs, input, "met2, bottom", "write enable, cell-supply switch (cycle 3 of a write)"
   sae, input, "met2, bottom", "sense enable (cycle 4 of a read)"
   pre, input, "met2, bottom", "precharge (cycles 5 to 7, and in reset and idle)"
   vdd, supply, "met4, spine right of the array", "1.4 V to 1.95 V"
   vss, supply, "met4, spine right of the array", ground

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
the sign-off run of commit 17b97f0 (every leaf extracted), with the read
after 200 ns of idle and the time by which the precharger latch follows the
wordline's fall.

.. csv-table::
   :header: Corner, Assisted column (ns), After idle (ns), Reference column (ns), Latch after wordline (ns)

   "tt, 1.8 V, 25 C", 4.93, 4.93, 4.73, 0.318
   "ss, 1.4 V, -40 C", 6.99, 7.02, 4.25, 0.492
   "ff, 1.95 V, 85 C", 4.87, 4.87, 4.81, 0.270
   "slow NMOS, fast PMOS, 1.4 V, -40 C", 6.40, 6.41, 4.52, 0.403
   "fast NMOS, slow PMOS, 1.4 V, 85 C", 5.00, 5.02, 4.61, 0.568

The assisted column is slower than the reference because its sense
amplifier waits for the precharger latch, which fires only once a dummy
row in the line drivers, driven and loaded like a third of a wordline, has
risen and fallen again, so that a sense enable can never write the cell.
The margin against 8 ns at the slow corner is 1.01 ns.  Figure
doc/plots/waves.png shows two writes and three reads of the column bench at
ss, 1.4 V and -40 C (wordlines, bitlines, CVDD, sense enable and dout).

.. image:: plots/waves.png

4. Electrical characteristics
-----------------------------

The following table gives every row of the specification with its limit,
its worst figure over its corners and the margin.  All figures are from the
sign-off run of commit 17b97f0 (`.ci/run` on a clean clone).  "Extracted"
means every drawn leaf from its layout, capacitance only: both columns, the
row decoder and the line drivers.

.. csv-table::
   :header: Row, Limit, Worst figure, Margin, Worst corner, Bench, Source

   "pattern, typical alone", 0 words, 0, met, tt_1v80_25C, macro, extracted
   "pattern, every corner", 0 words, 0, met, all five, macro, extracted
   "pattern at 1.3 V, 0 C and 70 C (stretch)", 0 words, 0, met, ss_1v40_m40C, macro, extracted
   "pattern on the flat extracted macro", 0 words, 0, met, "tt, ss, ff", macro (signoff/macro.toml), extracted macro
   access time, at most 8 ns, 6.99 ns, 1.01 ns, ss_1v40_m40C, column, extracted
   write energy ratio, at most 0.70, 0.855, "-0.155, unmet, recorded out of reach", tt_1v80_25C, energy, extracted
   read energy (reported), none, 152.2 fJ, , tt_1v80_25C, energy, extracted
   read energy ratio (reported), none, 1.002, , tt_1v80_25C, energy, extracted
   macro power, at most 150 uW, 64.2 uW, 85.8 uW, tt_1v80_25C, power, extracted
   read flips (30 samples), 0 cells, 0, met, fnsp_1v40_85C, column_mc, extracted
   write time (30 samples), at most 3 ns, 0.425 ns (samples 0.294 to 0.425), 2.57 ns, snfp_1v40_m40C, column_mc, extracted
   unselected flips (60 samples), 0 cells, 0, met, both skews, column_mc, extracted
   sense margin (60 samples), at least 100 mV, 661 mV (samples 661 to 745), 561 mV, snfp_1v40_m40C, column_mc, extracted
   wrong reads (60 samples), 0 reads, 0, met, both skews, column_mc, extracted
   model access time against transistors, at most 15%, 1.30%, 13.7%, snfp_1v40_m40C, model, model against extracted leaves
   "model sense enable to dout (project row)", at most 15%, 4.64%, 10.4%, ff_1v95_85C, model, model against extracted leaves
   "wordline rise, decoder alone", at most 1.5 ns, 1.229 ns, 0.271 ns, ss_1v40_m40C, row_decoder, extracted decoder
   "break before make, line drivers alone", at least 0 ns, 0.046 ns, 0.046 ns, ff_1v95_85C, control_driver, extracted drivers

Macro power is the supply power with alternating reads and writes every
40 ns at tt, 1.8 V and 25 C, sequencer excluded, with every word holding
data.

5. Write and read energy
------------------------

Write energy is VDD times the charge that one write draws from the column's
vdd pin, plus what the line drivers of the column's control lines draw from
the supply (the column's sixteenth share of each line), averaged over 16
flipping writes at tt, 1.8 V and 25 C.  Both columns are charged alike, and
both columns' line drivers are drawn and extracted.  The wordline and din
energies are the same for both columns and are left out.  The following
table gives the breakdown from the energy bench of the sign-off run of
commit 17b97f0.

.. csv-table::
   :header: "Part, fJ a write", Assisted column, Reference column

   bitline restore, 15.9, 75.8
   write driver and CVDD, 58.0, 18.4
   cell flip, 0.1, 10.9
   data inverter, 5.3, 7.0
   sense amplifier, 0.1, 0.3
   "control lines (pc, pc_b, eq_b, cs_o, cs_b, sae)", 36.8, 23.6
   total, 116.2, 135.9

.. image:: plots/energy.png

The ratio is 0.855 against the limit of 0.70, so the row is unmet, and it
is recorded as out of reach.  The charge-sharing write saves 59.9 fJ of
bitline restore and 10.8 fJ of cell flip, but its write driver takes
39.6 fJ more, because CVDD is recharged through PS after being shared onto
the rising bitline, and its control lines take 13.2 fJ more.  On the vdd
pins alone the ratio is 0.706.  The best figure was 0.827, with the line
drivers from their schematics (sign-off run of commit 8291e4a).  The drawn
drivers add 7.3 fJ to the assisted column's lines and 2.6 fJ to the
reference's, because the assisted column has two more lines and the dummy
row on the pc supply.

With an ideal core and every line at its rising charge the ratio would
still be 102.3 / 134.6 = 0.76 (sign-off run of commit 8291e4a): the half
bitline restore that charge sharing saves, 39 fJ, stands against about
60 fJ that both columns spend alike (cell flip, data inverter and lines)
and the column's two extra lines (pc_b and eq_b).  Seven recorded attempts
(doc/attempts) did not close the gap for a 16-cell bitline.

Read energy over 16 reads of a checkerboard is 152.2 fJ a column against
151.9 fJ for the reference column (ratio 1.002).  The following table
gives the read breakdown of the same run, with the sense amplifier split
into its decision while sae is high and the precharge of its internal
nodes after sae falls.

.. csv-table::
   :header: "Part, fJ a read", Assisted column, Reference column

   bitline restore, 40.4, 76.6
   write driver pin, 8.4, 0.0
   "sense amplifier, decision", 32.8, 33.1
   "sense amplifier, precharge", 24.7, 21.9
   "line pc (and pc_b), with the dummy row", 29.0, 10.1
   line eq_b, 6.5,
   "line sae (decision 5.5, precharge 4.9)", 10.4, 10.4
   total, 152.2, 151.9

The half-VDD pair saves 36.2 fJ of bitline restore in a read, but the
dummy row that triggers the precharger latch, with its drawn wiring, and
the extra eq_b line take it back: the pc supply draws 29.0 fJ a column in
a read against 12.4 fJ in a write.  With the line drivers from their
schematics the read was 139.2 fJ (ratio 0.926, sign-off run of commit
2f973a9).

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
corner (1.4 V), every transistor's mismatch drawn, the sense amplifier's
and the drawn decoder's and line drivers' included, writes every cell to
its inverse and reads it back, after 16 writes that set the starting
checkerboard.  The following table gives the range over the samples of
the sign-off run of commit 17b97f0 (extracted).

.. csv-table::
   :header: Figure, slow NMOS fast PMOS -40 C, fast NMOS slow PMOS 85 C

   write time (ns), 0.294 to 0.425, 0.194 to 0.247 (judged at the other skew)
   sense margin (mV), 661 to 669, 693 to 745
   read flips, judged at the other skew, 0
   unselected flips, 0, 0
   wrong reads, 0, 0
   lowest CVDD in a write (V), 1.110, 1.096

The reference column read every sample correctly, with at least 1355 mV
of bitline differential, and none of its cells flipped.

7. Minimum supply
-----------------

The model bench searches, at each corner's process and temperature, the
lowest supply in 50 mV steps down from 1.4 V at which the drawn column
writes and reads both polarities (short transistor runs of the extracted
leaves).  At the first supply that fails it names what failed: a write
that does not complete, a cell flipped by its read, a read that comes
right only after capture (timing), or a read still wrong at the end of the
access, and for a wrong read whether the bitline pair had the right sign
while sae was high.  The following table gives the result of the sign-off
run of commit 17b97f0.  The minimum feeds the model, whose output goes
unknown below it.

.. csv-table::
   :header: Corner, Minimum supply (V), One step below, What failed there

   "tt, 25 C", 1.15, 1.10, "read, pair right (-0.60 and +0.58 V), dout never moves"
   "ss, -40 C", 1.35, 1.30, "read, pair right (-0.77 and +0.73 V), dout never moves"
   "ff, 85 C", 1.00, 0.95, "read, pair right (-0.52 and +0.49 V), dout never moves"
   "slow NMOS, fast PMOS, -40 C", 1.20, 1.15, "read, pair right (-0.69 and +0.66 V), dout never moves"
   "fast NMOS, slow PMOS, 85 C", 1.05, 1.00, "read, pair right (-0.45 and +0.44 V), dout never moves"

At every corner both writes complete, no cell flips and the bitline pair
is right by about half the supply while sae is high, but dout keeps its
value through the whole access: the sense amplifier makes no decision
on a pair that the precharger latch has driven only about halfway to the
rails.  The minimum supply is therefore set by the sense path, not by read
stability or writability, so a read assist on the wordline is not expected
to lower it.  With the decoder and the line drivers from their schematics
the slow corner's minimum was 1.25 V (sign-off run of commit 2f973a9).
With the drawn blocks it is 1.35 V at ss and -40 C, 50 mV under the
specified 1.4 V; the cause of that 100 mV rise was not traced.  The
stretch row's pattern passes at 1.3 V at 0 C and 70 C on the whole macro.

.. image:: plots/model.png

8. Crossings
------------

The block benches were run once outside CI where the supply and
temperature ranges cross beyond the five corners (doc/crossings.rst, on
commit 1014497, every leaf extracted).  Every case passed.  The narrowest
margin was the precharger latch against the falling wordline at 1.95 V and
-40 C (0.215 ns at slow NMOS with fast PMOS, against 0.1 ns).  The design
holds no resistor or capacitor of the kit.

9. Layout and area
------------------

The macro is 45.30 um wide and 85.54 um tall, 3875.0 um2 or 15.14 um2 a
bit.  The 16 columns stand at a pitch of 1.84 um, each with its write
driver and sense amplifier below the cell array and its precharger above
it.  The row decoder lies left of the array, one NOR3, predriver and
wordline driver in each 3.24 um cell row, and the line drivers lie below
it, beside the column periphery.  pc, pc_b and eq_b climb over the decoder
on met3 to the precharger's lines, and vdd and vss run on met3 straps
across the array and on two met4 spines right of it.  Each block is one
short Magic script, and the columns share one array of bitcells mirrored
in pairs.  The following table gives the drawn blocks with the areas and
checks printed by the sign-off run of commit 17b97f0.

.. csv-table::
   :header: Block, Size (um), Area (um2), DRC, LVS

   column, 2.51 by 85.54, "214.71, 13.42 a bit", 0 errors (KLayout deck and Magic), match
   row decoder, 8.70 by 52.37, 455.62, 0 errors (KLayout deck and Magic), match
   line drivers, 12.09 by 27.02, 326.5, 0 errors (KLayout deck and Magic), match
   macro, 45.30 by 85.54, "3875.0, 15.14 a bit", 0 errors (KLayout deck and Magic), "match, flat"
   reference column, 2.51 by 81.54, "204.67, 12.79 a bit", 0 errors (KLayout deck and Magic), match
   reference line drivers, 7.26 by 17.78, 128.96, 0 errors (KLayout deck and Magic), match

The column bounding boxes are 2.51 um wide because the n-wells reach past
the pitch and overlap the neighbour's in the array.  Figure
doc/plots/macro.png shows the whole macro and doc/plots/macro_corner.png
the corner where the decoder, the line drivers and the first columns
meet.  doc/plots/column.png shows the assisted column whole, in three
strips, and doc/plots/column_cells.png and doc/plots/column_periphery.png
show two mirrored cells and the periphery up close (the reference column's
views are column_ref*.png).

.. image:: plots/macro.png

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
run of commit 17b97f0 (every leaf extracted).

.. csv-table::
   :header: Parameter, tt 1.8 V 25 C, ss 1.4 V -40 C, ff 1.95 V 85 C, snfp 1.4 V -40 C, fnsp 1.4 V 85 C

   wordline rise (ns), 0.930, 2.411, 0.686, 1.753, 1.441
   wordline fall (ns), 0.624, 1.640, 0.461, 1.137, 0.974
   cell read current (uA), 80.9, 37.8, 100.0, 36.7, 52.2
   bitline capacitance (fF), 27.0, 27.4, 26.6, 27.4, 26.7
   sense enable to dout at the read pair (ns), 0.859, 4.413, 0.575, 3.190, 1.463
   sense time constant (ns), 1.012, 1.809, 0.230, 0.886, 1.911
   write completion (ns), 0.105, 0.228, 0.090, 0.205, 0.139
   write energy a column (fJ), 107.5, 61.1, 144.2, 62.2, 62.1
   read energy a column (fJ), 151.6, 85.3, 200.2, 88.3, 90.1
   minimum supply (V), 1.15, 1.35, 1.00, 1.20, 1.05
   "access time, model (ns)", 4.930, 7.002, 4.889, 6.437, 5.022
   "access time, transistors (ns)", 4.925, 7.000, 4.865, 6.354, 4.997
   access time error (%), 0.110, 0.034, 0.483, 1.303, 0.490
   "sense enable to dout, transistors (ns)", 0.848, 4.402, 0.550, 3.103, 1.436
   sense enable to dout error (%), 1.297, 0.250, 4.641, 2.800, 1.866

The rows model_agreement and model_sae_to_dout allow 15%.  The wordline
rise and fall count from the sequencer's wl_en through the line drivers
and the decoder.  The model's energies come from one flipping write and
one read of one word, so they differ from the energy bench's average over
16 (107.5 against 116.2 fJ for a write at tt).  With PS drawn ten times
wide the model's write energy at tt rose from 103.0 to 159.7 fJ (one model
bench run on a patched copy of commit b098cf9, outside the sign-off run).
At the slow corner the sense time counts from sense enable, which rises
while the wordline is still on, and includes the wait for the precharger
latch.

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
of the sign-off run of commit 17b97f0.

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
the sign-off run of commit 17b97f0.

.. csv-table::
   :header: Fault, Caught by, Figure with the fault

   equalizer left open, access time (column bench at ss), no valid output
   PS drawn 4.2 um wide, write energy of the assisted column (at most 125 fJ), 151.9 fJ
   one bitline via left out, LVS of the drawn column, bl and blb unmatched
   sense enable one cycle early, sequencer testbench, 1601 failed checks
   wordline 5 left off the decoder, LVS of the flat macro, 982 nets in the layout against 981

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
the sequencer never does.  With the drawn line drivers the assisted
column's read costs as much as the reference's (section 5), and the
minimum supply at ss and -40 C is 1.35 V (section 7).  Every drawn block is
extracted with capacitance only, so no figure includes a wire's
resistance.

The plots are generated by doc/plots/plots.tcl and doc/plots/layout_png.py
(`make plots`) from `signoff sim` runs of the column bench at ss and the
energy bench at tt.
