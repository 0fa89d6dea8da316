* ============================================================================
* column_fixture.spice  supplies, drivers and probes of the column benches
* ============================================================================
* Included by the column, energy and column_mc benches after their stimulus.
* The assisted column and the reference column hang on one control driver
* and one row decoder, each column on its own supply, and every control line
* reaches each column through a zero-volt probe.  The reference column takes
* its pc from a second control driver with sae held low, because the assisted
* column's pc also falls while sae is high.

* ----------------------------------------------------------------------------
* Supplies, ramped from zero
* ----------------------------------------------------------------------------

Vdd        vdd           0 PWL(0 0 20n {vdd})
Vcolumn    vdd_column    0 PWL(0 0 20n {vdd})
Vreference vdd_reference 0 PWL(0 0 20n {vdd})
Vdecoder   vdd_decoder   0 PWL(0 0 20n {vdd})
Vss        vss           0 0

* ----------------------------------------------------------------------------
* Phase, address and data inputs through 1 kOhm
* ----------------------------------------------------------------------------

Req    eq_src    eq    1k
Rwl_en wl_en_src wl_en 1k
Rsae   sae_src   sae   1k
Rcs    cs_src    cs    1k
Rpre   pre_src   pre   1k
Ra0    a0_src    a0    1k
Ra1    a1_src    a1    1k
Ra2    a2_src    a2    1k
Ra3    a3_src    a3    1k
Rdin   din_src   din   1k

* ----------------------------------------------------------------------------
* Control driver and row decoder
* ----------------------------------------------------------------------------

Xcontrol eq wl_en sae cs pre pc pc_b eq_b cs_o cs_b sae_o wl_en_o vdd vss control_driver
Xcontrol_ref eq wl_en vss cs pre pc_full pc_b_full eq_b_full cs_o_full cs_b_full
+ sae_o_full wl_en_o_full vdd vss control_driver
Xdecoder a0 a1 a2 a3 wl_en_o wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_decoder vss row_decoder

* ----------------------------------------------------------------------------
* Probes into each column
* ----------------------------------------------------------------------------

Vpc_column    pc    pc_column    0
Vpc_b_column  pc_b  pc_b_column  0
Veq_b_column  eq_b  eq_b_column  0
Vcs_column    cs_o  cs_column    0
Vcs_b_column  cs_b  cs_b_column  0
Vsae_column   sae_o sae_column   0
Vdin_column   din   din_column   0
Vpc_ref       pc_full pc_ref     0
Vcs_ref       cs_o  cs_ref       0
Vsae_ref      sae_o sae_ref      0
Vdin_ref      din   din_ref      0

* ----------------------------------------------------------------------------
* Columns
* ----------------------------------------------------------------------------

Xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pc_column pc_b_column eq_b_column cs_column cs_b_column sae_column
+ din_column dout vdd_column vss column
Xref wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pc_ref cs_ref sae_ref din_ref dout_ref vdd_reference vss column_ref

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The other 14 columns of the macro, lumped from their gate sizes and one
* column pitch of wire each: 16 or 17 column loads on every line in all.

Cpc_rest   pc    vss 22f
Cpc_full   pc_full vss 22f
Cpc_b_rest pc_b  vss 13f
Ceq_b_rest eq_b  vss 40f
Ccs_rest   cs_o  vss 50f
Ccs_b_rest cs_b  vss 60f
Csae_rest  sae_o vss 35f
Cwl0_rest  wl0  vss 24f
Cwl1_rest  wl1  vss 24f
Cwl2_rest  wl2  vss 24f
Cwl3_rest  wl3  vss 24f
Cwl4_rest  wl4  vss 24f
Cwl5_rest  wl5  vss 24f
Cwl6_rest  wl6  vss 24f
Cwl7_rest  wl7  vss 24f
Cwl8_rest  wl8  vss 24f
Cwl9_rest  wl9  vss 24f
Cwl10_rest wl10 vss 24f
Cwl11_rest wl11 vss 24f
Cwl12_rest wl12 vss 24f
Cwl13_rest wl13 vss 24f
Cwl14_rest wl14 vss 24f
Cwl15_rest wl15 vss 24f

* a digital input on each data output
Cdout      dout     vss 2f
Cdout_ref  dout_ref vss 2f
