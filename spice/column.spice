* ============================================================================
* column.spice      16-cell charge-sharing column
* ============================================================================

.include ../build/netlist/bitcell.spice
.include ../build/netlist/precharge_cs.spice
.include ../build/netlist/write_driver_cs.spice
.include ../build/netlist/sense_amp.spice

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pc pc_b eq_b cs cs_b sae din dout
+ vdd vdd_pre vdd_write vdd_data vdd_sense vss

* cells
Xcell0  bl blb wl0  cvdd vdd vss bitcell
Xcell1  bl blb wl1  cvdd vdd vss bitcell
Xcell2  bl blb wl2  cvdd vdd vss bitcell
Xcell3  bl blb wl3  cvdd vdd vss bitcell
Xcell4  bl blb wl4  cvdd vdd vss bitcell
Xcell5  bl blb wl5  cvdd vdd vss bitcell
Xcell6  bl blb wl6  cvdd vdd vss bitcell
Xcell7  bl blb wl7  cvdd vdd vss bitcell
Xcell8  bl blb wl8  cvdd vdd vss bitcell
Xcell9  bl blb wl9  cvdd vdd vss bitcell
Xcell10 bl blb wl10 cvdd vdd vss bitcell
Xcell11 bl blb wl11 cvdd vdd vss bitcell
Xcell12 bl blb wl12 cvdd vdd vss bitcell
Xcell13 bl blb wl13 cvdd vdd vss bitcell
Xcell14 bl blb wl14 cvdd vdd vss bitcell
Xcell15 bl blb wl15 cvdd vdd vss bitcell

* periphery, each block on its own supply pin for the energy breakdown
Xprecharge bl blb pc pc_b eq_b vdd_pre vss precharge_cs
Xwrite     bl blb din cs cs_b cvdd vdd_write vdd_data vss write_driver_cs
Xsense     bl blb sae dout vdd_sense vss sense_amp

.ends column
