column bench: reads after opposite data, after idle, and with an early sense enable
* ============================================================================
* column.sp    both polarities read after opposite data and idle
* ============================================================================

.include ../spice/column.spice
.include ../spice/column_ref.spice
.include ../build/netlist/row_decoder.spice
.include ../build/netlist/control_driver.spice
.include ../build/netlist/control_driver_ref.spice
.include ../build/stimulus/column.spice
.include column_fixture.spice

.param vdd=1.8

* No probe current is integrated here, so the trapezoidal rule serves.  Steps
* are held to 0.2 ns and the truncation error to trtol=1, because the default
* 1 ns stride moved the access time at ss by up to 0.4 ns (doc/failures.rst,
* entry 13).
.option method=trap trtol=1
.tran 100p {stop_time} 0 0.2n

.control
save v(vdd) v(wl3) v(wl12) v(sae_o) v(sae_full) v(eq_b) v(cs_o) v(pc) v(dout) v(dout_ref)
+ v(xcol.bl) v(xcol.blb) v(xref.bl) v(xref.blb) v(xcol.cvdd)
foreach node $cell_nodes
  save v($node)
end
run

* waveforms for the datasheet's plots (make plots), kept in the run folder
wrdata waves.txt v(wl3) v(wl12) v(xcol.bl) v(xcol.blb) v(xcol.cvdd) v(sae_o) v(dout)

let failed = 0
meas tran supply find v(vdd) at=access0
let half = supply / 2

* ----------------------------------------------------------------------------
* Cells between the rails at the first access
* ----------------------------------------------------------------------------

benches/measure/mid_rail $&access0 $&supply

* ----------------------------------------------------------------------------
* Reads: access 2 word 3 (0), 3 word 12 (1), 4 word 3 (0), 5 word 12 (1)
* ----------------------------------------------------------------------------
* Access 2 follows the write of the opposite data, 3 and 4 follow a read of
* the opposite data, and 5 follows 200 ns of idle after a read of 0.  Access
* 6 raises sense enable with the wordline; its output is printed and not
* counted, since only the cells must survive it.  Access 7 reads word 12.

let read_errors = 0
let ref_read_errors = 0
let n = 2
while n < 8
  let start = access$&n
  let from = start + 14n
  let to = start + 39n
  let capture = start + 30n
  let data = n % 2
  let word = 3 + 9 * (n % 2)

  let read_wrong = 0
  benches/measure/read_output dout $&capture $&data $&supply
  let column_wrong = read_wrong
  let read_wrong = 0
  benches/measure/read_output dout_ref $&capture $&data $&supply
  if n = 6
    let early_read_errors = column_wrong
  else
    let read_errors = read_errors + column_wrong
    let ref_read_errors = ref_read_errors + read_wrong
  end

  * bitline differentials in the sense of the data
  let sense_worst_mv = 1e6
  benches/measure/sense_margin wl$&word xcol.bl xcol.blb $&data $&from $&to $&supply
  let at_wordline = sense_read_mv
  benches/measure/sense_margin sae_o xcol.bl xcol.blb $&data $&from $&to $&supply
  let at_sense = sense_read_mv
  benches/measure/sense_margin sae_full xref.bl xref.blb $&data $&from $&to $&supply
  echo "read $&n data $&data: $&at_wordline mV at wordline rise, $&at_sense mV at sense enable, reference $&sense_read_mv mV"
  let wordline_mv_$&n = at_wordline
  let sense_mv_$&n = at_sense
  let n = n + 1
end

* ----------------------------------------------------------------------------
* Flips over the whole run
* ----------------------------------------------------------------------------

let expected = expected_start
set flip_nodes = ( $column_nodes )
benches/measure/flips
let column_flips = read_flips + unselected_flips + write_failures

* ----------------------------------------------------------------------------
* Access time, wordline rise to dout at half VDD towards the new value
* ----------------------------------------------------------------------------

let access_worst_ns = 0
let from = access3 + 14n
let to = access3 + 39n
benches/measure/access_time wl12 dout rise $&from $&to $&supply
let access_rise_ns = access_read_ns
let from = access4 + 14n
let to = access4 + 39n
benches/measure/access_time wl3 dout fall $&from $&to $&supply
let access_fall_ns = access_read_ns
let access_ns = access_worst_ns

let access_worst_ns = 0
let from = access5 + 14n
let to = access5 + 39n
benches/measure/access_time wl12 dout rise $&from $&to $&supply
let idle_access_ns = access_read_ns

let access_worst_ns = 0
let from = access3 + 14n
let to = access3 + 39n
benches/measure/access_time wl12 dout_ref rise $&from $&to $&supply
let from = access4 + 14n
let to = access4 + 39n
benches/measure/access_time wl3 dout_ref fall $&from $&to $&supply
let ref_access_ns = access_worst_ns

* ----------------------------------------------------------------------------
* Precharger latch against the wordline in the read after the opposite data
* ----------------------------------------------------------------------------

let from = access3 + 19n
let to = access3 + 26n
let wordline_off = -1e30
let latch_on = -1e30
meas tran wordline_off when v(wl12)=0.1*supply fall=1 from=$&from to=$&to
meas tran latch_on when v(pc)=0.9*supply fall=1 from=$&from to=$&to
let latch_after_wordline_ns = 1e9 * (latch_on - wordline_off)
if wordline_off = -1e30 or latch_on = -1e30
  let failed = failed + 1
end

* ----------------------------------------------------------------------------
* Equalizer against write driver: time with eq_b low and cs_o high
* ----------------------------------------------------------------------------

let overlap = (v(eq_b) lt half) * (v(cs_o) gt half)
let overlap_s = -1e30
meas tran overlap_s integ overlap from=access0 to=access2
let overlap_ps = 1e12 * overlap_s
if overlap_s = -1e30
  let failed = failed + 1
end

let wordline_mv_after_opposite = wordline_mv_3
let wordline_mv_after_idle = wordline_mv_5
let sense_mv_after_opposite = sense_mv_3
let sense_mv_after_idle = sense_mv_5

if failed gt 0
  echo "column: $&failed measures failed"
  let access_ns = 1000
  let read_errors = read_errors + 100
  let ref_read_errors = ref_read_errors + 100
  let latch_after_wordline_ns = -1000
  let column_flips = column_flips + 100
end

print access_ns access_rise_ns access_fall_ns idle_access_ns ref_access_ns
print read_errors ref_read_errors early_read_errors column_flips mid_rail_nodes
print overlap_ps latch_after_wordline_ns
print wordline_mv_after_opposite wordline_mv_after_idle sense_mv_after_opposite sense_mv_after_idle
.endc
.end
