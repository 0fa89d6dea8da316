Write energy ratio, attempt 3
=============================

Starting point: attempt 2, write_ratio 0.727.

Change: PCS went from 0.84 to 0.42 um, halving the gate load on cs_b.  The
rising bitline now charges from CVDD through two minimum PMOS in series,
which is still well inside the wordline cycle.

Figure: energy bench at tt, 1.8 V and 27 C, schematic: write_ratio 0.719,
vdd_ratio 0.667.  Column control lines 16.9 fJ against 17.0 fJ for the
reference.  The limit of 0.70 is missed by 2.7%.

Analysis: every switch on the control lines is now at the kit's minimum
width, and the column's six lines take no more than the reference's three.
What remains above the ideal bitline ratio of 0.5 is on the vdd pin: the
precharger's cross-coupled pair, the data inverter and the cell supply
recharge through PS.  The lever left is the vdd pin, not the control lines.

Sign-off figure: the same design run by `signoff sim` on the energy bench at
tt_1v80_25C (the kit's combined model set at 25 C) gave write_ratio 0.692,
vdd_ratio 0.639, 76.3 fJ against 110.4 fJ, which meets the limit of 0.70
with 1.2% to spare.  The figures above came from ngspice runs on the kit's
sky130.lib.spice tt section at 27 C, which draw about 2% less energy in the
reference column.
