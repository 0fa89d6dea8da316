column_mc bench: every cell written to its inverse and read, with mismatch
* ============================================================================
* column_mc.sp    flips, write time and sense margin under mismatch
* ============================================================================
* The sign-off tool draws one mismatch sample a run.  Both columns are
* preset to a checkerboard by 16 writes after the supply ramp, every cell is
* written to its inverse (accesses 0 to 15) and read back (16 to 31).

.include ../spice/column.spice
.include ../spice/column_ref.spice
.include ../build/netlist/row_decoder.spice
.include ../build/netlist/control_driver.spice
.include ../build/netlist/control_driver_ref.spice
.include ../build/stimulus/mismatch.spice
.include column_fixture.spice

.param vdd=1.4

* No probe current is integrated here, so the trapezoidal rule serves, and
* quiet phases stride up to 1 ns.  KLU takes a third off the CPU time of a
* sample on the extracted decoder and line drivers, with the same figures
* in a nominal run at snfp_1v40_m40C.
.option method=trap
.option klu
.tran 100p {stop_time} 0 1n

.control
save v(vdd) v(sae_o) v(sae_full) v(dout) v(dout_ref) v(xcol.bl) v(xcol.blb) v(xref.bl) v(xref.blb) v(xcol.cvdd)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
foreach node $cell_nodes
  save v($node)
end
run

let failed = 0
meas tran supply find v(vdd) at=access0

* ----------------------------------------------------------------------------
* Cells between the rails at the first access, and flips
* ----------------------------------------------------------------------------

benches/measure/mid_rail $&access0 $&supply

let expected = expected_start
set flip_nodes = ( $reference_nodes )
benches/measure/flips
let ref_flips = read_flips + unselected_flips + write_failures
let expected = expected_start
set flip_nodes = ( $column_nodes )
benches/measure/flips

* ----------------------------------------------------------------------------
* Write time of each inverting write (accesses 0 to 15)
* ----------------------------------------------------------------------------

let write_worst_ns = 0
let k = 0
while k < 16
  let from = access$&k + 14n
  let to = access$&k + 21n
  let qindex = 2 * k + 1
  let qbindex = 2 * k + 2
  set q_node = $column_nodes[$&qindex]
  set qb_node = $column_nodes[$&qbindex]
  * word k starts at k mod 2 and is written to its inverse, so an even
  * word takes qb low and an odd word q
  if k % 2 = 0
    benches/measure/write_time wl$&k $qb_node $q_node $&from $&to $&supply
  else
    benches/measure/write_time wl$&k $q_node $qb_node $&from $&to $&supply
  end
  let k = k + 1
end
let write_ns = write_worst_ns

* ----------------------------------------------------------------------------
* Reads (accesses 16 to 31): sense margin and output
* ----------------------------------------------------------------------------

let sense_worst_mv = 1e6
let read_wrong = 0
let k = 16
while k < 32
  let data = (k - 16 + 1) % 2
  let from = access$&k + 19n
  let to = access$&k + 26n
  let capture = access$&k + 30n
  benches/measure/sense_margin sae_o xcol.bl xcol.blb $&data $&from $&to $&supply
  benches/measure/read_output dout $&capture $&data $&supply
  let k = k + 1
end
let sense_mv = sense_worst_mv
let read_errors = read_wrong

let sense_worst_mv = 1e6
let read_wrong = 0
let k = 16
while k < 32
  let data = (k - 16 + 1) % 2
  let from = access$&k + 19n
  let to = access$&k + 26n
  let capture = access$&k + 30n
  benches/measure/sense_margin sae_full xref.bl xref.blb $&data $&from $&to $&supply
  benches/measure/read_output dout_ref $&capture $&data $&supply
  let k = k + 1
end
let ref_sense_mv = sense_worst_mv
let ref_read_errors = read_wrong

* ----------------------------------------------------------------------------
* Lowest cell supply over the inverting writes
* ----------------------------------------------------------------------------

let cvdd_min_v = -1e30
meas tran cvdd_min_v min v(xcol.cvdd) from=access0 to=access16
if cvdd_min_v = -1e30
  let failed = failed + 1
end

if failed gt 0 or mid_rail_nodes gt 0
  echo "column_mc: $&failed measures failed, $&mid_rail_nodes cell nodes between the rails"
  let write_ns = 1000
  let sense_mv = -1000
  let read_errors = read_errors + 100
  let read_flips = read_flips + 100
  let unselected_flips = unselected_flips + 100
end

print read_flips write_ns unselected_flips sense_mv read_errors
print write_failures cvdd_min_v mid_rail_nodes ref_flips ref_sense_mv ref_read_errors
.endc
.end
