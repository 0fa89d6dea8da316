energy bench: write and read energy of the assisted and reference columns
* ============================================================================
* energy.sp    write and read energy against the reference column
* ============================================================================

.include ../spice/column.spice
.include ../spice/column_ref.spice
.include ../build/netlist/row_decoder.spice
.include ../build/netlist/control_driver.spice
.include ../build/stimulus/flips.spice
.include column_fixture.spice

.param vdd=1.8

* Trapezoidal integration rings on the currents of switched capacitive
* lines, so the probe charges and fast edges are integrated with Gear.
.option method=gear
.tran 50p {stop_time}
.save v(vdd) i(vcolumn) i(vreference) i(vdecoder) i(vdd)
+ i(vpc_column) i(vpc_b_column) i(veq_b_column) i(vcs_column) i(vcs_b_column) i(vsae_column)
+ i(vpc_ref) i(vcs_ref) i(vsae_ref) i(vdin_column) i(vdin_ref)

.control
run
meas tran supply find v(vdd) at=access0

* ----------------------------------------------------------------------------
* Charge into each control line while it rises
* ----------------------------------------------------------------------------
* A probe's current is positive into the column; the falling half of a line's
* swing returns charge to ground and costs the supply nothing.

foreach line pc_column pc_b_column eq_b_column cs_column cs_b_column sae_column pc_ref cs_ref sae_ref din_column din_ref
  let into_$line = i(v$line) * (i(v$line) gt 0)
end

* ----------------------------------------------------------------------------
* Sums over the 16 flipping writes (accesses 0 to 15) and the 16 reads
* ----------------------------------------------------------------------------
* Supply currents flow out of the source's positive node, so they enter
* negative.

foreach first 0 16
  if $first = 0
    set phase = write
  else
    set phase = read
  end
  let from = access$first
  let to = from + 16 * 40n
  meas tran q_column integ i(vcolumn) from=$&from to=$&to
  meas tran q_reference integ i(vreference) from=$&from to=$&to
  meas tran q_decoder integ i(vdecoder) from=$&from to=$&to
  let lines_column = 0
  foreach line pc_column pc_b_column eq_b_column cs_column cs_b_column sae_column
    meas tran q_line integ into_$line from=$&from to=$&to
    let {$phase}_$line = supply * q_line / 16
    let lines_column = lines_column + q_line
  end
  let lines_reference = 0
  foreach line pc_ref cs_ref sae_ref
    meas tran q_line integ into_$line from=$&from to=$&to
    let {$phase}_$line = supply * q_line / 16
    let lines_reference = lines_reference + q_line
  end
  meas tran q_din integ into_din_column from=$&from to=$&to
  let {$phase}_column_fj = 1e15 * supply * (lines_column - q_column) / 16
  let {$phase}_reference_fj = 1e15 * supply * (lines_reference - q_reference) / 16
  let {$phase}_vdd_ratio = q_column / q_reference
  let {$phase}_lines_column_fj = 1e15 * supply * lines_column / 16
  let {$phase}_lines_reference_fj = 1e15 * supply * lines_reference / 16
  * the decoder drives 16 columns, so one column takes a sixteenth
  let {$phase}_wordline_fj = -1e15 * supply * q_decoder / 16 / 16
  let {$phase}_din_fc = 1e15 * q_din / 16
end

let write_ratio = write_column_fj / write_reference_fj
let vdd_ratio = write_vdd_ratio
let read_fj = read_column_fj
let read_ratio = read_column_fj / read_reference_fj
let read_reference_fj = read_reference_fj

* ----------------------------------------------------------------------------
* Report, energies per access of one column in fJ
* ----------------------------------------------------------------------------

print write_ratio vdd_ratio read_fj read_ratio
print write_column_fj write_reference_fj write_lines_column_fj write_lines_reference_fj
print read_column_fj read_reference_fj read_vdd_ratio
print write_wordline_fj write_din_fc read_wordline_fj
foreach line pc_column pc_b_column eq_b_column cs_column cs_b_column sae_column pc_ref cs_ref sae_ref
  let write_{$line}_fj = 1e15 * write_$line
  let read_{$line}_fj = 1e15 * read_$line
  print write_{$line}_fj read_{$line}_fj
end
.endc
.end
