#!/usr/bin/env tclsh
# ============================================================================
# sequencer.tcl    sequencer testbench and reset test in Icarus
# ============================================================================
# usage: tclsh tests/sequencer.tcl                 (a command bench of signoff)

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build sequencer]
}
file mkdir $work

set sequencer   [file join $root rtl sequencer.sv]
set macro_model [file join $root model vassist_sram.sv]

proc fail {message} {
    puts stderr "sequencer: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------
# Each log is kept in the work folder; only the figures reach stdout.

proc simulate {name sources} {
    global work
    set image [file join $work $name.vvp]
    set log   [file join $work $name.log]
    file delete -force $image $log

    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} output]} {
        puts stderr $output
        fail "$name did not compile"
    }
    if {$output ne ""} {
        puts stderr $output
    }

    set status [catch {exec vvp -n $image >$log 2>@1} output]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        puts stderr $text
        fail "$name stopped: $output"
    }
    return $text
}

proc figure {text name} {
    set found [regexp -all -inline -line "^$name = (\\d+)\$" $text]
    if {[llength $found] != 2} {
        puts stderr $text
        fail "expected one line '$name = N', found [expr {[llength $found] / 2}]"
    }
    return [lindex $found 1]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set bench [simulate sequencer_tb [list $sequencer $macro_model [file join $root tests sequencer_tb.sv]]]
set reset [simulate sequencer_reset [list $sequencer [file join $root tests sequencer_reset.sv]]]

set figures [dict create \
    failures        [figure $bench sequencer.failures] \
    checks          [figure $bench sequencer.checks] \
    reads_compared  [figure $bench sequencer.reads_compared] \
    unknown_outputs [figure $reset sequencer.unknown_outputs]]

# The first failures go to stderr; the logs hold them all.
set shown 0
foreach line [split $bench\n$reset \n] {
    if {([string match "*FAILED*" $line] || [string match "*unknown:*" $line]) && [incr shown] <= 20} {
        puts stderr $line
    }
}
dict for {name value} $figures {
    puts "$name = $value"
}
