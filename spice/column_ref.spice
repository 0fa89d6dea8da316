* ============================================================================
* column_ref.spice  16-cell full-VDD reference column
* ============================================================================

.include ../build/netlist/bitcell.spice
.include ../build/netlist/precharge_ref.spice
.include ../build/netlist/write_driver_ref.spice
.include ../build/netlist/sense_amp.spice
.include wires.spice

.subckt column_ref wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pc cs sae din dout vdd vss

* cells, cell supply on vdd
Xcell0  bl blb wl0  vdd vdd vss bitcell
Xcell1  bl blb wl1  vdd vdd vss bitcell
Xcell2  bl blb wl2  vdd vdd vss bitcell
Xcell3  bl blb wl3  vdd vdd vss bitcell
Xcell4  bl blb wl4  vdd vdd vss bitcell
Xcell5  bl blb wl5  vdd vdd vss bitcell
Xcell6  bl blb wl6  vdd vdd vss bitcell
Xcell7  bl blb wl7  vdd vdd vss bitcell
Xcell8  bl blb wl8  vdd vdd vss bitcell
Xcell9  bl blb wl9  vdd vdd vss bitcell
Xcell10 bl blb wl10 vdd vdd vss bitcell
Xcell11 bl blb wl11 vdd vdd vss bitcell
Xcell12 bl blb wl12 vdd vdd vss bitcell
Xcell13 bl blb wl13 vdd vdd vss bitcell
Xcell14 bl blb wl14 vdd vdd vss bitcell
Xcell15 bl blb wl15 vdd vdd vss bitcell

* periphery
Xprecharge bl blb pc vdd precharge_ref
Xwrite     bl blb din cs vdd vss write_driver_ref
Xsense     bl blb sae dout vdd vss sense_amp

* estimated wires, removed once the column is drawn; the lines that this
* column lacks (pc_b, eq_b, cs_b) are grounded
Xwires bl blb vdd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pc vss vss cs vss sae din dout vss column_wires

.ends column_ref
