energy bench: write and read energy of the assisted and reference columns
* ============================================================================
* energy.sp    write and read energy against the reference column
* ============================================================================

.include ../spice/column.spice
.include ../spice/column_ref.spice
.include ../build/netlist/row_decoder.spice
.include ../build/netlist/control_driver.spice
.include ../build/netlist/control_driver_ref.spice
.include ../build/stimulus/flips.spice
.include column_fixture.spice

.param vdd=1.8

* Trapezoidal integration rings on the currents of switched capacitive
* lines, so the probe charges and fast edges are integrated with Gear.  At
* this step and tolerance, halving the step moved the energies by 0.3%.
.option method=gear reltol=1e-4
.tran 50p {stop_time}

.control
save v(vdd) i(vwordline) i(vdin_column)
+ i(vcol_cells) i(vcol_pre) i(vcol_write) i(vcol_data) i(vcol_sense)
+ i(vref_cells) i(vref_pre) i(vref_write) i(vref_data) i(vref_sense)
+ i(vline_pc) i(vline_eq) i(vline_cs) i(vline_sae)
+ i(vref_line_pc) i(vref_line_cs) i(vref_line_sae)
+ i(vpc_column) i(vpc_b_column) i(veq_b_column) i(vcs_column) i(vcs_b_column) i(vsae_column)
+ i(vpc_ref) i(vcs_ref) i(vcs_b_ref) i(vsae_ref) v(sae_column) v(sae_ref)
foreach node $cell_nodes
  save v($node)
end
run

let failed = 0
meas tran supply find v(vdd) at=access0

* ----------------------------------------------------------------------------
* Cells between the rails at the first write
* ----------------------------------------------------------------------------

benches/measure/mid_rail $&access0 $&supply

* ----------------------------------------------------------------------------
* Energy per access of one column, 16 flipping writes then 16 reads
* ----------------------------------------------------------------------------
* Each line driver serves 16 columns, so a column's line energy is one
* sixteenth of what its driver draws.  The wordline and din are the same for
* both columns and are left out.

let joules = 1e15 * supply / 16
let half = 0.5 * supply
foreach first 0 16
  if $first = 0
    set phase = write
  else
    set phase = read
  end
  let from = access$first
  let to = from + 16 * 40n

  foreach column col ref
    let {$phase}_{$column}_core_fj = 0
    foreach part cells pre write data sense
      benches/measure/supply_charge v{$column}_$part $&from $&to
      let {$phase}_{$column}_{$part}_fj = joules * charge
      let {$phase}_{$column}_core_fj = {$phase}_{$column}_core_fj + joules * charge
    end
  end

  let {$phase}_col_lines_fj = 0
  foreach line pc eq cs sae
    benches/measure/supply_charge vline_$line $&from $&to
    let {$phase}_col_line_{$line}_fj = joules * charge / 16
    let {$phase}_col_lines_fj = {$phase}_col_lines_fj + joules * charge / 16
  end
  let {$phase}_ref_lines_fj = 0
  foreach line pc cs sae
    benches/measure/supply_charge vref_line_$line $&from $&to
    let {$phase}_ref_line_{$line}_fj = joules * charge / 16
    let {$phase}_ref_lines_fj = {$phase}_ref_lines_fj + joules * charge / 16
  end

  * Sense pins and sae lines split by the column's own sae: the decision with
  * the SR latch and dout while it is above half VDD, and the precharge of
  * the amplifier's nodes while it is below.
  benches/measure/split_charge vcol_sense sae_column $&half $&from $&to
  let {$phase}_col_sense_decide_fj = joules * charge_above
  let {$phase}_col_sense_precharge_fj = joules * charge_below
  benches/measure/split_charge vref_sense sae_ref $&half $&from $&to
  let {$phase}_ref_sense_decide_fj = joules * charge_above
  let {$phase}_ref_sense_precharge_fj = joules * charge_below
  benches/measure/split_charge vline_sae sae_column $&half $&from $&to
  let {$phase}_col_line_sae_decide_fj = joules * charge_above / 16
  let {$phase}_col_line_sae_precharge_fj = joules * charge_below / 16
  benches/measure/split_charge vref_line_sae sae_ref $&half $&from $&to
  let {$phase}_ref_line_sae_decide_fj = joules * charge_above / 16
  let {$phase}_ref_line_sae_precharge_fj = joules * charge_below / 16

  * charge delivered into each line while it rises, for comparison
  foreach probe pc_column pc_b_column eq_b_column cs_column cs_b_column sae_column pc_ref cs_ref cs_b_ref sae_ref
    benches/measure/rising_charge v$probe $&from $&to
    let {$phase}_rising_{$probe}_fj = joules * charge
  end

  benches/measure/supply_charge vwordline $&from $&to
  let {$phase}_wordline_fj = joules * charge / 16
  benches/measure/rising_charge vdin_column $&from $&to
  let {$phase}_din_fj = joules * charge

  let {$phase}_column_fj = {$phase}_col_core_fj + {$phase}_col_lines_fj
  let {$phase}_reference_fj = {$phase}_ref_core_fj + {$phase}_ref_lines_fj
end

let write_ratio = write_column_fj / write_reference_fj
let vdd_ratio = write_col_core_fj / write_ref_core_fj
let read_fj = read_column_fj
let read_ratio = read_column_fj / read_reference_fj

if failed gt 0 or mid_rail_nodes gt 0
  echo "energy: $&failed measures failed, $&mid_rail_nodes cell nodes between the rails"
  let write_ratio = 1000
  let read_fj = 1e6
  let read_ratio = 1000
end

* ----------------------------------------------------------------------------
* Report, energies per access of one column in fJ
* ----------------------------------------------------------------------------

print write_ratio vdd_ratio read_fj read_ratio mid_rail_nodes
foreach phase write read
  print {$phase}_column_fj {$phase}_reference_fj {$phase}_col_core_fj {$phase}_ref_core_fj
  print {$phase}_col_lines_fj {$phase}_ref_lines_fj {$phase}_wordline_fj {$phase}_din_fj
  foreach column col ref
    foreach part cells pre write data sense
      print {$phase}_{$column}_{$part}_fj
    end
  end
  foreach line pc eq cs sae
    print {$phase}_col_line_{$line}_fj
  end
  foreach line pc cs sae
    print {$phase}_ref_line_{$line}_fj
  end
  foreach column col ref
    print {$phase}_{$column}_sense_decide_fj {$phase}_{$column}_sense_precharge_fj
    print {$phase}_{$column}_line_sae_decide_fj {$phase}_{$column}_line_sae_precharge_fj
  end
  foreach probe pc_column pc_b_column eq_b_column cs_column cs_b_column sae_column pc_ref cs_ref cs_b_ref sae_ref
    print {$phase}_rising_{$probe}_fj
  end
end
.endc
.end
