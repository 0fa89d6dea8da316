#!/usr/bin/env tclsh
# ============================================================================
# run.tcl    OpenROAD flow of the sequencer and its figures
# ============================================================================
# usage: tclsh flow/run.tcl                        (a command bench of signoff)
#
# Under tclsh it runs the stock flow into build/flow, then reads the routed
# design again in openroad with this same file, which prints the figures.

set root    [file dirname [file dirname [file normalize [info script]]]]
set work    [file join $root build flow]
set results [file join $work results sky130hd sequencer base]
set reports [file join $work reports sky130hd sequencer base]
set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

set corners [dict create \
    slow [file join $liberty sky130_fd_sc_hd__ss_n40C_1v40.lib] \
    fast [file join $liberty sky130_fd_sc_hd__ff_n40C_1v95.lib]]

set names {route_violations setup_slack_ns hold_slack_ns area_um2 cells}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# ============================================================================
# Timing session in openroad
# ============================================================================

if {[info commands read_db] ne ""} {
    read_db [file join $results 6_final.odb]
    define_corners {*}[dict keys $corners]
    dict for {corner library} $corners {
        read_liberty -corner $corner $library
    }
    read_spef [file join $results 6_final.spef]

    # The constraints carry the derates and are read as written, not as the
    # flow last wrote them.
    read_sdc [file join $root flow constraint.sdc]
    set_propagated_clock [all_clocks]

    set setup {}
    set hold  {}
    foreach corner [dict keys $corners] {
        lappend setup [sta::worst_slack -max -corner $corner]
        lappend hold  [sta::worst_slack -min -corner $corner]
        report_checks -path_delay max -corner $corner
        report_checks -path_delay min -corner $corner
    }

    # Logic cells only: fill and tap cells are left out of area and count.
    set area  0.0
    set cells 0
    set block [ord::get_db_block]
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[$master isFiller] || [string match *tap* [$master getName]]} continue
        set area [expr {$area + [$master getWidth] * [$master getHeight]}]
        incr cells
    }
    set micron [$block getDbUnitsPerMicron]

    puts [format "figure setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
    puts [format "figure hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
    puts [format "figure area_um2 = %.1f" [expr {$area / $micron / $micron}]]
    puts [format "figure cells = %d" $cells]
    exit 0
}

# ============================================================================
# Flow under tclsh
# ============================================================================

file delete -force $work
file mkdir $work
set log [file join $work flow.log]

if {[catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=1 finish >$log 2>@1
} output]} {
    puts stderr [exec tail -n 40 $log]
    fail "the flow stopped: $output"
}

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
# The detailed router writes its report even when it is clean, so a missing
# report fails. Each violation opens with its type.

set drc [file join $reports 5_route_drc.rpt]
if {![file exists $drc]} {
    fail "no routing report $drc"
}
set handle [open $drc]
set route_violations [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle

# ----------------------------------------------------------------------------
# Timing, area and cells
# ----------------------------------------------------------------------------

set timing [file join $work timing.log]
if {[catch {
    exec openroad -exit -no_init -threads 1 [info script] >$timing 2>@1
} output]} {
    puts stderr [exec tail -n 40 $timing]
    fail "the timing session stopped: $output"
}
set handle [open $timing]
set text [read $handle]
close $handle

set figures [dict create route_violations $route_violations]
foreach name [lrange $names 1 end] {
    set found [regexp -all -inline -line "^figure $name = (\\S+)\$" $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        fail "expected one number for $name in $timing"
    }
    dict set figures $name [lindex $found 1]
}

foreach name $names {
    puts "$name = [dict get $figures $name]"
}
