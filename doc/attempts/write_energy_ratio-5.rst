Write energy ratio, attempt 5
=============================

Starting point: attempt 4, write_ratio 0.820.

Change: charge recycling in control_driver between pc and pc_b and between
cs_o and cs_b.  At each edge both drivers of a pair let go, a share switch
joins the two lines for a window set by two inverters, and the drivers then
take over.  The share switch was gated by the later driver's gates alone.

Figure: energy bench at tt_1v80_25C, `signoff sim`, schematic: write_ratio
0.944; core 67.5 fJ, lines 27.9 fJ.  The waveform of pc and pc_b showed the
share window opening only as the first driver of the pair was turning on
again, so the switch dumped charge instead of sharing it, and the rising
charge into the column's lines did not fall.
