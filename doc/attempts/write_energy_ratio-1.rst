Write energy ratio, attempt 1
=============================

Starting point: the first cut of the column, write_driver_cs with its
bitline pull-ups in series with enable devices on cs_b, PS 0.84 um, and the
precharger head 0.84 um.  The energy bench at tt, 1.8 V and 27 C (ngspice run
outside sign-off on the schematic) gave write_ratio 0.794 and vdd_ratio 0.637,
with 29.0 fJ on the column's control lines against 18.1 fJ on the reference's.

Change: the pull-up enable devices were removed, because the pull-ups hang
on wvdd, which PCS connects only while cs_b is low.  PS went from 0.84 to
0.42 um and the precharger head from 0.84 to 0.42 um, both still recharging
their nodes well inside a cycle.  At the same time the precharger was also
switched on while sae is high (control_driver), which does not touch writes.

Figure: write_ratio 0.730, vdd_ratio 0.643 (same bench, corner and run form).
Control lines of the column 21.7 fJ: cs 7.1, eq_b 5.0, cs_b 3.9, pc_b 3.0,
pc 2.6, sae 0.1.  The limit of 0.70 is still missed.
