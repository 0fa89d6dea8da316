column_mc bench: every cell written to its inverse and read, with mismatch
* ============================================================================
* column_mc.sp    flips, write time and sense margin under mismatch
* ============================================================================
* The sign-off tool draws one mismatch sample a run.  Both columns start
* from a checkerboard set by .ic, every cell is written to its inverse
* (accesses 0 to 15) and read back (16 to 31).

.include ../spice/column.spice
.include ../spice/column_ref.spice
.include ../build/netlist/row_decoder.spice
.include ../build/netlist/control_driver.spice
.include ../build/stimulus/flips.spice
.include column_fixture.spice

.param vdd=1.4

* Trapezoidal integration rings on the currents of switched capacitive
* lines, so the probe charges and fast edges are integrated with Gear.
.option method=gear
.tran 100p {stop_time}
.save v(vdd) v(sae_o) v(dout) v(dout_ref) v(xcol.bl) v(xcol.blb) v(xref.bl) v(xref.blb) v(xcol.cvdd)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(xcol.xcell0.q) v(xcol.xcell0.qb) v(xcol.xcell1.q) v(xcol.xcell1.qb) v(xcol.xcell2.q) v(xcol.xcell2.qb) v(xcol.xcell3.q) v(xcol.xcell3.qb)
+ v(xcol.xcell4.q) v(xcol.xcell4.qb) v(xcol.xcell5.q) v(xcol.xcell5.qb) v(xcol.xcell6.q) v(xcol.xcell6.qb) v(xcol.xcell7.q) v(xcol.xcell7.qb)
+ v(xcol.xcell8.q) v(xcol.xcell8.qb) v(xcol.xcell9.q) v(xcol.xcell9.qb) v(xcol.xcell10.q) v(xcol.xcell10.qb) v(xcol.xcell11.q) v(xcol.xcell11.qb)
+ v(xcol.xcell12.q) v(xcol.xcell12.qb) v(xcol.xcell13.q) v(xcol.xcell13.qb) v(xcol.xcell14.q) v(xcol.xcell14.qb) v(xcol.xcell15.q) v(xcol.xcell15.qb)
+ v(xref.xcell0.q) v(xref.xcell0.qb) v(xref.xcell1.q) v(xref.xcell1.qb) v(xref.xcell2.q) v(xref.xcell2.qb) v(xref.xcell3.q) v(xref.xcell3.qb)
+ v(xref.xcell4.q) v(xref.xcell4.qb) v(xref.xcell5.q) v(xref.xcell5.qb) v(xref.xcell6.q) v(xref.xcell6.qb) v(xref.xcell7.q) v(xref.xcell7.qb)
+ v(xref.xcell8.q) v(xref.xcell8.qb) v(xref.xcell9.q) v(xref.xcell9.qb) v(xref.xcell10.q) v(xref.xcell10.qb) v(xref.xcell11.q) v(xref.xcell11.qb)
+ v(xref.xcell12.q) v(xref.xcell12.qb) v(xref.xcell13.q) v(xref.xcell13.qb) v(xref.xcell14.q) v(xref.xcell14.qb) v(xref.xcell15.q) v(xref.xcell15.qb)

.control
run

* Every later vector lives in the linearized plot.
linearize
let step = time[1] - time[0]
meas tran supply find v(vdd) at=access0
let half = supply / 2

* A measure that fails keeps its old value, so each is preset to -1 and a
* failure turns the figures it feeds into failing values.
let failed = 0

* cell nodes by index, since a node name cannot carry a substituted index
let col_q0 = v(xcol.xcell0.q)
let col_qb0 = v(xcol.xcell0.qb)
let ref_state0 = v(xref.xcell0.q) - v(xref.xcell0.qb)
let col_q1 = v(xcol.xcell1.q)
let col_qb1 = v(xcol.xcell1.qb)
let ref_state1 = v(xref.xcell1.q) - v(xref.xcell1.qb)
let col_q2 = v(xcol.xcell2.q)
let col_qb2 = v(xcol.xcell2.qb)
let ref_state2 = v(xref.xcell2.q) - v(xref.xcell2.qb)
let col_q3 = v(xcol.xcell3.q)
let col_qb3 = v(xcol.xcell3.qb)
let ref_state3 = v(xref.xcell3.q) - v(xref.xcell3.qb)
let col_q4 = v(xcol.xcell4.q)
let col_qb4 = v(xcol.xcell4.qb)
let ref_state4 = v(xref.xcell4.q) - v(xref.xcell4.qb)
let col_q5 = v(xcol.xcell5.q)
let col_qb5 = v(xcol.xcell5.qb)
let ref_state5 = v(xref.xcell5.q) - v(xref.xcell5.qb)
let col_q6 = v(xcol.xcell6.q)
let col_qb6 = v(xcol.xcell6.qb)
let ref_state6 = v(xref.xcell6.q) - v(xref.xcell6.qb)
let col_q7 = v(xcol.xcell7.q)
let col_qb7 = v(xcol.xcell7.qb)
let ref_state7 = v(xref.xcell7.q) - v(xref.xcell7.qb)
let col_q8 = v(xcol.xcell8.q)
let col_qb8 = v(xcol.xcell8.qb)
let ref_state8 = v(xref.xcell8.q) - v(xref.xcell8.qb)
let col_q9 = v(xcol.xcell9.q)
let col_qb9 = v(xcol.xcell9.qb)
let ref_state9 = v(xref.xcell9.q) - v(xref.xcell9.qb)
let col_q10 = v(xcol.xcell10.q)
let col_qb10 = v(xcol.xcell10.qb)
let ref_state10 = v(xref.xcell10.q) - v(xref.xcell10.qb)
let col_q11 = v(xcol.xcell11.q)
let col_qb11 = v(xcol.xcell11.qb)
let ref_state11 = v(xref.xcell11.q) - v(xref.xcell11.qb)
let col_q12 = v(xcol.xcell12.q)
let col_qb12 = v(xcol.xcell12.qb)
let ref_state12 = v(xref.xcell12.q) - v(xref.xcell12.qb)
let col_q13 = v(xcol.xcell13.q)
let col_qb13 = v(xcol.xcell13.qb)
let ref_state13 = v(xref.xcell13.q) - v(xref.xcell13.qb)
let col_q14 = v(xcol.xcell14.q)
let col_qb14 = v(xcol.xcell14.qb)
let ref_state14 = v(xref.xcell14.q) - v(xref.xcell14.qb)
let col_q15 = v(xcol.xcell15.q)
let col_qb15 = v(xcol.xcell15.qb)
let ref_state15 = v(xref.xcell15.q) - v(xref.xcell15.qb)
let window = floor(5n / step + 0.5)

