* ============================================================================
* macro.spice       vassist_sram macro, 16 words of 16 bits
* ============================================================================

.include array.spice
.include ../build/netlist/row_decoder.spice
.include ../build/netlist/control_driver.spice

.subckt macro a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ eq wl_en sae cs pre vdd vss

Xcontrol eq wl_en sae cs pre pc pc_b eq_b cs_o cs_b sae_o wl_en_o vdd vdd vdd vdd vdd vss control_driver
Xdecoder a0 a1 a2 a3 wl_en_o wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder

Xarray   wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pc pc_b eq_b cs_o cs_b sae_o
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vss array

.ends macro
