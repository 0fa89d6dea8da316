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
temp=T` (the kit's combined models, extracted columns, line drivers and
decoder from their schematics) on commit b098cf9, outside CI, after the
sense amplifier was re-sized and redrawn, the precharger latch was given
its dummy-row trigger and the column bench's steps were held to 0.2 ns
(doc/failures.rst, entry 13).  Its summary is build/crossings/summary.txt.
The figures are those that the benches'
rows judge: access_ns (at most 8 ns), read_errors, column_flips and
mid_rail_nodes (none), latch_after_wordline_ns (at least 0.1 ns),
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
     - 6.45
     - 0.34
     - 0.63
     - 2.10
     - 0, 0, 0
     - pass
   * - ff
     - 1.4 V
     - 85 C
     - 5.40
     - 0.24
     - 0.36
     - 1.28
     - 0, 0, 0
     - pass
   * - ff
     - 1.95 V
     - -40 C
     - 5.02
     - 0.12
     - 0.20
     - 0.85
     - 0, 0, 0
     - pass
   * - slow NMOS, fast PMOS
     - 1.95 V
     - -40 C
     - 5.24
     - 0.13
     - 0.25
     - 0.86
     - 0, 0, 0
     - pass
   * - fast NMOS, slow PMOS
     - 1.95 V
     - 85 C
     - 5.05
     - 0.18
     - 0.27
     - 1.16
     - 0, 0, 0
     - pass
   * - tt
     - 1.4 V
     - -40 C
     - 6.21
     - 0.28
     - 0.52
     - 2.06
     - 0, 0, 0
     - pass

The narrowest margin is the latch against the wordline at the fast process,
1.95 V and -40 C (0.12 ns against 0.1 ns).  The dummy row of control_driver
follows the decoder's path, so the margin no longer grows with a fixed
delay at the slow corners (0.34 ns at ss, 1.4 V and 85 C, against 0.52 ns
with the four inverters), and it is thinnest where the decoder's last stage is strongest.
The mismatch rows were not run at the crossings.
