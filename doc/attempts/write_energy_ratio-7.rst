Write energy ratio, attempt 7
=============================

Starting point: attempt 4 on the schematic, write_ratio 0.820.

Change: both columns drawn at a pitch of 1.84 um, so that every control line
crosses one column pitch in metal 1 (layout/column.tcl and
layout/column_ref.tcl over one cell array), extracted with capacitance and
put back into the energy bench in place of the estimated wires.

Figure: energy bench at tt_1v80_25C, `signoff sim`, extracted columns:
write_ratio 0.827, vdd_ratio 0.722.  The assisted column 113.6 fJ (core
84.0: precharger 17.4, write driver and cell supply 61.4, data inverter 5.2;
lines 29.6: pc group 9.2, eq_b 4.6, cs group 15.7) against 137.3 fJ (core
116.3: precharger 78.0, write driver 20.6, cells 10.7, data inverter 6.9;
lines 21.0: pc 9.0, cs group 12.1).  The drawn bitline (about 24 fF) raises
the half restore that charge sharing saves to 39 fJ, but the drawn control
lines weigh 0.4 to 1.0 fF a column each against the 0.3 fF estimate, and the
assisted column raises five of them in a write against the reference's
three.  The limit of 0.70 is missed, and with records 4 to 6 the row is out
of reach for this cell and bitline length.
