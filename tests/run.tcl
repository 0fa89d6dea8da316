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

puts "$passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
