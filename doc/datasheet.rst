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
Read data is captured from dout at the edge that ends cycle 5.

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
the sign-off run of commit 59477f2 (extracted columns, decoder and line
drivers from their schematics).

.. csv-table::
   :header: Corner, Assisted column (ns), Reference column (ns)

   "tt, 1.8 V, 25 C", 5.06, 4.89
   "ss, 1.4 V, -40 C", 7.48, 4.58
   "ff, 1.95 V, 85 C", 4.95, 4.90
   "slow NMOS, fast PMOS, 1.4 V, -40 C", 6.31, 4.79
   "fast NMOS, slow PMOS, 1.4 V, 85 C", 5.25, 4.82

The assisted column is slower than the reference because its sense
amplifier waits for the precharger latch, which fires only once the
wordline is off, so that a sense enable can never write the cell.  Figure
doc/plots/waves.png shows two writes and three reads of the column bench at
ss, 1.4 V and -40 C (wordlines, bitlines, CVDD, sense enable and dout).

.. image:: plots/waves.png

4. Electrical characteristics
-----------------------------

The following table gives every row of the specification with its limit,
its worst figure over its corners and the margin.  All figures are from the
sign-off run of commit 59477f2 (`.ci/run` on a clean clone).  "Extracted"
means both columns from their layouts, capacitance only, with the decoder
and line drivers from their schematics.

.. csv-table::
   :header: Row, Limit, Worst figure, Margin, Worst corner, Bench, Source

   "pattern, typical alone", 0 words, 0, met, tt_1v80_25C, macro, extracted
   "pattern, every corner", 0 words, 0, met, all five, macro, extracted
   "pattern at 1.3 V, 0 C and 70 C (stretch)", 0 words, 0, met, ss_1v40_m40C, macro, extracted
   access time, at most 8 ns, 7.48 ns, 0.52 ns, ss_1v40_m40C, column, extracted
   write energy ratio, at most 0.70, 0.827, "-0.127, unmet", tt_1v80_25C, energy, extracted
   read energy (reported), none, 178.2 fJ, , tt_1v80_25C, energy, extracted
   read energy ratio (reported), none, 0.916, , tt_1v80_25C, energy, extracted
   macro power, at most 150 uW, 62.1 uW, 87.9 uW, tt_1v80_25C, power, extracted
   read flips (30 samples), 0 cells, 0, met, fnsp_1v40_85C, column_mc, extracted
   write time (30 samples), at most 3 ns, 0.527 ns, 2.47 ns, snfp_1v40_m40C, column_mc, extracted
   unselected flips (60 samples), 0 cells, 0, met, both skews, column_mc, extracted
   sense margin (60 samples), at least 100 mV, 649 mV, 549 mV, snfp_1v40_m40C, column_mc, extracted
   wrong reads (60 samples), 0 reads, 0, met, both skews, column_mc, extracted
   model access time against transistors, at most 15%, not built, open, , , model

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
sign-off run of commit 59477f2 (extracted).

.. csv-table::
   :header: "Part, fJ a write", Assisted column, Reference column

   bitline restore, 17.4, 78.0
   write driver and CVDD, 61.4, 20.6
   cell flip, -0.1, 10.7
   data inverter, 5.2, 6.9
   sense amplifier, 0.1, 0.1
   "control lines (pc, pc_b, eq_b, cs_o, cs_b, sae)", 29.6, 21.0
   total, 113.6, 137.3

.. image:: plots/energy.png

The ratio is 0.827 against the limit of 0.70, so the row is unmet.  The
charge-sharing write saves 60.6 fJ of bitline restore and 10.8 fJ of cell
flip, but its write driver takes 40.8 fJ more, because CVDD is recharged
through PS after being shared onto the rising bitline, and its extra
control lines take 8.6 fJ more.  On the vdd pins alone the ratio is 0.722.
Seven recorded attempts (doc/attempts) did not close the gap for a
16-cell bitline.  Read energy over 16 reads is 178.2 fJ against 194.4 fJ
for the reference column (ratio 0.916).

6. Mismatch
-----------

The column_mc bench draws 30 fixed-seed mismatch samples at each skewed
corner (1.4 V), writes every cell to its inverse and reads it back, after
16 writes that set the starting checkerboard.  The following table gives
the range over the samples of the sign-off run of commit 59477f2
(extracted).

.. csv-table::
   :header: Figure, slow NMOS fast PMOS -40 C, fast NMOS slow PMOS 85 C

   write time (ns), 0.332 to 0.527, judged at the other skew
   sense margin (mV), 649 to 655, 679 to 751
   read flips, judged at the other skew, 0
   unselected flips, 0, 0
   wrong reads, 0, 0
   lowest CVDD in a write, 1.086 V over both corners,

The reference column read every sample correctly, with at least 1332 mV
of bitline differential, and none of its cells flipped.

7. Minimum supply
-----------------

The minimum supply per corner is measured by the model bench, which is not
built yet.  The stretch row shows that the macro writes and reads its
pattern at 1.3 V at the slow corner, 0 C and 70 C.

8. Crossings
------------

The block benches were run once outside CI where the supply and
temperature ranges cross beyond the five corners (doc/crossings.rst, on
commit 4dafa50).  Every case passed.  The narrowest margin was the
precharger latch against the falling wordline at ff, 1.95 V and -40 C
(0.15 ns against 0.1 ns).  The design holds no resistor or capacitor of
the kit.

9. Layout and area
------------------

Both columns are drawn at a pitch of 1.84 um by one short Magic script
each, over a shared cell array of bitcells mirrored in pairs.  The
following table gives the areas printed by the sign-off run of commit
59477f2.

.. csv-table::
   :header: Column, Area (um2), Area per bit (um2), DRC, LVS

   column, 223.29, 13.96, 0 errors (KLayout deck and Magic), match
   column_ref, 213.25, 13.33, 0 errors (KLayout deck and Magic), match

.. image:: plots/column.png

10. Model parameters
--------------------

The timed real-number model and its parameters per corner are not built
yet.

11. Planted faults
------------------

Each planted fault is a patch in tests/faults, applied by the sign-off run
to a copy of the project.  The following table gives what caught each in
the sign-off run of commit 59477f2.

.. csv-table::
   :header: Fault, Caught by, Figure with the fault

   equalizer left open, access time (column bench at ss), no valid output
   PS drawn 4.2 um wide, write energy of the assisted column (at most 125 fJ), 170.3 fJ
   one bitline via left out, LVS of the drawn column, bl and blb unmatched
   sense enable one cycle early, sequencer testbench, not built

12. Known limits
----------------

The sense amplifier alone resolves 100 mV at half VDD in 1.07 ns at ss,
1.4 V and -40 C, so in the column the read is decided by the precharger
latch, which drives the pair to the rails before sense enable.  The
precharger latch does not resolve 100 mV at half VDD within 20 ns at that
corner and decides a read only because a read leaves the low bitline at
ground.  While VDD ramps through about 1 V the unselected wordlines rise
to 80 mV at the slow corner.  eq must not rise while cs is high, which the
sequencer never does.

The plots are generated by doc/plots/plots.tcl and doc/plots/layout_png.py
(`make plots`) from `signoff sim` runs of the column bench at ss and the
energy bench at tt.
