Row decoder bench: wordline rise into 16 columns, three words
* ============================================================================
* row_decoder.sp    wordline rise and unselected wordlines into the array
* ============================================================================

.include ../build/netlist/row_decoder.spice
.include ../spice/array.spice

.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply, ramped from zero
* ----------------------------------------------------------------------------

Vdd vdd 0 PWL(0 0 20n {vdd})
Vss vss 0 0

* ----------------------------------------------------------------------------
* Sequencer stimulus
* ----------------------------------------------------------------------------
* Accesses of eight 5 ns cycles from 30 ns read words 0, 15 and 6, and the
* run stops once the last wordline has fallen.  The address changes at the
* start of cycle 0 and wl_en is high in cycle 3.  The array's lines follow
* the control driver's logic for a read: pc low (precharger on) in idle and
* from the latch's firing just after sense enable, eq_b low in cycles 1 and
* 2, sae_o high in cycle 4, cs low.

Va0     a0    0 PWL(0 0 20n 0 70n 0 70.15n {vdd} 110n {vdd} 110.15n 0)
Va1     a1    0 PWL(0 0 20n 0 70n 0 70.15n {vdd})
Va2     a2    0 PWL(0 0 20n 0 70n 0 70.15n {vdd})
Va3     a3    0 PWL(0 0 20n 0 70n 0 70.15n {vdd} 110n {vdd} 110.15n 0)
Vwl_en  wl_en 0 PWL(0 0 20n 0 45n 0 45.15n {vdd} 50n {vdd} 50.15n 0 85n 0 85.15n {vdd}
+ 90n {vdd} 90.15n 0 125n 0 125.15n {vdd} 130n {vdd} 130.15n 0)

Vpc     pc    0 PWL(0 0 20n 0 30n 0 30.15n {vdd} 50.5n {vdd} 50.65n 0 70n 0 70.15n {vdd}
+ 90.5n {vdd} 90.65n 0 110n 0 110.15n {vdd} 130.5n {vdd} 130.65n 0)
Vpc_b   pc_b  0 PWL(0 0 20n {vdd} 30n {vdd} 30.15n 0 50.5n 0 50.65n {vdd} 70n {vdd}
+ 70.15n 0 90.5n 0 90.65n {vdd} 110n {vdd} 110.15n 0 130.5n 0 130.65n {vdd})
Veq_b   eq_b  0 PWL(0 0 20n {vdd} 35n {vdd} 35.15n 0 45n 0 45.15n {vdd} 75n {vdd} 75.15n 0
+ 85n 0 85.15n {vdd} 115n {vdd} 115.15n 0 125n 0 125.15n {vdd})
Vsae    sae   0 PWL(0 0 20n 0 50n 0 50.15n {vdd} 55n {vdd} 55.15n 0 90n 0 90.15n {vdd}
+ 95n {vdd} 95.15n 0 130n 0 130.15n {vdd} 135n {vdd} 135.15n 0)
Vcs     cs    0 0
Vcs_b   cs_b  0 PWL(0 0 20n {vdd})
Vdin    din   0 0

* ----------------------------------------------------------------------------
* Decoder and array
* ----------------------------------------------------------------------------

Xdecoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 vdd vss row_decoder

Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc pc_b eq_b cs cs_b sae
+ din din din din din din din din din din din din din din din din
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 vdd vss array

* Steps are held to 0.5 ns and the truncation error to trtol=1.  At ss,
* steps held to 0.05, 0.1 and 0.2 ns moved the worst rise by 0.03 ns at
* most, either way, and the default trtol moved the fall by 7% at tt.  KLU
* halves the run, which otherwise goes mostly in factoring the extracted
* array's matrix.
.option method=trap trtol=1 klu
.tran 100p 132n 0 0.5n

.control
save v(vdd) v(wl_en) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
run

let failed = 0
meas tran supply find v(vdd) at=30n
let half = supply / 2

* ----------------------------------------------------------------------------
* Selected wordline: wl_en rise and fall to the wordline's, at half VDD
* ----------------------------------------------------------------------------

set words = ( 0 15 6 )
let n = 0
let rise_worst = 0
let fall_worst = 0
foreach word $words
  let start = 30n + 40n * n
  let stop = start + 40n
  if stop gt 132n
    let stop = 132n
  end
  let en_rise = -1e30
  let en_fall = -1e30
  let wl_rise = -1e30
  let wl_fall = -1e30
  meas tran en_rise when v(wl_en)=$&half rise=1 from=$&start to=$&stop
  meas tran en_fall when v(wl_en)=$&half fall=1 from=$&start to=$&stop
  meas tran wl_rise when v(wl$word)=$&half rise=1 from=$&start to=$&stop
  meas tran wl_fall when v(wl$word)=$&half fall=1 from=$&start to=$&stop
  if en_rise = -1e30 or en_fall = -1e30 or wl_rise = -1e30 or wl_fall = -1e30
    let failed = failed + 1
  else
    let rise = 1e9 * (wl_rise - en_rise)
    let fall = 1e9 * (wl_fall - en_fall)
    echo "word $word: wordline rise $&rise ns, fall $&fall ns after wl_en"
    if rise gt rise_worst
      let rise_worst = rise
    end
    if fall gt fall_worst
      let fall_worst = fall
    end
  end
  let n = n + 1
end

* ----------------------------------------------------------------------------
* Unselected wordlines, largest excursion in each access
* ----------------------------------------------------------------------------

let unselected_worst = 0
let n = 0
foreach word $words
  let start = 30n + 40n * n
  let stop = start + 40n
  if stop gt 132n
    let stop = 132n
  end
  let k = 0
  while k < 16
    if k ne $word
      let high = -1e30
      let low = -1e30
      meas tran high max v(wl$&k) from=$&start to=$&stop
      meas tran low min v(wl$&k) from=$&start to=$&stop
      if high = -1e30 or low = -1e30
        let failed = failed + 1
      else
        if high gt unselected_worst
          let unselected_worst = high
        end
        if -low gt unselected_worst
          let unselected_worst = -low
        end
      end
    end
    let k = k + 1
  end
  let n = n + 1
end

let wordline_rise_ns = rise_worst
let wordline_fall_ns = fall_worst
let unselected_wordline_mv = 1e3 * unselected_worst
let unselected_wordline_pct = 100 * unselected_worst / supply

if failed gt 0
  echo "row_decoder: $&failed measures failed"
  let wordline_rise_ns = 1000
  let unselected_wordline_pct = 1000
end

print wordline_rise_ns wordline_fall_ns unselected_wordline_mv unselected_wordline_pct
.endc
.end
