Read energy, attempt 1
======================

Starting point: the sign-off run of commit 8291e4a, read energy 178.2 fJ a
column at tt_1v80_25C on the extracted columns.  The sense pin took 90.4 fJ
and the sae line 20.6 fJ, for an amplifier sized for offset at half VDD
(lvt inputs 1.5/0.5 um, tail 1.5/0.15 um, four resets, SR latch stacks and
output inverter at twice the minimum).

Change: the amplifier sized for a pair that the precharger latch already
drives to the rails.  lvt inputs 0.84/0.5 um in two fingers, tail, latch,
resets, SR latch and output inverter at 0.42/0.15 um, no reset on the fall
nodes, and the block redrawn 18.07 um tall with short internal nodes.

Figure: energy bench at tt_1v80_25C, `signoff sim` on commit d2da6a5,
extracted columns, line drivers and decoder from their schematics: read
energy 134.4 fJ (sense pin 57.2 fJ, sae line 11.5 fJ), read ratio 0.883.
The write ratio rose from 0.827 to 0.830, because the smaller inputs take
load off both columns' bitlines and the reference column, which restores a
full bitline, gains twice as much (column 111.8 fJ, reference 134.7 fJ).
