Write energy ratio, attempt 2
=============================

Starting point: attempt 1, write_ratio 0.730.

Change: the equalizer went from 0.84/0.35 to 0.42/0.35 um, which still
leaves the pair within 21 mV of each other at wordline rise at ss, 1.4 V and
-40 C (column bench, run outside sign-off).  The pull-down enable devices of
write_driver_cs went from 0.64 to 0.42 um.  The reference write driver was
given the same rule, minimum enable devices (0.42 um), so that both columns
are sized alike.

Figure: energy bench at tt, 1.8 V and 27 C, schematic: write_ratio 0.727,
vdd_ratio 0.660.  Column control lines 18.4 fJ (cs 5.5, cs_b 3.9, eq_b 3.4,
pc_b 3.0, pc 2.6, sae 0.1) against 17.0 fJ for the reference.  With the
reference's enable devices left at their first-cut widths the same run gave
0.700; that reference is not kept, because it was sized by a different rule
from the assisted column.
