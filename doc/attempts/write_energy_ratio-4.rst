Write energy ratio, attempt 4
=============================

Starting point: the first circuit, charged alike.  Both columns now take
every line from a line driver of their own (control_driver for the assisted
column, control_driver_ref for the reference, which no longer has an
inverter of its own for cs_b), each on its own supply, each loaded with its
column and a current-controlled copy of 15 more, and a column's line energy
is one sixteenth of what its driver draws.  Every block of a column sits on
its own supply pin, so the energy bench prints a breakdown.  Energy bench,
`signoff sim` at tt_1v80_25C (the kit's combined models), schematic with
estimated wires: write_ratio 0.829, vdd_ratio 0.698; the assisted column
93.1 fJ (core 59.1, lines 34.0) against 112.3 fJ (core 84.6, lines 27.7).

Change: one sizing rule for every line driver of both columns, a final
inverter at a fanout of 6 on its 16-column line and minimum gates before it
(the first cut's drivers were sized for lumped loads up to 60 fF, four
times the real cs_b line).  The reference precharger's two devices went from
0.84 to 0.42 um, the narrowest width that restores a bitline within the
precharge phase, which is the rule of the assisted precharger.

Figure: same bench and corner, write_ratio 0.820, vdd_ratio 0.722; the
assisted column 82.5 fJ (core 60.5, lines 22.0: pc group 7.9, eq_b 4.2, cs
group 10.0) against 100.6 fJ (core 83.8, lines 16.8: pc 7.4, cs group 9.4).
The limit of 0.70 is missed.
