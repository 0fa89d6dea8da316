Write energy ratio, attempt 6
=============================

Starting point: attempt 5 as a circuit.

Change: the share window became the overlap of both drivers' off states
(four inverters of delay), with two series paths, PMOS for a falling and
NMOS for a rising line, each gated by one driver's break and the other's
make.

Figure: energy bench at tt_1v80_25C, `signoff sim`, schematic: write_ratio
1.018; core 75.0 fJ, lines 28.0 fJ.  While cs_o and cs_b share charge both
sit near half VDD, so PS, PCS and the bitline pull-down enables are all half
on together and VDD reaches ground through the write driver.  The
break-before-make of PS against PCS cannot hold while cs_o and cs_b share
charge, and for pc and pc_b the switch, its window and the split predrivers
switch about 8 fF of extra nodes an edge, as much as the roughly 3 fJ a
column that sharing saves on lines of 14 to 16 fF.  Control_driver went
back to attempt 4.

Analysis: with the lines of both columns at their rising charge and no
driver overhead at all, and the assisted core at its ideal (the reference
core less half its bitline restore), the ratio would be (56.3 + 16.9) /
(83.8 + 14.1) = 0.748 on this schematic (figures of attempt 4).  The cell flip and the fight of the
written cell against the rising bitline (about 25 fJ in either column) and
the data inverter (3.8 fJ) are as large as the half bitline restore that
charge sharing saves (27.5 fJ on a 16-cell bitline), so the limit of 0.70
is out of reach on the schematic with the estimated wires.  The drawn
bitline is heavier than the estimate (13.2 fF of wire against 9.4 fF), which
raises the saving; the figure on the extracted columns is the next record.
