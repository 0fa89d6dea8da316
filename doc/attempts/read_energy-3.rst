Read energy, attempt 3
======================

Starting point: attempt 2, read energy 141.0 fJ, sae line 11.4 fJ of which
8.1 fJ is the charge that the line takes while it rises.

Change: the sae driver, still sized for the old amplifier's tail and four
resets, resized at the same fanout of 6 for the new load (about 2.5 fF a
column): NMOS 1.30 um and PMOS 2.60 um in place of 2.70 and 5.30 um.  The
pc pull-ups of control_driver drawn as two fingers on one drain (commit
7b6a2a9).

Figure: energy bench at tt_1v80_25C, `signoff sim` on commit 00198d6,
extracted columns: read energy 139.1 fJ (sae line 9.8 fJ, pc line 19.1 fJ,
sense pin 57.0 fJ), within the budget of 140 fJ.  Write ratio 0.830
(column 111.8 fJ).
