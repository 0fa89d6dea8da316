Read energy, attempt 2
======================

Starting point: attempt 1, read energy 134.4 fJ.

Change: the precharger latch's sense-enable term follows a dummy row in
control_driver (a third of a wordline driver and its load, copies of the
decoder's enable inverter, NOR3 and row_b inverter, a read flag and an
armed flag) instead of four long-channel inverters after wl_en_o.  The
dummy row switches in reads only, on the pc line's supply.

Figure: energy bench at tt_1v80_25C, `signoff sim` on commit 8e36518,
extracted columns: read energy 141.0 fJ.  The pc line rose from 12.3 to
19.2 fJ a read, the cost of the dummy row shared by 16 columns.  Write
ratio 0.831, pc line in a write 9.29 fJ against 9.22 fJ.  The budget of
140 fJ is missed by 1.0 fJ.
