* ============================================================================
* column_ref.spice  16-cell full-VDD reference column
* ============================================================================

.include ../build/netlist/bitcell.spice
.include ../build/netlist/precharge_ref.spice
.include ../build/netlist/write_driver_ref.spice
.include ../build/netlist/sense_amp.spice

.subckt column_ref wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pc cs cs_b sae din dout
+ vdd vdd_pre vdd_write vdd_data vdd_sense vss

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

* periphery, each block on its own supply pin for the energy breakdown
Xprecharge bl blb pc vdd_pre precharge_ref
Xwrite     bl blb din cs cs_b vdd_write vdd_data vss write_driver_ref
Xsense     bl blb sae dout vdd_sense vss sense_amp

.ends column_ref
