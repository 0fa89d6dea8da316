* ============================================================================
* array.spice       16 columns of 16 cells
* ============================================================================

.include column.spice

.subckt array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pc pc_b eq_b cs cs_b sae
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vss

Xcol0    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae din0 dout0 vdd vdd vdd vdd vdd vss column
Xcol1    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae din1 dout1 vdd vdd vdd vdd vdd vss column
Xcol2    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae din2 dout2 vdd vdd vdd vdd vdd vss column
Xcol3    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae din3 dout3 vdd vdd vdd vdd vdd vss column
Xcol4    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae din4 dout4 vdd vdd vdd vdd vdd vss column
Xcol5    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae din5 dout5 vdd vdd vdd vdd vdd vss column
Xcol6    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae din6 dout6 vdd vdd vdd vdd vdd vss column
Xcol7    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae din7 dout7 vdd vdd vdd vdd vdd vss column
Xcol8    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae din8 dout8 vdd vdd vdd vdd vdd vss column
Xcol9    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae din9 dout9 vdd vdd vdd vdd vdd vss column
Xcol10   wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae din10 dout10 vdd vdd vdd vdd vdd vss column
Xcol11   wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae din11 dout11 vdd vdd vdd vdd vdd vss column
Xcol12   wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae din12 dout12 vdd vdd vdd vdd vdd vss column
Xcol13   wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae din13 dout13 vdd vdd vdd vdd vdd vss column
Xcol14   wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae din14 dout14 vdd vdd vdd vdd vdd vss column
Xcol15   wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae din15 dout15 vdd vdd vdd vdd vdd vss column

.ends array
