#!/usr/bin/env tclsh
# ============================================================================
# crossings.tcl    block benches where the ranges cross beyond the corners
# ============================================================================
# usage: tclsh benches/crossings.tcl OUT_FOLDER
#
# Runs the column, sense_amp and precharge benches once at each crossing of
# the supply and temperature ranges that no locked corner covers, and writes
# one line a run to OUT_FOLDER/summary.txt with the figures that the rows of
# those benches judge.

set config signoff/vassist_sram.toml
set out    [lindex $argv 0]
if {$out eq ""} { error "usage: tclsh benches/crossings.tcl OUT_FOLDER" }
file mkdir $out

# ----------------------------------------------------------------------------
# Crossings: corner, supply, temperature
# ----------------------------------------------------------------------------

set crossings {
    {ss_1v40_m40C   1.4  85}
    {ff_1v95_85C    1.4  85}
    {ff_1v95_85C    1.95 -40}
    {snfp_1v40_m40C 1.95 -40}
    {fnsp_1v40_85C  1.95 85}
    {tt_1v80_25C    1.4  -40}
}
set benches {column sense_amp precharge}

# ----------------------------------------------------------------------------
# Figures judged by the rows of each bench
# ----------------------------------------------------------------------------

set judged {
    column    {access_ns read_errors column_flips mid_rail_nodes latch_after_wordline_ns}
    sense_amp {decision_ns}
    precharge {restore_ns wrong mid_rail_nodes}
}

set summary [open [file join $out summary.txt] w]
set failures 0
foreach crossing $crossings {
    lassign $crossing corner vdd temp
    foreach bench $benches {
        set name ${bench}_${corner}_[string map {. v - m} $vdd]_[string map {- m} $temp]
        set folder [file join $out $name]
        set status [catch {
            exec signoff sim $config $bench --corner $corner --at vdd=$vdd --at temp=$temp --out $folder 2>@1
        } log]
        set figures {}
        foreach path [glob -nocomplain [file join $folder spec $bench * run.log]] {
            set handle [open $path]
            foreach line [split [read $handle] \n] {
                if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]
                        && $key in [dict get $judged $bench]} {
                    lappend figures "$key=$value"
                }
            }
            close $handle
        }
        if {$status || [llength $figures] == 0} {
            incr failures
            lappend figures "no figures (signoff sim exit $status)"
        }
        puts $summary "$bench $corner vdd=$vdd temp=$temp [join $figures { }]"
        flush $summary
    }
}
close $summary
puts "crossings: [file join $out summary.txt], $failures runs without figures"
exit [expr {$failures > 0}]