* ----------------------------------------------------------------------------
* Cell states at the start and at the end of every access
* ----------------------------------------------------------------------------
* A flip is counted once, when a cell is first seen holding the wrong value;
* what it then holds is expected from there on.  A cell that lost its
* starting value before the first access counts as an unselected flip.

let read_flips = 0
let unselected_flips = 0
let write_failures = 0
let ref_flips = 0
let expected = vector(16) % 2
let ref_expected = vector(16) % 2
let k = -1
while k < 32
  if k lt 0
    let word = -1
    let writing = 0
    let at = floor(access0 / step + 0.5)
  else
    let word = k % 16
    let writing = k lt 16
    let at = floor((access$&k + 39n) / step + 0.5)
  end
  if writing
    let expected[word] = (word + 1) % 2
    let ref_expected[word] = (word + 1) % 2
  end
  let i = 0
  while i < 16
    let q = col_q$&i
    let qb = col_qb$&i
    let state = q[at] gt qb[at]
    if state ne expected[i]
      if writing
        if i = word
          let write_failures = write_failures + 1
        else
          let unselected_flips = unselected_flips + 1
        end
      else
        if k lt 0
          let unselected_flips = unselected_flips + 1
        else
          let read_flips = read_flips + 1
        end
      end
      echo "flip: access $&k cell $&i holds $&state"
      let expected[i] = state
    end
    let difference = ref_state$&i
    let state = difference[at] gt 0
    if state ne ref_expected[i]
      let ref_flips = ref_flips + 1
      let ref_expected[i] = state
    end
    let i = i + 1
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Write time of each inverting write (accesses 0 to 15)
* ----------------------------------------------------------------------------
* Complete once the nodes have crossed and the node written low is under 20%
* of VDD, from the wordline rising through half VDD.  A write that never
* completes within its wordline cycle counts as the whole 5 ns window.

let write_ns = 0
let k = 0
while k < 16
  let word = k
  let data = (word + 1) % 2
  let from = access$&k + 14n
  let to = access$&k + 21n
  let wordline = -1
  meas tran wordline when v(wl$&word)=half rise=1 from=$&from to=$&to
  if wordline lt 0
    let failed = failed + 1
    let wordline = access$&k + 15n
  end
  let low = col_q$&word
  let high = col_qb$&word
  if data = 1
    let low = col_qb$&word
    let high = col_q$&word
  end
  let done = (high gt low) * (low lt 0.2 * supply)
  let first = floor(wordline / step + 0.5)
  let last = first + window
  let pending = window - mean(done[first,last - 1]) * window
  let this_ns = pending * step * 1e9
  if this_ns gt write_ns
    let write_ns = this_ns
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Reads (accesses 16 to 31): sense margin and output
* ----------------------------------------------------------------------------

let sense_mv = 1e6
let ref_sense_mv = 1e6
let read_errors = 0
let ref_read_errors = 0
let k = 16
while k < 32
  let word = k - 16
  let data = (word + 1) % 2
  let sign = 2 * data - 1
  let from = access$&k + 19n
  let to = access$&k + 26n
  let enable = -1
  meas tran enable when v(sae_o)=half rise=1 from=$&from to=$&to
  if enable lt 0
    let failed = failed + 1
    let enable = access$&k + 20n
  end
  let at = floor(enable / step + 0.5)
  let margin = 1000 * sign * (v(xcol.bl)[at] - v(xcol.blb)[at])
  let ref_margin = 1000 * sign * (v(xref.bl)[at] - v(xref.blb)[at])
  if margin lt sense_mv
    let sense_mv = margin
  end
  if ref_margin lt ref_sense_mv
    let ref_sense_mv = ref_margin
  end
  let capture = floor((access$&k + 30n) / step + 0.5)
  if (v(dout)[capture] gt half) ne data
    let read_errors = read_errors + 1
  end
  if (v(dout_ref)[capture] gt half) ne data
    let ref_read_errors = ref_read_errors + 1
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Lowest cell supply over the inverting writes
* ----------------------------------------------------------------------------

let from = floor(access0 / step)
let to = floor(access16 / step)
let cvdd_min_v = vecmin(v(xcol.cvdd)[from,to])

if failed gt 0
  echo "column_mc: $&failed measures failed"
  let write_ns = 1000
  let sense_mv = -1000
  let read_errors = read_errors + failed
end

print read_flips write_ns unselected_flips sense_mv read_errors
print write_failures cvdd_min_v ref_flips ref_sense_mv ref_read_errors
.endc
.end
