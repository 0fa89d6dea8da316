Row decoder bench: wordline rise into 16 columns, four words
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
* Accesses of eight 5 ns cycles from 40 ns read words 0, 15, 6 and 9, so
* every address bit flips at each access.  The address changes at the start
* of cycle 0 and wl_en is high in cycle 3.  The array's lines follow the
* control driver's logic for a read: pc low (precharger on) in idle and
* from the latch's firing just after sense enable, eq_b low in cycles 1
* and 2, sae_o high in cycle 4, cs low.

Va0    a0    0 PWL(0 0 20n 0 80n 0 80.15n {vdd} 120n {vdd} 120.15n 0 160n 0 160.15n {vdd})
Va1    a1    0 PWL(0 0 20n 0 80n 0 80.15n {vdd} 160n {vdd} 160.15n 0)
Va2    a2    0 PWL(0 0 20n 0 80n 0 80.15n {vdd} 160n {vdd} 160.15n 0)
Va3    a3    0 PWL(0 0 20n 0 80n 0 80.15n {vdd} 120n {vdd} 120.15n 0 160n 0 160.15n {vdd})
Vwl_en wl_en 0 PWL(0 0 20n 0 55n 0 55.15n {vdd} 60n {vdd} 60.15n 0 95n 0 95.15n {vdd}
+ 100n {vdd} 100.15n 0 135n 0 135.15n {vdd} 140n {vdd} 140.15n 0 175n 0 175.15n {vdd}
+ 180n {vdd} 180.15n 0)

Vpc    pc    0 PWL(0 0 20n 0 40n 0 40.15n {vdd} 60.5n {vdd} 60.65n 0 80n 0 80.15n {vdd}
+ 100.5n {vdd} 100.65n 0 120n 0 120.15n {vdd} 140.5n {vdd} 140.65n 0 160n 0 160.15n {vdd}
+ 180.5n {vdd} 180.65n 0)
Vpc_b  pc_b  0 PWL(0 0 20n {vdd} 40n {vdd} 40.15n 0 60.5n 0 60.65n {vdd} 80n {vdd}
+ 80.15n 0 100.5n 0 100.65n {vdd} 120n {vdd} 120.15n 0 140.5n 0 140.65n {vdd} 160n {vdd}
+ 160.15n 0 180.5n 0 180.65n {vdd})
Veq_b  eq_b  0 PWL(0 0 20n {vdd} 45n {vdd} 45.15n 0 55n 0 55.15n {vdd} 85n {vdd} 85.15n 0
+ 95n 0 95.15n {vdd} 125n {vdd} 125.15n 0 135n 0 135.15n {vdd} 165n {vdd} 165.15n 0 175n 0
+ 175.15n {vdd})
Vsae   sae   0 PWL(0 0 20n 0 60n 0 60.15n {vdd} 65n {vdd} 65.15n 0 100n 0 100.15n {vdd}
+ 105n {vdd} 105.15n 0 140n 0 140.15n {vdd} 145n {vdd} 145.15n 0 180n 0 180.15n {vdd}
+ 185n {vdd} 185.15n 0)
Vcs    cs    0 0
Vcs_b  cs_b  0 PWL(0 0 20n {vdd})
Vdin   din   0 0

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

* As in the column bench: steps held to 0.2 ns, truncation error to trtol=1.
.option method=trap trtol=1
.tran 100p 185n 0 0.2n

.control
save v(vdd) v(wl_en) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
run

let failed = 0
meas tran supply find v(vdd) at=40n
let half = supply / 2

* ----------------------------------------------------------------------------
* Selected wordline: wl_en rise and fall to the wordline's, at half VDD
* ----------------------------------------------------------------------------

set words = ( 0 15 6 9 )
let n = 0
let rise_worst = 0
let fall_worst = 0
foreach word $words
  let start = 40n + 40n * n
  let stop = start + 40n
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
  let start = 40n + 40n * n
  let stop = start + 40n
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
