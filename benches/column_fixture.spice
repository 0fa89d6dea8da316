* ============================================================================
* column_fixture.spice  supplies, drivers and probes of the column benches
* ============================================================================
* Included by the column, energy and column_mc benches after their stimulus.
* The assisted column and the reference column share one row decoder, and
* each takes its lines from its own line driver.  Every supply that an
* energy figure reads is a source of its own.

* ----------------------------------------------------------------------------
* Supplies, ramped from zero
* ----------------------------------------------------------------------------

Vdd            vdd            0 PWL(0 0 20n {vdd})
Vwordline      vdd_wordline   0 PWL(0 0 20n {vdd})
Vcol_cells     vdd_col_cells  0 PWL(0 0 20n {vdd})
Vcol_pre       vdd_col_pre    0 PWL(0 0 20n {vdd})
Vcol_write     vdd_col_write  0 PWL(0 0 20n {vdd})
Vcol_data      vdd_col_data   0 PWL(0 0 20n {vdd})
Vcol_sense     vdd_col_sense  0 PWL(0 0 20n {vdd})
Vref_cells     vdd_ref_cells  0 PWL(0 0 20n {vdd})
Vref_pre       vdd_ref_pre    0 PWL(0 0 20n {vdd})
Vref_write     vdd_ref_write  0 PWL(0 0 20n {vdd})
Vref_data      vdd_ref_data   0 PWL(0 0 20n {vdd})
Vref_sense     vdd_ref_sense  0 PWL(0 0 20n {vdd})
Vline_pc       vdd_line_pc    0 PWL(0 0 20n {vdd})
Vline_eq       vdd_line_eq    0 PWL(0 0 20n {vdd})
Vline_cs       vdd_line_cs    0 PWL(0 0 20n {vdd})
Vline_sae      vdd_line_sae   0 PWL(0 0 20n {vdd})
Vref_line_pc   vdd_ref_line_pc  0 PWL(0 0 20n {vdd})
Vref_line_cs   vdd_ref_line_cs  0 PWL(0 0 20n {vdd})
Vref_line_sae  vdd_ref_line_sae 0 PWL(0 0 20n {vdd})
Vss            vss            0 0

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
* Line drivers and row decoder
* ----------------------------------------------------------------------------

Xcontrol eq wl_en sae cs pre pc pc_b eq_b cs_o cs_b sae_o wl_en_o
+ vdd_line_pc vdd_line_eq vdd_line_cs vdd_line_sae vdd_wordline vss control_driver
Xcontrol_ref sae cs pre pc_full cs_full cs_b_full sae_full
+ vdd_ref_line_pc vdd_ref_line_cs vdd_ref_line_sae vss control_driver_ref
Xdecoder a0 a1 a2 a3 wl_en_o wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd_wordline vss row_decoder

* ----------------------------------------------------------------------------
* Probes into each column
* ----------------------------------------------------------------------------

Vpc_column    pc        pc_column    0
Vpc_b_column  pc_b      pc_b_column  0
Veq_b_column  eq_b      eq_b_column  0
Vcs_column    cs_o      cs_column    0
Vcs_b_column  cs_b      cs_b_column  0
Vsae_column   sae_o     sae_column   0
Vdin_column   din       din_column   0
Vpc_ref       pc_full   pc_ref       0
Vcs_ref       cs_full   cs_ref       0
Vcs_b_ref     cs_b_full cs_b_ref     0
Vsae_ref      sae_full  sae_ref      0
Vdin_ref      din       din_ref      0

* ----------------------------------------------------------------------------
* Columns
* ----------------------------------------------------------------------------

Xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_column pc_b_column eq_b_column cs_column cs_b_column sae_column din_column dout
+ vdd_col_cells vdd_col_pre vdd_col_write vdd_col_data vdd_col_sense vss column
Xref wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_ref cs_ref cs_b_ref sae_ref din_ref dout_ref
+ vdd_ref_cells vdd_ref_pre vdd_ref_write vdd_ref_data vdd_ref_sense vss column_ref

* ----------------------------------------------------------------------------
* The other 15 columns on each line
* ----------------------------------------------------------------------------
* Each line driver serves 16 columns.  A current-controlled source draws 15
* times the current of the probed column from every control line, so each
* driver sees exactly 16 column loads, drawn or estimated, and one sixteenth
* of its supply charge is one column's share.

Fpc_rest      pc        vss Vpc_column   15
Fpc_b_rest    pc_b      vss Vpc_b_column 15
Feq_b_rest    eq_b      vss Veq_b_column 15
Fcs_rest      cs_o      vss Vcs_column   15
Fcs_b_rest    cs_b      vss Vcs_b_column 15
Fsae_rest     sae_o     vss Vsae_column  15
Fpc_ref_rest  pc_full   vss Vpc_ref      15
Fcs_ref_rest  cs_full   vss Vcs_ref      15
Fcs_b_ref_rest cs_b_full vss Vcs_b_ref   15
Fsae_ref_rest sae_full  vss Vsae_ref     15

* The wordlines carry these two columns and 14 others, lumped from their
* pass gates and one column pitch of wire each.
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
