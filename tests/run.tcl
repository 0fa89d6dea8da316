#!/usr/bin/env tclsh
# ============================================================================
# run.tcl    tests of the project's own measurement scripts
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set passed 0
set failed 0
set missed 0

# Cases known to fail stay in and are listed in tests/misses, a name a line;
# they are reported and do not fail the run.
set misses {}
if {[file exists [file join $root tests misses]]} {
    set handle [open [file join $root tests misses]]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} { lappend misses $line }
    }
    close $handle
}

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
        puts "ok      $name"
    } elseif {$name in $::misses} {
        incr ::missed
        puts "MISSED  $name (listed in tests/misses)"
    } else {
        incr ::failed
        puts "FAILED  $name"
    }
}

proc figures {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc devices {corner typical} {
    global root cases
    return [exec tclsh [file join $root benches devices.tcl] figures \
        [file join $cases $corner] [file join $cases $typical]]
}

# ----------------------------------------------------------------------------
# devices.tcl
# ----------------------------------------------------------------------------
# Slow NMOS and fast PMOS: 65 and 64 uA against 107 and 39 uA typical.

set values [figures [devices devices_snfp.log devices_typical.log]]
check "devices: nmos slow by 39.25%" {abs([dict get $values nmos_slow_pct] - 39.252) < 0.01}
check "devices: pmos fast by 64.10%" {abs([dict get $values pmos_fast_pct] - 64.103) < 0.01}
check "devices: signs opposite" {[dict get $values nmos_fast_pct] == -[dict get $values nmos_slow_pct]}

# the same logs swapped give the opposite skews
set values [figures [devices devices_typical.log devices_snfp.log]]
check "devices: swapped logs, nmos fast" {abs([dict get $values nmos_fast_pct] - 64.615) < 0.01}
check "devices: swapped logs, pmos slow" {abs([dict get $values pmos_slow_pct] - 39.063) < 0.01}

check "devices: garbled log fails" {[catch {devices devices_garbled.log devices_typical.log}]}
check "devices: value printed twice fails" {[catch {devices devices_twice.log devices_typical.log}]}
check "devices: missing log fails" {[catch {devices no_such.log devices_typical.log}]}

# ----------------------------------------------------------------------------
# stimulus.tcl
# ----------------------------------------------------------------------------

set text [exec tclsh [file join $root benches stimulus.tcl] column]
check "stimulus: first access at 60 ns" {[regexp {\.csparam access0=60n} $text]}
check "stimulus: read after 200 ns idle at 460 ns" {[regexp {\.csparam access5=460n} $text]}
check "stimulus: cs rises in cycle 3 of the first write" {[regexp {Vcs cs_src 0 PWL\(0 0 20n 0 75n 0 75.15n \{vdd\}} $text]}
check "stimulus: pre held high through the ramp" {[regexp {Vpre pre_src 0 PWL\(0 0 20n \{vdd\} 60n \{vdd\} 60.15n 0} $text]}
set text [exec tclsh [file join $root benches stimulus.tcl] flips]
check "stimulus: 32 accesses in the flip sequence" {[regexp {\.csparam access31=1300n} $text] && ![regexp {access32} $text]}
check "stimulus: checkerboard set on both columns" {[regexp {\.ic v\(xcol\.xcell1\.q\)=0\.3 v\(xcol\.xcell1\.qb\)=0} $text] && [regexp {\.ic v\(xref\.xcell14\.qb\)=0\.3 v\(xref\.xcell14\.q\)=0} $text]}
check "stimulus: unknown sequence fails" {[catch {exec tclsh [file join $root benches stimulus.tcl] nokit}]}

# ----------------------------------------------------------------------------
# Measurement scripts of the benches (benches/measure)
# ----------------------------------------------------------------------------
# Each deck drives a script with PWL signals of known answer.  ngspice runs
# from the project root, where the benches' command scripts are found.

proc measure {deck} {
    global root cases
    set here [pwd]
    cd $root
    set status [catch {exec ngspice -b [file join $cases $deck] 2>@1} output]
    cd $here
    if {![regexp {Simulation executed|Data Rows} $output]} {
        return {}
    }
    return [figures $output]
}

proc near {values name expected tolerance} {
    if {![dict exists $values $name]} { return 0 }
    return [expr {abs([dict get $values $name] - $expected) <= $tolerance}]
}

set values [measure measure_access.sp]
check "access_time: 3 ns read" {[near $values first_ns 3.0 0.01]}
check "access_time: worst of 3 then 5 ns" {[near $values worst_up_ns 5.0 0.01]}
check "access_time: worst of 5 then 3 ns" {[near $values worst_down_ns 5.0 0.01]}
check "access_time: clean reads do not fail" {[near $values clean_failed 0 0]}
check "access_time: swapped edge fails" {[near $values swapped_failed 1 0] && [near $values swapped_ns 1000 0]}
check "access_time: missing output fails" {[near $values missing_failed 1 0] && [near $values missing_ns 1000 0]}

set values [measure measure_sense.sp]
check "sense_margin: 500 mV for data 1" {[near $values one_mv 500 1]}
check "sense_margin: worst of 500 then 250 mV" {[near $values worst_up_mv 250 1]}
check "sense_margin: worst of 250 then 500 mV" {[near $values worst_down_mv 250 1]}
check "sense_margin: opposite data gives a negative margin" {[near $values wrong_sign_mv -500 1]}
check "sense_margin: missing enable fails" {[near $values clean_failed 0 0] && [near $values missing_failed 1 0] && [near $values missing_mv -1000 0]}
check "read_output: right data reads clean" {[near $values right_reads 0 0]}
check "read_output: wrong data counts twice" {[near $values wrong_reads 2 0]}
check "read_output: missing output fails" {[near $values missing_read_failed 1 0]}

set values [measure measure_write.sp]
check "write_time: 1.3 ns write" {[near $values first_ns 1.3 0.01]}
check "write_time: 2.22 ns write" {[near $values second_ns 2.222 0.01]}
check "write_time: worst of 1.3 then 2.22 ns" {[near $values worst_up_ns 2.222 0.01]}
check "write_time: worst of 2.22 then 1.3 ns" {[near $values worst_down_ns 2.222 0.01]}
check "write_time: a stuck cell fails" {[near $values clean_failed 0 0] && [near $values stuck_failed 1 0] && [near $values stuck_ns 1000 0]}
check "write_time: swapped nodes fail" {[near $values swapped_failed 1 0] && [near $values swapped_ns 1000 0]}

set values [measure measure_flips.sp]
check "flips: one read flip" {[near $values history_read_flips 1 0]}
check "flips: one unselected flip" {[near $values history_unselected_flips 1 0]}
check "flips: one write failure" {[near $values history_write_failures 1 0]}
check "flips: clean checks do not fail" {[near $values clean_failed 0 0]}
check "flips: check after the run fails" {[near $values late_failed 1 0]}
check "flips: missing node fails" {[dict exists $values missing_failed] && [dict get $values missing_failed] > 0}

set values [measure measure_charge.sp]
check "supply_charge: 20 fC" {[near $values supply_fc 20 0.05]}
check "rising_charge: 10 fC of a zero-sum swing" {[near $values rising_fc 10 0.05]}
check "supply_charge: clean window does not fail" {[near $values clean_failed 0 0]}
check "supply_charge: reversed window fails" {[near $values reversed_failed 1 0]}
check "supply_charge: window past the run fails" {[near $values late_failed 1 0]}
check "mid_rail: rails only" {[near $values rails_only 0 0]}
check "mid_rail: one node between the rails" {[near $values with_middle 1 0]}
check "mid_rail: missing node fails" {[near $values missing_failed 1 0] && [dict get $values missing_nodes] > 0}

puts "$passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
