.. ===========================================================================
.. crossings.rst    block benches beyond the five corners
.. ===========================================================================

Crossings of the supply and temperature ranges
==============================================

The five corners hold the slow process at 1.4 V and -40 C, the fast process
at 1.95 V and 85 C, and the two skews at 1.4 V.  The block benches were also
run once where the ranges of 1.4 V to 1.95 V and -40 C to 85 C cross beyond
those corners.  The design holds no resistor or capacitor of the kit, only
transistors, so no passive corner crosses a transistor corner.

1. Run
------

`make crossings` (benches/crossings.tcl) ran the column, sense_amp and
precharge benches with `signoff sim ... --corner NAME --at vdd=V --at
temp=T` (the kit's combined models, every leaf extracted: both columns, the
row decoder and the line drivers) on commit 1014497, outside CI.  Its
summary is build/crossings/summary.txt.  The figures are those that the
benches' rows judge: access_ns (at most 8 ns), read_errors, column_flips
and mid_rail_nodes (none), latch_after_wordline_ns (at least 0.1 ns),
decision_ns (at most 1 ns) and restore_ns (at most 4 ns).

2. Results
----------

Every case passed every row that its bench carries, as the following table
shows.

.. list-table::
   :header-rows: 1

   * - Process
     - VDD
     - Temperature
     - access_ns
     - latch_after_wordline_ns
     - decision_ns
     - restore_ns
     - Reads, flips, mid-rail nodes
     - Result
   * - ss
     - 1.4 V
     - 85 C
     - 6.37
     - 0.59
     - 0.63
     - 2.11
     - 0, 0, 0
     - pass
   * - ff
     - 1.4 V
     - 85 C
     - 5.12
     - 0.47
     - 0.36
     - 1.28
     - 0, 0, 0
     - pass
   * - ff
     - 1.95 V
     - -40 C
     - 4.86
     - 0.22
     - 0.20
     - 0.85
     - 0, 0, 0
     - pass
   * - slow NMOS, fast PMOS
     - 1.95 V
     - -40 C
     - 5.01
     - 0.22
     - 0.25
     - 0.87
     - 0, 0, 0
     - pass
   * - fast NMOS, slow PMOS
     - 1.95 V
     - 85 C
     - 4.84
     - 0.33
     - 0.27
     - 1.17
     - 0, 0, 0
     - pass
   * - tt
     - 1.4 V
     - -40 C
     - 6.32
     - 0.49
     - 0.52
     - 2.06
     - 0, 0, 0
     - pass

The narrowest margin is the latch against the wordline at 1.95 V and
-40 C: 0.215 ns at slow NMOS with fast PMOS and 0.218 ns at the fast
process, against 0.1 ns.  With the decoder and the line drivers from their
schematics it was 0.13 and 0.12 ns there (commit b098cf9).
The dummy row of control_driver carries wiring like the drawn decoder's
path, so it now tracks the wordline's fall with more to spare.  The
mismatch rows were not run at the crossings.
