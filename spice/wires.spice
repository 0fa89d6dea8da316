* ============================================================================
* wires.spice       estimated wire loads of one column
* ============================================================================

* Bitlines run about 70 um over the 16 cells beside their pair, the cell
* supply about 50 um, and each row or control line crosses one column pitch
* of about 2.5 um.  About 0.12 fF/um for a minimum-width line with
* neighbours on both sides.

.subckt column_wires bl blb cvdd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pc pc_b eq_b cs cs_b sae din dout vss

* bitline pair
Cbl      bl   vss 8.4f
Cblb     blb  vss 8.4f
Cpair    bl   blb 1.0f

* cell supply
Ccvdd    cvdd vss 6.0f

* wordline segments
Cwl0  wl0  vss 0.3f
Cwl1  wl1  vss 0.3f
Cwl2  wl2  vss 0.3f
Cwl3  wl3  vss 0.3f
Cwl4  wl4  vss 0.3f
Cwl5  wl5  vss 0.3f
Cwl6  wl6  vss 0.3f
Cwl7  wl7  vss 0.3f
Cwl8  wl8  vss 0.3f
Cwl9  wl9  vss 0.3f
Cwl10 wl10 vss 0.3f
Cwl11 wl11 vss 0.3f
Cwl12 wl12 vss 0.3f
Cwl13 wl13 vss 0.3f
Cwl14 wl14 vss 0.3f
Cwl15 wl15 vss 0.3f

* control line segments
Cpc      pc   vss 0.3f
Cpc_b    pc_b vss 0.3f
Ceq_b    eq_b vss 0.3f
Ccs      cs   vss 0.3f
Ccs_b    cs_b vss 0.3f
Csae     sae  vss 0.3f

* data to the macro edge
Cdin     din  vss 1.0f
Cdout    dout vss 1.0f

.ends column_wires
