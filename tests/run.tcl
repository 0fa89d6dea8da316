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

proc lengths {log} {
    global root cases
    return [exec tclsh [file join $root benches devices.tcl] lengths [file join $cases $log]]
}

# lvt drain current at ss: 0.361, 0.847, 1.565 and 1.560 uA from L 0.15 to 1
set values [figures [lengths devices_lvt_ss.log]]
check "devices: lvt at L 0.15 um" {abs([dict get $values lvt_l0p15_ua] - 0.3612) < 0.0005}
check "devices: lvt at L 0.25 um" {abs([dict get $values lvt_l0p25_ua] - 0.8474) < 0.0005}
check "devices: lvt at L 0.5 um" {abs([dict get $values lvt_l0p5_ua] - 1.565) < 0.0005}
check "devices: lvt at L 1 um" {abs([dict get $values lvt_l1p0_ua] - 1.560) < 0.0005}
check "devices: garbled lvt current fails" {[catch {lengths devices_lvt_garbled.log}]}
check "devices: missing lvt current fails" {[catch {lengths devices_lvt_missing.log}]}
check "devices: missing lvt log fails" {[catch {lengths no_such.log}]}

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

set values [measure measure_split.sp]
check "split_charge: 12 fC while the node is high" {[near $values above_fc 12 0.05]}
check "split_charge: 8 fC while it is low" {[near $values below_fc 8 0.05]}
check "split_charge: window from 15 ns, 6 and 4 fC" {[near $values late_above_fc 6 0.05] && [near $values late_below_fc 4 0.05]}
check "split_charge: level never reached, all below" {[near $values never_above_fc 0 0.05] && [near $values never_below_fc 20 0.05]}
check "split_charge: clean splits do not fail" {[near $values clean_failed 0 0]}
check "split_charge: reversed window fails" {[near $values reversed_failed 1 0]}
check "split_charge: window past the run fails" {[near $values outside_failed 1 0]}
check "split_charge: missing node fails" {[near $values missing_node_failed 1 0]}
check "split_charge: missing source fails" {[near $values missing_source_failed 1 0]}
check "split_charge: garbled level fails" {[near $values garbled_failed 1 0]}

# ----------------------------------------------------------------------------
# model.tcl, its steps on given data
# ----------------------------------------------------------------------------

proc model {args} {
    global root
    return [exec tclsh [file join $root benches model.tcl] {*}$args]
}

proc case {name} {
    return [file join $::cases $name]
}

set values [figures [model figures [case model_sense.log] read_ns small_ns cm_ns]]
check "model figures: ngspice print of the sense run" {[near $values read_ns 4.1298 1e-9] && [near $values small_ns 5.2578 1e-9] && [near $values cm_ns 3.224 1e-9]}
check "model figures: missing figure fails" {[catch {model figures [case model_sense.log] tau_ns}]}
check "model figures: garbled value fails" {[catch {model figures [case model_garbled.log] read_fj}]}
check "model figures: value printed twice fails" {[catch {model figures [case model_twice.log] access_ns}]}

set values [figures [model model [case model_icarus.log] [case model_verilator.log]]]
check "model run: Icarus and Verilator agree" {[near $values access_ns 7.292 1e-9] && [near $values sae_to_dout_ns 4.13 1e-9] && [near $values write_fj 60.9712 1e-9] && [near $values read_fj 82.0323 1e-9] && [near $values vmin_v 1.3 1e-9]}
check "model run: a 1% slower Verilator access fails" {[catch {model model [case model_icarus.log] [case model_verilator_slower.log]}]}
check "model run: the same, in the other order" {[catch {model model [case model_verilator_slower.log] [case model_icarus.log]}]}
check "model run: testbench failures fail" {[catch {model model [case model_failures.log] [case model_verilator.log]}]}
check "model run: missing vmin_v fails" {[catch {model model [case model_missing.log] [case model_verilator.log]}]}
check "model run: garbled energy fails" {[catch {model model [case model_icarus.log] [case model_garbled.log]}]}
check "model run: missing log fails" {[catch {model model [case no_such.log] [case model_verilator.log]}]}

# read pair 2 ns, half pair 3 ns, pair moved up by 0.14 V 2.5 ns
set values [figures [model fit 2.0 3.0 2.5 0.14]]
check "sense fit: tau is 1 ns over ln 2" {[near $values tau_ns 1.442695 1e-5]}
check "sense fit: 0.5 ns over 0.14 V" {[near $values cm_ns_per_v 3.571429 1e-5]}
set values [figures [model fit 4.0 6.0 5.0 0.14]]
check "sense fit: times twice as long, tau and slope twice" {[near $values tau_ns 2.885390 1e-5] && [near $values cm_ns_per_v 7.142857 1e-5]}
set values [figures [model fit 2.0 3.0 1.5 0.07]]
check "sense fit: faster at higher common mode, half the step" {[near $values cm_ns_per_v -7.142857 1e-5]}
check "sense fit: read and half pair swapped fails" {[catch {model fit 3.0 2.0 2.5 0.14}]}
check "sense fit: equal times fail" {[catch {model fit 2.0 2.0 2.5 0.14}]}
check "sense fit: zero step fails" {[catch {model fit 2.0 3.0 2.5 0}]}
check "sense fit: garbled time fails" {[catch {model fit 2.0 3.0x 2.5 0.14}]}

set text [model minimum 1.4 1.35 1.3 1.25 1.2 1.15]
set values [figures $text]
check "minimum supply: passes down to 1.15 V" {[near $values vmin_v 1.15 1e-9]}
check "minimum supply: stops at 1.10 V, the first failure" {[regexp -line {^tried = 1.4,1.35,1.3,1.25,1.2,1.15,1.1$} $text]}
set values [figures [model minimum 1.4 1.3 1.25]]
check "minimum supply: a failure at 1.35 V stops the search above a pass" {[near $values vmin_v 1.4 1e-9]}
# every supply from 0.7 V to 1.4 V passes
set supplies {}
for {set n 0} {$n <= 14} {incr n} { lappend supplies [expr {0.7 + 0.05 * $n}] }
set values [figures [model minimum {*}$supplies]]
check "minimum supply: stops at 0.8 V" {[near $values vmin_v 0.8 1e-9]}
check "minimum supply: failing at 1.4 V fails" {[catch {model minimum 1.35 1.3}]}
check "minimum supply: a run that does not finish fails" {[catch {model minimum 1.4 1.35 1.3:error 1.25}]}

set unit [file join $root build unit]
file mkdir $unit
set text [model header [case model_header.spice] 1.15 $unit]
check "supply header: vdd moved to 1.15 V" {[regexp -line {^\.param vdd=1\.15$} $text] && ![regexp {vdd=1\.4} $text] && [regexp -line {^\.temp -40$} $text]}
check "supply header: header with no vdd fails" {[catch {model header [case model_header_none.spice] 1.15 $unit}]}
check "supply header: vdd set twice fails" {[catch {model header [case model_header_twice.spice] 1.15 $unit}]}

puts "$passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
