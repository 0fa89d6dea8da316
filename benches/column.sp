column bench: reads after opposite data and after idle
* ============================================================================
* column.sp    both polarities read after opposite data and idle
* ============================================================================

.include ../spice/column.spice
.include ../spice/column_ref.spice
.include ../build/netlist/row_decoder.spice
.include ../build/netlist/control_driver.spice
.include ../build/stimulus/column.spice
.include column_fixture.spice

.param vdd=1.8

* Trapezoidal integration rings on the currents of switched capacitive
* lines, so the probe charges and fast edges are integrated with Gear.
.option method=gear
.tran 50p {stop_time}
.save v(wl3) v(wl12) v(sae_o) v(eq_b) v(cs_o) v(dout) v(dout_ref) v(vdd)
+ v(xcol.bl) v(xcol.blb) v(xref.bl) v(xref.blb)

.control
run
meas tran supply find v(vdd) at=access0
let half = supply / 2

* ----------------------------------------------------------------------------
* Reads: access 2 word 3 (0), 3 word 12 (1), 4 word 3 (0), 5 word 12 (1)
* ----------------------------------------------------------------------------
* Access 2 follows the write of the opposite data, 3 and 4 follow a read of
* the opposite data, and 5 follows 200 ns of idle after a read of 0.

let read_errors = 0
let ref_read_errors = 0
let n = 2
while n < 6
  let start = access$&n
  let from = start + 14n
  let to = start + 21n
  let capture = start + 30n
  let expected = n % 2
  * a failed measure keeps its old value, so both are preset
  let twl = -1
  let tsae = -1
  if expected = 1
    meas tran twl when v(wl12)=half rise=1 from=$&from to=$&to
  else
    meas tran twl when v(wl3)=half rise=1 from=$&from to=$&to
  end
  meas tran tsae when v(sae_o)=half rise=1 from=$&from to=$&capture
  if twl lt 0 or tsae lt 0
    echo "column: read $&n has no wordline or sense enable edge"
    let read_errors = read_errors + 1
    let twl = start + 15n
    let tsae = start + 20n
  end
  meas tran bl_wl find v(xcol.bl) at=twl
  meas tran blb_wl find v(xcol.blb) at=twl
  meas tran bl_sae find v(xcol.bl) at=tsae
  meas tran blb_sae find v(xcol.blb) at=tsae
  meas tran ref_bl_sae find v(xref.bl) at=tsae
  meas tran ref_blb_sae find v(xref.blb) at=tsae
  meas tran dout_capture find v(dout) at=$&capture
  meas tran ref_capture find v(dout_ref) at=$&capture
  if (dout_capture gt half) ne expected
    let read_errors = read_errors + 1
  end
  if (ref_capture gt half) ne expected
    let ref_read_errors = ref_read_errors + 1
  end
  let sign = 2 * expected - 1
  let wl_mv = 1000 * (bl_wl - blb_wl)
  let sae_mv = 1000 * sign * (bl_sae - blb_sae)
  let ref_sae_mv = 1000 * sign * (ref_bl_sae - ref_blb_sae)
  echo "read $&n expected $&expected: bl $&bl_wl blb $&blb_wl at wordline rise, differential $&sae_mv mV at sense enable (reference $&ref_sae_mv mV)"
  let wl_mv_$&n = wl_mv
  let sae_mv_$&n = sae_mv
  let twl_$&n = twl
  let bl_wl_$&n = bl_wl
  let blb_wl_$&n = blb_wl
  let bl_sae_$&n = bl_sae
  let blb_sae_$&n = blb_sae
  let n = n + 1
end

* ----------------------------------------------------------------------------
* Access time, wordline rise to dout at half VDD towards the new value
* ----------------------------------------------------------------------------

let to = access3 + 40n
meas tran dout_rise when v(dout)=half rise=1 from=twl_3 to=$&to
meas tran ref_rise when v(dout_ref)=half rise=1 from=twl_3 to=$&to
let to = access4 + 40n
meas tran dout_fall when v(dout)=half fall=1 from=twl_4 to=$&to
meas tran ref_fall when v(dout_ref)=half fall=1 from=twl_4 to=$&to
let to = access5 + 40n
meas tran dout_idle when v(dout)=half rise=1 from=twl_5 to=$&to

let access_rise_ns = 1e9 * (dout_rise - twl_3)
let access_fall_ns = 1e9 * (dout_fall - twl_4)
if access_fall_ns gt access_rise_ns
  let access_ns = access_fall_ns
else
  let access_ns = access_rise_ns
end
let idle_access_ns = 1e9 * (dout_idle - twl_5)
let ref_access_ns = 1e9 * (ref_rise - twl_3)
if 1e9 * (ref_fall - twl_4) gt ref_access_ns
  let ref_access_ns = 1e9 * (ref_fall - twl_4)
end

* ----------------------------------------------------------------------------
* Equalizer against write driver: time with eq_b low and cs_o high
* ----------------------------------------------------------------------------

let overlap = (v(eq_b) lt half) * (v(cs_o) gt half)
meas tran overlap_s integ overlap from=access0 to=access2
let overlap_ps = 1e12 * overlap_s

let wordline_mv_after_opposite = wl_mv_3
let wordline_mv_after_idle = wl_mv_5
let sense_mv_after_opposite = sae_mv_3
let sense_mv_after_idle = sae_mv_5

* bitline levels of the read after the opposite data and of the read after idle
let bl_at_wordline_v = bl_wl_3
let blb_at_wordline_v = blb_wl_3
let bl_at_sense_v = bl_sae_3
let blb_at_sense_v = blb_sae_3
let bl_at_wordline_after_idle_v = bl_wl_5
let blb_at_wordline_after_idle_v = blb_wl_5
let bl_at_sense_after_idle_v = bl_sae_5
let blb_at_sense_after_idle_v = blb_sae_5

print access_ns access_rise_ns access_fall_ns idle_access_ns ref_access_ns
print read_errors ref_read_errors overlap_ps
print wordline_mv_after_opposite wordline_mv_after_idle sense_mv_after_opposite sense_mv_after_idle
print bl_at_wordline_v blb_at_wordline_v bl_at_sense_v blb_at_sense_v
print bl_at_wordline_after_idle_v blb_at_wordline_after_idle_v bl_at_sense_after_idle_v blb_at_sense_after_idle_v
.endc
.end
