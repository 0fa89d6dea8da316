#!/usr/bin/env tclsh
# ============================================================================
# model.tcl    model parameters from block runs, model against transistors
# ============================================================================
# usage: tclsh benches/model.tcl                   (a command bench of signoff)
#        tclsh benches/model.tcl STEP ARGUMENTS...  (one measurement step on
#                                                    given data, see Steps)

set root [pwd]

set cycle   5e-9
set edge    150e-12
set ramp    20e-9
set first   60e-9
set access  40e-9

# Each line driver serves 16 columns, and each wordline crosses 16 columns.
# The columns not simulated are lumped on the wordline at 1.71 fF each, the
# estimate that the column benches use.
set columns     16
set wordline_ff 1.71

# ----------------------------------------------------------------------------
# Files and runs
# ----------------------------------------------------------------------------

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc spit {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# The kit's models need the hsa compatibility mode, and one thread keeps a
# run's rounding independent of the scheduling.
proc spice_init {} {
    spit [file join $::folder .spiceinit] [join [list \
        "set num_threads=1" \
        "set ngbehavior=hsa" \
        "set ng_nomodcheck" \
        "set norefvalue" \
        "set numdgt=10" \
        "setcs sourcepath = ( \$sourcepath '$::root' )"] \n]\n
}

# A header at another supply, for the minimum-supply search
proc header_at {supply} {
    set text [slurp $::header]
    set count [regsub -all -line {^\.param vdd=\S+$} $text ".param vdd=$supply" text]
    if {$count != 1} {
        error "expected one .param vdd line in $::header, found $count"
    }
    set path [file join $::folder header_[format %.2f $supply].spice]
    spit $path $text
    return $path
}

proc simulate {name text} {
    set deck [file join $::folder $name.sp]
    spit $deck $text
    set here [pwd]
    cd $::folder
    set status [catch {exec ngspice -b $name.sp 2>@1} log]
    cd $here
    spit [file join $::folder $name.log] $log
    if {$status} {
        error "ngspice failed on $name, see [file join $::folder $name.log]"
    }
    if {[regexp -line {^Error.*$} $log line]} {
        error "$name: $line, see [file join $::folder $name.log]"
    }
    if {[figure $log failed] != 0} {
        error "$name: [figure $log failed] measures failed, see [file join $::folder $name.log]"
    }
    return $log
}

# Exactly one value of NAME must be printed, as a number.
proc figure {log name} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp "^$name\\s*=\\s*(\\S+)\\s*\$" [string trim $line] -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "expected one value of $name, found [llength $found]"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Phase sources on the cycle table
# ----------------------------------------------------------------------------
# Accesses are {write WORD DATA}, {read WORD} and {sense WORD}.  A sense is a
# read without equalization, for the sense path run, whose bitlines are set
# by the bench.

proc levels {accesses} {
    set rows {}
    set data 0
    foreach item $accesses {
        lassign $item kind word value
        if {$kind eq "write"} { set data $value }
        for {set n 0} {$n < 8} {incr n} {
            set eq  [expr {($n == 1 || $n == 2) && $kind ne "sense"}]
            set wl  [expr {$n == 3}]
            set cs  [expr {$n == 3 && $kind eq "write"}]
            set sae [expr {$n == 4 && $kind ne "write"}]
            set pre [expr {$n >= 5}]
            lappend rows [dict create eq $eq wl_en $wl sae $sae cs $cs pre $pre \
                a0 [expr {$word & 1}] a1 [expr {($word >> 1) & 1}] \
                a2 [expr {($word >> 2) & 1}] a3 [expr {($word >> 3) & 1}] din $data]
        }
    }
    return $rows
}

proc nanoseconds {seconds} {
    set text [format %.3f [expr {$seconds * 1e9}]]
    return "[string trimright [string trimright $text 0] .]n"
}

proc pwl {name points} {
    set line "V$name ${name}_src 0 PWL("
    set out {}
    foreach {time value} $points {
        set pair "$time $value "
        if {[string length $line] + [string length $pair] > 100} {
            lappend out [string trimright $line]
            set line "+ "
        }
        append line $pair
    }
    lappend out "[string trimright $line])"
    return [join $out \n]
}

# Reset holds pre high while the supply ramps.
proc stimulus {accesses} {
    global cycle edge first ramp
    set rows [levels $accesses]
    set out {}
    foreach name {eq wl_en sae cs pre a0 a1 a2 a3 din} {
        set now [expr {$name eq "pre"}]
        set level [expr {$now ? "{vdd}" : "0"}]
        set points [list 0 0 [nanoseconds $ramp] $level]
        set n 0
        foreach row $rows {
            set value [dict get $row $name]
            if {$value != $now} {
                set start [expr {$first + $n * $cycle}]
                lappend points [nanoseconds $start] [expr {$now ? "{vdd}" : "0"}]
                lappend points [nanoseconds [expr {$start + $edge}]] [expr {$value ? "{vdd}" : "0"}]
                set now $value
            }
            incr n
        }
        lappend out [pwl $name $points]
    }
    return [join $out \n]
}

# ----------------------------------------------------------------------------
# Circuit pieces
# ----------------------------------------------------------------------------

proc supplies {} {
    set out {}
    foreach {name node} {
        Vdd vdd  Vwordline vdd_wordline  Vcol_cells vdd_cells  Vcol_pre vdd_pre
        Vcol_write vdd_write  Vcol_data vdd_data  Vcol_sense vdd_sense
        Vline_pc vdd_line_pc  Vline_eq vdd_line_eq  Vline_cs vdd_line_cs
        Vline_sae vdd_line_sae
    } {
        lappend out [format "%-11s %-13s 0 PWL(0 0 20n {vdd})" $name $node]
    }
    lappend out "Vss         vss           0 0"
    foreach signal {eq wl_en sae cs pre a0 a1 a2 a3 din} {
        lappend out "R$signal ${signal}_src $signal 1k"
    }
    return [join $out \n]
}

proc drivers {} {
    return "Xcontrol eq wl_en sae cs pre pc pc_b eq_b cs_o cs_b sae_o wl_en_o
+ vdd_line_pc vdd_line_eq vdd_line_cs vdd_line_sae vdd_wordline vss control_driver
Xdecoder a0 a1 a2 a3 wl_en_o wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd_wordline vss row_decoder"
}

# COUNT columns on the lines; the first is probed, and a current-controlled
# source draws the share of the columns not simulated from every line.
# WORDLINES is a list of 16 nodes.
proc columns {count wordlines} {
    set out {}
    set lines {pc pc_b eq_b cs_o cs_b sae_o}
    foreach line $lines {
        lappend out "V${line}_probe $line ${line}_column 0"
    }
    lappend out "Vdin_probe din din_column 0"
    set rest [expr {$::columns - $count}]
    if {$rest > 0} {
        foreach line $lines {
            lappend out "F${line}_rest $line vss V${line}_probe $rest"
        }
    }
    for {set n 0} {$n < $count} {incr n} {
        set ports [lmap line $lines {expr {$n == 0 ? "${line}_column" : $line}}]
        lappend out "Xcol$n [join $wordlines] [join $ports] din_column dout$n
+ vdd_cells vdd_pre vdd_write vdd_data vdd_sense vss column"
        lappend out "Cdout$n dout$n vss 2f"
    }
    return [join $out \n]
}

proc wordline_loads {count} {
    set farads [format %.3gf [expr {($::columns - $count) * $::wordline_ff}]]
    set out {}
    for {set word 0} {$word < 16} {incr word} {
        lappend out "Cwl${word}_rest wl$word vss $farads"
    }
    return [join $out \n]
}

proc wordlines {} {
    set out {}
    for {set word 0} {$word < 16} {incr word} { lappend out wl$word }
    return $out
}

# Starting checkerboard (odd words hold 1), or its inverse, by .ic from a rail
proc cells {column {inverse 0}} {
    set out {}
    for {set word 0} {$word < 16} {incr word} {
        set one [expr {($word + $inverse) % 2}]
        set high [expr {$one ? "q" : "qb"}]
        set low  [expr {$one ? "qb" : "q"}]
        lappend out ".ic v($column.xcell${word}_$high)=0.3 v($column.xcell${word}_$low)=0"
    }
    return [join $out \n]
}

proc deck {title body} {
    return "$title
.include $::header
.include $::netlist

$body
.end
"
}

proc access_start {n} {
    return [nanoseconds [expr {$::first + $n * $::access}]]
}

# ----------------------------------------------------------------------------
# Block run: line driver and row decoder, wl_en to the wordline
# ----------------------------------------------------------------------------
# Words 3 and 12 are read in turn, and the worse of the two is kept.  Steps
# and truncation error are held here and in the column run as in the column
# bench.

proc decoder_run {} {
    set control {}
    foreach {n word} {0 3 1 12} {
        set from [nanoseconds [expr {$::first + $n * $::access + 14e-9}]]
        set to   [nanoseconds [expr {$::first + $n * $::access + 24e-9}]]
        append control "
let en_rise = -1e30
let en_fall = -1e30
let wl_rise = -1e30
let wl_fall = -1e30
meas tran en_rise when v(wl_en)=half rise=1 from=$from to=$to
meas tran en_fall when v(wl_en)=half fall=1 from=$from to=$to
meas tran wl_rise when v(wl$word)=half rise=1 from=$from to=$to
meas tran wl_fall when v(wl$word)=half fall=1 from=$from to=$to
if en_rise = -1e30 or en_fall = -1e30 or wl_rise = -1e30 or wl_fall = -1e30
  let failed = failed + 1
else
  let rise_ns = 1e9 * (wl_rise - en_rise)
  let fall_ns = 1e9 * (wl_fall - en_fall)
  if rise_ns gt wordline_rise_ns
    let wordline_rise_ns = rise_ns
  end
  if fall_ns gt wordline_fall_ns
    let wordline_fall_ns = fall_ns
  end
end
"
    }
    set log [simulate decoder [deck "model decoder: wl_en through the line driver and row decoder" "
[supplies]
[stimulus {{read 3} {read 12}}]
[drivers]
[columns 1 [wordlines]]
[wordline_loads 1]
[cells xcol0]

.option method=trap trtol=1
.tran 100p 145n 0 0.2n

.control
save v(vdd) v(wl_en) v(wl3) v(wl12)
run
let failed = 0
meas tran supply find v(vdd) at=50n
let half = 0.5 * supply
let wordline_rise_ns = 0
let wordline_fall_ns = 0
$control
print wordline_rise_ns wordline_fall_ns failed
.endc"]]
    return [list [figure $log wordline_rise_ns] [figure $log wordline_fall_ns]]
}

# ----------------------------------------------------------------------------
# Block run: bitline development from the cell read current
# ----------------------------------------------------------------------------
# Three idle columns take pc, pc_b and eq_b from bench sources on the cycle
# table.  Bench switches set each pair to the rails of the opposite data
# until 24.5 ns, the precharger latches it from 25 ns to 35 ns, and the
# column's own equalizer shares it from 40 ns to 50 ns, so the pair starts
# where the equalizer leaves it.  In the first two columns word 12 holds 0
# and 1 and its wordline rises at 55 ns and falls at 60 ns, each edge late
# by the decoder's delay.  The third takes 5 uA into bl for 1 ns once the
# equalizer is off, and its bitline capacitance is that charge over the step
# of bl against blb; blb sees the same leakage, so the difference cancels it.

proc bitline_run {rise_ns fall_ns} {
    set grounded [lrepeat 16 vss]
    set read [lreplace $grounded 12 12 wl12]
    set wl_on  [nanoseconds [expr {55e-9 + $rise_ns * 1e-9}]]
    set wl_up  [nanoseconds [expr {55.15e-9 + $rise_ns * 1e-9}]]
    set wl_off [nanoseconds [expr {60e-9 + $fall_ns * 1e-9}]]
    set wl_low [nanoseconds [expr {60.15e-9 + $fall_ns * 1e-9}]]
    set body "
Vdd      vdd      0 PWL(0 0 20n {vdd})
Vss      vss      0 0
Vrail    rail     0 PWL(0 0 20n {vdd})
Vhold    hold     0 PWL(0 1 24.5n 1 24.51n 0)
Vwl      wl_src   0 PWL(0 0 $wl_on 0 $wl_up {vdd} $wl_off {vdd} $wl_low 0)
Vpc      pc_src   0 PWL(0 0 20n {vdd} 25n {vdd} 25.15n 0 35n 0 35.15n {vdd})
Vpc_b    pc_b_src 0 PWL(0 0 25n 0 25.15n {vdd} 35n {vdd} 35.15n 0)
Veq_b    eq_b_src 0 PWL(0 0 20n {vdd} 40n {vdd} 40.15n 0 50n 0 50.15n {vdd})
Vcs_b    cs_b_src 0 PWL(0 0 20n {vdd})
Rwl      wl_src   wl12 1k
Rpc      pc_src   pc   1k
Rpc_b    pc_b_src pc_b 1k
Req_b    eq_b_src eq_b 1k
Rcs_b    cs_b_src cs_b 1k
Iprobe   0 xcol2.bl PWL(0 0 51n 0 51.05n 5u 52.05n 5u 52.1n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=10k roff=1e12
"
    # column 0 reads 0 (bl falls) after data 1, column 1 the reverse
    foreach n {0 1 2} {
        set wl [expr {$n < 2 ? $read : $grounded}]
        set bl_rail  [expr {$n == 1 ? "vss" : "rail"}]
        set blb_rail [expr {$n == 1 ? "rail" : "vss"}]
        append body "Xcol$n [join $wl] pc pc_b eq_b vss cs_b vss vss dout$n vdd vdd vdd vdd vdd vss column
Cdout$n dout$n vss 2f
Shold${n}a xcol$n.bl  $bl_rail  hold 0 hold_switch
Shold${n}b xcol$n.blb $blb_rail hold 0 hold_switch
[cells xcol$n [expr {$n == 1}]]
"
    }
    append body "
.option method=trap
.tran 20p [nanoseconds [expr {62e-9 + $fall_ns * 1e-9}]] 0 200p

.control
save v(vdd) v(wl12) v(xcol0.bl) v(xcol0.blb) v(xcol1.bl) v(xcol1.blb) v(xcol2.bl) v(xcol2.blb)
run
let failed = 0
meas tran supply find v(vdd) at=50n
let half = 0.5 * supply
let step = 0.2 * supply

* bitline capacitance from the probe charge, 5 uA for 1.05 ns
let probed = v(xcol2.bl) - v(xcol2.blb)
let before = -1e30
let after = -1e30
meas tran before find probed at=50.95n
meas tran after find probed at=52.5n
if before = -1e30 or after = -1e30 or after le before
  let failed = failed + 1
  let bitline_ff = 0
else
  let bitline_ff = 1e15 * 5e-6 * 1.05e-9 / (after - before)
end

* cell read current, 20% of VDD on the falling bitline after wordline rise
let wl_on = -1e30
let wl_off = -1e30
meas tran wl_on when v(wl12)=half rise=1 from=54n to=$wl_off
meas tran wl_off when v(wl12)=half fall=1 from=$wl_off
if wl_on = -1e30 or wl_off = -1e30
  let failed = failed + 1
  let wl_on = 55n
  let wl_off = 60n
end
let cell_current_ua = 1e30
let high_level = 1e30
let low_level = -1e30
"
    foreach {n low high} {0 bl blb 1 blb bl} {
        append body "let start = -1e30
let crossed = -1e30
let high_at_off = -1e30
let low_at_off = -1e30
meas tran start find v(xcol$n.$low) at=\$&wl_on
if start gt -1e30
  let target = start - step
  meas tran crossed when v(xcol$n.$low)=\$&target fall=1 from=\$&wl_on to=\$&wl_off
end
meas tran high_at_off find v(xcol$n.$high) at=\$&wl_off
meas tran low_at_off find v(xcol$n.$low) at=\$&wl_off
if crossed = -1e30 or high_at_off = -1e30 or low_at_off = -1e30
  let failed = failed + 1
else
  let current = 1e6 * bitline_ff * 1e-15 * step / (crossed - wl_on)
  if current lt cell_current_ua
    let cell_current_ua = current
  end
  if high_at_off lt high_level
    let high_level = high_at_off
  end
  if low_at_off gt low_level
    let low_level = low_at_off
  end
end
"
    }
    append body "let high_droop_v = half - high_level
let low_floor_v = low_level
print bitline_ff cell_current_ua high_level low_level high_droop_v low_floor_v failed
.endc"
    set log [simulate bitline [deck "model bitline: cell read current into the bitline" $body]]
    set result {}
    foreach name {bitline_ff cell_current_ua high_level low_level high_droop_v low_floor_v} {
        dict set result $name [figure $log $name]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Block run: sense path, sae to dout with the column's read pair
# ----------------------------------------------------------------------------
# The line driver runs two sense accesses (no equalization) into six idle
# columns whose bitlines bench switches hold at set levels until 0.5 ns
# before sense enable.  The first access decides the opposite data, so dout
# must move in the second.  Each access pulses wl_en, so the line driver's
# dummy row rises and falls as in a read and the precharger latch fires after
# its fall; a run in which pc does not fall before pre fails.  Pairs: the
# read pair that the bitline run left, half its differential about the same
# common mode, and the read pair moved up by a tenth of VDD.  Each pair is
# taken in both polarities, the worse kept.

proc sense_pairs {high low} {
    set common [expr {0.5 * ($high + $low)}]
    set differential [expr {$high - $low}]
    set shift [expr {0.1 * $::vdd}]
    return [list \
        read  $high $low \
        small [expr {$common + 0.25 * $differential}] [expr {$common - 0.25 * $differential}] \
        cm    [expr {$high + $shift}] [expr {$low + $shift}]]
}

proc sense_run {high low} {
    set grounded [lrepeat 16 vss]
    set body "
[supplies]
[stimulus {{sense 0} {sense 0}}]
[drivers]
[wordline_loads 0]
[columns 6 $grounded]
Vhold hold 0 PWL(0 1 79.5n 1 79.51n 0 100n 0 100.01n 1 119.5n 1 119.51n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=10k roff=1e12
"
    set n 0
    foreach {name up down} [sense_pairs $high $low] {
        foreach polarity {1 0} {
            # bl above blb reads 1; the first access sees the pair reversed
            set bl  [expr {$polarity ? $up : $down}]
            set blb [expr {$polarity ? $down : $up}]
            append body "Vbl$n  bl${n}_src  0 PWL(0 0 20n $blb 90n $blb 90.01n $bl)
Vblb$n blb${n}_src 0 PWL(0 0 20n $bl 90n $bl 90.01n $blb)
Shold${n}a xcol$n.bl  bl${n}_src  hold 0 hold_switch
Shold${n}b xcol$n.blb blb${n}_src hold 0 hold_switch
[cells xcol$n]
"
            incr n
        }
    }
    append body "
.option method=trap
.tran 50p 130n 0 500p

.control
save v(vdd) v(sae) v(pc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
run
let failed = 0
meas tran supply find v(vdd) at=50n
let half = 0.5 * supply
let enable = -1e30
meas tran enable when v(sae)=half rise=1 from=115n to=125n
if enable = -1e30
  let failed = failed + 1
  let enable = 120n
end

* precharger latch, sense enable to pc below 10% of VDD, before pre
let latched = -1e30
let low = 0.1 * supply
let latest = enable + 4.5n
meas tran latched when v(pc)=low fall=1 from=\$&enable to=\$&latest
if latched = -1e30
  echo \"sense: the precharger latch did not fire after sense enable\"
  let failed = failed + 1
  let latch_ns = 1000
else
  let latch_ns = 1e9 * (latched - enable)
end
"
    set n 0
    foreach name {read small cm} {
        append body "let ${name}_ns = 0\n"
        foreach polarity {1 0} {
            set direction [expr {$polarity ? "rise" : "fall"}]
            append body "let before = -1e30
let decided = -1e30
meas tran before find v(dout$n) at=110n
meas tran decided when v(dout$n)=half $direction=1 from=\$&enable to=130n
if before = -1e30 or decided = -1e30 or (before gt half) = $polarity
  echo \"sense: pair $name polarity $polarity did not move dout$n\"
  let failed = failed + 1
else
  let this_ns = 1e9 * (decided - enable)
  if this_ns gt ${name}_ns
    let ${name}_ns = this_ns
  end
end
"
            incr n
        }
    }
    append body "print read_ns small_ns cm_ns latch_ns failed
.endc"
    set log [simulate sense [deck "model sense: sae to dout with the read pair" $body]]
    return [list [figure $log read_ns] [figure $log small_ns] [figure $log cm_ns] [figure $log latch_ns]]
}

# ----------------------------------------------------------------------------
# Block run: energy of one write and one read, and write completion
# ----------------------------------------------------------------------------
# Word 12 is written to 1, then written back to 0 (the measured write, which
# flips the cell), then read.  The column's energy is its own supply pins
# plus its sixteenth of each line driver, as in the energy bench; wordline
# and din are left out.  Supply charge is integrated, so the rule is Gear.

proc energy_run {} {
    set parts {cells pre write data sense}
    set lines {pc eq cs sae}
    set body "
[supplies]
[stimulus {{write 12 1} {write 12 0} {read 12}}]
[drivers]
[columns 1 [wordlines]]
[wordline_loads 1]
[cells xcol0]

.option method=gear reltol=1e-4
.tran 50p [access_start 3]

.control
save v(vdd) v(wl12) v(xcol0.xcell12_q) v(xcol0.xcell12_qb)
+ [join [lmap part $parts {string cat i(vcol_$part)}]] [join [lmap line $lines {string cat i(vline_$line)}]]
run
let failed = 0
meas tran supply find v(vdd) at=50n
let joules = 1e15 * supply
"
    foreach {phase n} {write 1 read 2} {
        set from [access_start $n]
        set to   [access_start [expr {$n + 1}]]
        append body "let ${phase}_fj = 0\n"
        foreach part $parts {
            append body "benches/measure/supply_charge vcol_$part $from $to
let ${phase}_fj = ${phase}_fj + joules * charge
"
        }
        foreach line $lines {
            append body "benches/measure/supply_charge vline_$line $from $to
let ${phase}_fj = ${phase}_fj + joules * charge / $::columns
"
        }
    }
    append body "
let write_worst_ns = 0
benches/measure/write_time wl12 xcol0.xcell12_q xcol0.xcell12_qb [access_start 1] [access_start 2] \$&supply
let write_ns = write_worst_ns
print write_fj read_fj write_ns failed
.endc"
    set log [simulate energy [deck "model energy: one write and one read of the column" $body]]
    return [list [figure $log write_fj] [figure $log read_fj] [figure $log write_ns]]
}

# ----------------------------------------------------------------------------
# Column on transistors, the figures the model is compared with
# ----------------------------------------------------------------------------
# Word 3 is written 0 and word 12 written 1, then words 3, 12 and 3 are read,
# each after the opposite data.  Access time and sae to dout are the worse
# of the rising read (word 12) and the falling one (second read of word 3).

proc column_deck {title accesses measures stop} {
    return [deck $title "
[supplies]
[stimulus $accesses]
[drivers]
[columns 1 [wordlines]]
[wordline_loads 1]
[cells xcol0]

.option method=trap trtol=1
.tran 100p $stop 0 0.2n

.control
save v(vdd) v(wl3) v(wl12) v(sae) v(dout0) v(xcol0.xcell3_q) v(xcol0.xcell3_qb)
+ v(xcol0.bl) v(xcol0.blb)
+ v(xcol0.xcell12_q) v(xcol0.xcell12_qb)
run
let failed = 0
meas tran supply find v(vdd) at=50n
$measures
.endc"]
}

proc column_run {} {
    set measures "let access_worst_ns = 0
let read_wrong = 0
"
    foreach {n word direction data} {3 12 rise 1 4 3 fall 0} {
        set from [nanoseconds [expr {$::first + $n * $::access + 14e-9}]]
        set to   [nanoseconds [expr {$::first + $n * $::access + 39e-9}]]
        set capture [nanoseconds [expr {$::first + $n * $::access + 30e-9}]]
        append measures "benches/measure/read_output dout0 $capture $data \$&supply
benches/measure/access_time wl$word dout0 $direction $from $to \$&supply
"
    }
    append measures "let access_ns = access_worst_ns
let access_worst_ns = 0
"
    foreach {n direction} {3 rise 4 fall} {
        set from [nanoseconds [expr {$::first + $n * $::access + 14e-9}]]
        set to   [nanoseconds [expr {$::first + $n * $::access + 39e-9}]]
        append measures "benches/measure/access_time sae dout0 $direction $from $to \$&supply\n"
    }
    append measures "let sae_to_dout_ns = access_worst_ns
if read_wrong gt 0
  echo \"column: $&read_wrong wrong reads\"
  let failed = failed + 1
end
print access_ns sae_to_dout_ns read_wrong failed"
    set log [simulate column [column_deck "model column: reads after opposite data on transistors" \
        {{write 3 0} {write 12 1} {read 3} {read 12} {read 3}} $measures [access_start 5]]]
    return [list [figure $log access_ns] [figure $log sae_to_dout_ns]]
}

# ----------------------------------------------------------------------------
# Minimum supply: 50 mV steps down from 1.4 V
# ----------------------------------------------------------------------------
# At each supply word 3 is written 0 and word 12 written 1, each flipping its
# cell, and both are read.  The lowest supply at which both writes complete
# and both reads are right is the minimum; the search stops at the first
# supply that fails, or at 0.8 V.  At that first failing supply the run
# names what failed: a write that did not complete, a cell flipped by its
# read, a read wrong at capture that comes right before the access ends
# (timing), or a read still wrong then, and of those how many had the
# bitline pair right while sae was high, so that the sense amplifier and
# not the cell or the precharger latch failed.  vmin_below keeps the counts.

set vmin_top    1.4
set vmin_step   0.05
set vmin_bottom 0.8

proc vmin_passes {supply} {
    set measures "let write_worst_ns = 0
let read_wrong = 0
benches/measure/write_time wl3 xcol0.xcell3_q xcol0.xcell3_qb [access_start 0] [access_start 1] \$&supply
benches/measure/write_time wl12 xcol0.xcell12_qb xcol0.xcell12_q [access_start 1] [access_start 2] \$&supply
let write_failures = failed
"
    foreach {n data} {2 0 3 1} {
        set capture [nanoseconds [expr {$::first + $n * $::access + 30e-9}]]
        append measures "benches/measure/read_output dout0 $capture $data \$&supply\n"
    }
    append measures "let read_flips = 0
let late_reads = 0
let pair_right_reads = 0
let cause_half = 0.5 * supply
let bitline_pair = v(xcol0.bl) - v(xcol0.blb)
"
    foreach {n data node} {2 0 xcol0.xcell3_q 3 1 xcol0.xcell12_q} {
        set before [access_start $n]
        set after  [nanoseconds [expr {$::first + ($n + 1) * $::access - 1e-9}]]
        set capture [nanoseconds [expr {$::first + $n * $::access + 30e-9}]]
        set late    [nanoseconds [expr {$::first + $n * $::access + 39e-9}]]
        set sensed  [nanoseconds [expr {$::first + $n * $::access + 24.5e-9}]]
        append measures "let cell_before$n = -1e30
let cell_after$n = -1e30
let dout_capture$n = -1e30
let dout_late$n = -1e30
meas tran cell_before$n find v($node) at=$before
meas tran cell_after$n find v($node) at=$after
meas tran dout_capture$n find v(dout0) at=$capture
meas tran dout_late$n find v(dout0) at=$late
if cell_before$n = -1e30 or cell_after$n = -1e30 or dout_capture$n = -1e30 or dout_late$n = -1e30
  let failed = failed + 1
else
  if (cell_before$n gt cause_half) ne (cell_after$n gt cause_half)
    let read_flips = read_flips + 1
  end
  if ((dout_capture$n gt cause_half) ne $data) and ((dout_late$n gt cause_half) eq $data)
    let late_reads = late_reads + 1
  end
end
let pair$n = -1e30
meas tran pair$n find bitline_pair at=$sensed
if pair$n = -1e30
  let failed = failed + 1
else
  if ((pair$n gt 0) eq $data) and ((dout_late$n gt cause_half) ne $data)
    let pair_right_reads = pair_right_reads + 1
  end
end
"
    }
    append measures "let column_errors = failed + read_wrong
let wrong_reads = read_wrong - late_reads
let failed = 0
print column_errors write_worst_ns write_failures read_flips wrong_reads late_reads pair_right_reads failed"
    set name vmin_[format %.2f $supply]
    set saved $::header
    set ::header [header_at $supply]
    set status [catch {
        simulate $name [column_deck "model minimum supply: writes and reads at [format %.2f $supply] V" \
            {{write 3 0} {write 12 1} {read 3} {read 12}} $measures [access_start 4]]
    } log]
    set ::header $saved
    if {$status} { error $log }
    if {[figure $log column_errors] == 0} {
        return 1
    }
    set ::vmin_below [dict create below_v $supply]
    foreach name {write_failures read_flips wrong_reads late_reads pair_right_reads} {
        dict set ::vmin_below below_$name [figure $log $name]
    }
    return 0
}

# PASSES is the command that tries one supply; the supplies tried are kept
# in vmin_tried.

proc minimum_supply {passes} {
    global vmin_top vmin_step vmin_bottom vmin_tried
    set passed {}
    set vmin_tried {}
    for {set step 0} {1} {incr step} {
        set supply [expr {round(1000 * ($vmin_top - $step * $vmin_step)) / 1000.0}]
        if {$supply < $vmin_bottom - 1e-9} { break }
        lappend vmin_tried $supply
        if {![{*}$passes $supply]} { break }
        set passed $supply
    }
    if {$passed eq ""} {
        error "the column does not write and read both polarities at $vmin_top V"
    }
    return $passed
}

# ----------------------------------------------------------------------------
# Model parameters and runs
# ----------------------------------------------------------------------------

proc parameter_file {values} {
    set out [list \
        "// ============================================================================" \
        "// vassist_sram_params.svh    model parameters at $::env(SIGNOFF_CORNER)" \
        "// ============================================================================" \
        "// Written by benches/model.tcl from its block runs; do not edit." \
        ""]
    foreach {name value} $values {
        lappend out [format "localparam real %-17s = %.6g;" $name $value]
    }
    spit [file join $::folder vassist_sram_params.svh] [join $out \n]\n
}

proc model_figures {output simulator} {
    if {[figure $output failures] != 0} {
        error "$simulator: the model testbench reports [figure $output failures] failures"
    }
    set result {}
    foreach name {access_ns sae_to_dout_ns write_fj read_fj vmin_v} {
        dict set result $name [figure $output $name]
    }
    return $result
}

proc run_model {} {
    set sources [list [file join $::root model vassist_sram.sv] [file join $::root model vassist_sram_tb.sv]]
    set defines [list -DVASSIST_SRAM_PARAMS -I$::folder]

    set image [file join $::folder model_tb.vvp]
    exec iverilog -g2012 {*}$defines -o $image {*}$sources 2>@1
    set icarus [exec vvp -n $image]
    spit [file join $::folder icarus.log] $icarus

    set build [file join $::folder verilator]
    exec verilator --binary --timing -Wall -j 1 --top-module vassist_sram_tb \
        -Mdir $build {*}$defines {*}$sources >[file join $::folder verilator_build.log] 2>@1
    set verilator [exec [file join $build Vvassist_sram_tb]]
    spit [file join $::folder verilator.log] $verilator

    return [agreed_figures $icarus $verilator]
}

# The two simulators must print the same figures, to a millionth.
proc agreed_figures {icarus verilator} {
    set first  [model_figures $icarus icarus]
    set second [model_figures $verilator verilator]
    dict for {name value} $first {
        set other [dict get $second $name]
        if {abs($value - $other) > 1e-6 * max(1.0, abs($value))} {
            error "$name is $value in Icarus and $other in Verilator"
        }
    }
    return $first
}

# ----------------------------------------------------------------------------
# Decision time of the sense path
# ----------------------------------------------------------------------------
# The model takes t = SENSE_NS + tau ln(dv_read / dv) + k (cm - cm_read).
# The pair at half the read differential gives tau, since ln 2 separates it
# from the read pair; the pair moved up by CM_STEP gives k.  A half pair that
# decides no later than the read pair leaves no logarithm to fit.

proc sense_fit {read_ns small_ns cm_ns cm_step} {
    foreach value [list $read_ns $small_ns $cm_ns $cm_step] {
        if {![string is double -strict $value]} {
            error "sense fit: $value is not a number"
        }
    }
    if {!($read_ns > 0 && $small_ns > $read_ns)} {
        error "sense fit: the half pair decides in $small_ns ns, the read pair in $read_ns ns"
    }
    if {!($cm_step > 0)} {
        error "sense fit: common-mode step $cm_step V"
    }
    return [list [expr {($small_ns - $read_ns) / log(2.0)}] [expr {($cm_ns - $read_ns) / $cm_step}]]
}

proc error_pct {model transistors} {
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# ----------------------------------------------------------------------------
# Steps on given data, for the bench's known-answer tests
# ----------------------------------------------------------------------------
#   figures LOG NAME...          each NAME once from LOG
#   model ICARUS_LOG VERILATOR_LOG
#                                the model's figures, agreed by both
#   fit READ SMALL CM STEP       tau_ns and cm_ns_per_v
#   minimum SUPPLY...            the search, where only the SUPPLYs pass
#                                (SUPPLY:error, a run that does not finish)
#   header HEADER SUPPLY FOLDER  the header moved to SUPPLY

proc step {arguments} {
    set arguments [lassign $arguments name]
    switch -- $name {
        figures {
            set log [slurp [lindex $arguments 0]]
            foreach figure [lrange $arguments 1 end] {
                puts "$figure = [figure $log $figure]"
            }
        }
        model {
            lassign $arguments icarus verilator
            dict for {figure value} [agreed_figures [slurp $icarus] [slurp $verilator]] {
                puts "$figure = $value"
            }
        }
        fit {
            lassign [sense_fit {*}$arguments] tau cm
            puts [format "tau_ns = %.6g" $tau]
            puts [format "cm_ns_per_v = %.6g" $cm]
        }
        minimum {
            set ::passing $arguments
            set status [catch {minimum_supply listed_supply} vmin]
            puts "tried = [join $::vmin_tried ,]"
            if {$status} { error $vmin }
            puts "vmin_v = $vmin"
        }
        header {
            lassign $arguments ::header supply ::folder
            puts [slurp [header_at $supply]]
        }
        default {
            error "unknown step $name"
        }
    }
}

# A supply passes when it is listed; one listed as SUPPLY:error stands for a
# run that fails to finish there.
proc listed_supply {supply} {
    foreach listed $::passing {
        lassign [split $listed :] value outcome
        if {![string is double -strict $value]} {
            error "minimum: $listed is not a supply"
        }
        if {abs($value - $supply) < 1e-9} {
            if {$outcome eq "error"} {
                error "the run at $supply V did not finish"
            }
            return 1
        }
    }
    return 0
}

if {[llength $argv] > 0} {
    step $argv
    exit 0
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

set folder  $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd     $env(SIGNOFF_VDD)

spice_init

lassign [decoder_run] wordline_rise_ns wordline_fall_ns
set bitline [bitline_run $wordline_rise_ns $wordline_fall_ns]
set high [dict get $bitline high_level]
set low  [dict get $bitline low_level]
lassign [sense_run $high $low] sense_ns small_ns cm_ns latch_ns
lassign [energy_run] write_fj read_fj write_ns
set vmin_below {}
set vmin_v [minimum_supply vmin_passes]

set differential [expr {$high - $low}]
set common       [expr {0.5 * ($high + $low)}]
set cm_step      [expr {0.1 * $vdd}]
lassign [sense_fit $sense_ns $small_ns $cm_ns $cm_step] tau_ns cm_ns_per_v

parameter_file [list \
    CORNER_VDD_V      $vdd \
    WORDLINE_RISE_NS  $wordline_rise_ns \
    WORDLINE_FALL_NS  $wordline_fall_ns \
    CELL_CURRENT_UA   [dict get $bitline cell_current_ua] \
    BITLINE_FF        [dict get $bitline bitline_ff] \
    HIGH_DROOP_V      [dict get $bitline high_droop_v] \
    LOW_FLOOR_V       [dict get $bitline low_floor_v] \
    SENSE_NS          $sense_ns \
    SENSE_DV_V        $differential \
    SENSE_CM_V        $common \
    SENSE_TAU_NS      $tau_ns \
    SENSE_CM_NS_PER_V $cm_ns_per_v \
    SENSE_DV_MIN_V    [expr {0.5 * $differential}] \
    SENSE_CM_STEP_V   $cm_step \
    WRITE_NS          $write_ns \
    WRITE_FJ          $write_fj \
    READ_FJ           $read_fj \
    VMIN_V            $vmin_v]

set model [run_model]
lassign [column_run] column_access_ns column_sae_ns

foreach name {wordline_rise_ns wordline_fall_ns sense_ns small_ns cm_ns latch_ns tau_ns write_ns} {
    puts [format "block_%s = %.4g" $name [set $name]]
}
dict for {name value} $bitline {
    puts [format "block_%s = %.4g" $name $value]
}
puts [format "column_access_ns = %.4g" $column_access_ns]
puts [format "column_sae_to_dout_ns = %.4g" $column_sae_ns]
puts [format "access_ns = %.4g" [dict get $model access_ns]]
puts [format "sae_to_dout_ns = %.4g" [dict get $model sae_to_dout_ns]]
puts [format "access_error_pct = %.3f" [error_pct [dict get $model access_ns] $column_access_ns]]
puts [format "sae_error_pct = %.3f" [error_pct [dict get $model sae_to_dout_ns] $column_sae_ns]]
puts [format "write_fj = %.4g" [dict get $model write_fj]]
puts [format "read_fj = %.4g" [dict get $model read_fj]]
puts [format "vmin_v = %.3f" [dict get $model vmin_v]]

# What failed one step below the minimum
if {[dict size $vmin_below] == 0} {
    puts "minimum supply: no failure down to $vmin_bottom V"
} else {
    dict for {name value} $vmin_below {
        puts [format "%s = %g" $name $value]
    }
}
