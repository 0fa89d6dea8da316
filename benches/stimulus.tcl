#!/usr/bin/env tclsh
# ============================================================================
# stimulus.tcl    phase and address sources for the column benches
# ============================================================================
# usage: tclsh benches/stimulus.tcl SEQUENCE [SEPARATOR] > FILE
#
# Writes one PWL source a phase input (eq wl_en sae cs pre), address bit and
# data input, named V<signal> and driving node <signal>_src, on the cycle
# table of the architecture: eight 5 ns cycles an access, the first access
# starting at 60 ns, after the supply ramp.  Levels are {vdd}, so the deck's
# supply parameter follows the corner.  SEPARATOR joins a cell instance to its
# storage node: "." in the schematic column, "_" in the extracted one.

set cycle   5e-9
set edge    150e-12
set first   60e-9
set ramp    20e-9
set signals {eq wl_en sae cs pre a0 a1 a2 a3 din}

# ----------------------------------------------------------------------------
# Sequences: {write WORD DATA}, {read WORD}, {early WORD}, {idle CYCLES},
# {preset WORD DATA}
# ----------------------------------------------------------------------------
# An early read raises sense enable one cycle early, with the wordline, as a
# slip of the sequencer would.  A preset is a write before the measured
# accesses, which gets no access number and no check.
# ----------------------------------------------------------------------------

proc sequence {name} {
    switch -- $name {
        column {
            # each read after the opposite data, one after 200 ns idle, then
            # an early read and a read of another word
            return {
                {write 3 0} {write 12 1} {read 3} {read 12} {read 3}
                {idle 40} {read 12} {early 3} {read 12}
            }
        }
        flips {
            # the inverse of the starting checkerboard, then every word read
            set accesses {}
            for {set word 0} {$word < 16} {incr word} {
                lappend accesses [list write $word [expr {($word + 1) % 2}]]
            }
            for {set word 0} {$word < 16} {incr word} {
                lappend accesses [list read $word]
            }
            return $accesses
        }
        mismatch {
            # Under mismatch at slow NMOS, fast PMOS and -40 C, some cells
            # resolve against their .ic as the supply ramps, so the
            # starting checkerboard is written before the flips sequence.
            set accesses {}
            for {set word 0} {$word < 16} {incr word} {
                lappend accesses [list preset $word [expr {$word % 2}]]
            }
            return [concat $accesses [sequence flips]]
        }
        default {
            error "unknown sequence $name"
        }
    }
}

# ----------------------------------------------------------------------------
# Levels cycle by cycle
# ----------------------------------------------------------------------------

proc levels {accesses} {
    set rows {}
    set word 0
    set data 0
    foreach access $accesses {
        lassign $access kind argument value
        if {$kind eq "idle"} {
            for {set n 0} {$n < $argument} {incr n} {
                lappend rows [list 0 0 0 0 1 $word $data]
            }
            continue
        }
        set word $argument
        if {$kind eq "preset"} { set kind write }
        if {$kind eq "write"} { set data $value }
        for {set n 0} {$n < 8} {incr n} {
            set eq    [expr {$n == 1 || $n == 2}]
            set wl    [expr {$n == 3}]
            set cs    [expr {$n == 3 && $kind eq "write"}]
            set sae   [expr {($n == 4 && $kind ne "write") || ($n == 3 && $kind eq "early")}]
            set pre   [expr {$n >= 5}]
            lappend rows [list $eq $wl $sae $cs $pre $word $data]
        }
    }
    return $rows
}

proc bit {row name} {
    lassign $row eq wl sae cs pre word data
    switch -- $name {
        eq - sae - cs - pre { return [set $name] }
        wl_en   { return $wl }
        din     { return $data }
        default { return [expr {($word >> [string index $name 1]) & 1}] }
    }
}

# ----------------------------------------------------------------------------
# PWL text
# ----------------------------------------------------------------------------

proc level {value} { expr {$value ? "{vdd}" : "0"} }

proc nanoseconds {seconds} {
    set text [format %.3f [expr {$seconds * 1e9}]]
    return "[string trimright [string trimright $text 0] .]n"
}

proc source {name rows} {
    global cycle edge first ramp
    # Reset holds pre high while the supply ramps, so pre rises with it.
    set initial [expr {$name eq "pre"}]
    set points [list 0 0 [nanoseconds $ramp] [level $initial]]
    set now $initial
    set n 0
    foreach row $rows {
        set value [bit $row $name]
        if {$value != $now} {
            set start [expr {$first + $n * $cycle}]
            lappend points [nanoseconds $start] [level $now]
            lappend points [nanoseconds [expr {$start + $edge}]] [level $value]
            set now $value
        }
        incr n
    }
    set text "V$name ${name}_src 0 PWL("
    set line $text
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

set name      [lindex $argv 0]
set separator [expr {[llength $argv] > 1 ? [lindex $argv 1] : "."}]

# The precharge bench takes only the starting checkerboard of its four
# columns.
if {$name eq "cells"} {
    puts "* Generated by benches/stimulus.tcl cells (make stimulus); do not edit"
    set nodes {}
    foreach column {xcol0 xcol1 xcol2 xcol3} {
        for {set word 0} {$word < 16} {incr word} {
            set high [expr {$word % 2 ? "q" : "qb"}]
            set low  [expr {$word % 2 ? "qb" : "q"}]
            set cell $column.xcell$word$separator
            puts ".ic v($cell$high)=0.3 v($cell$low)=0"
            lappend nodes ${cell}q ${cell}qb
        }
    }
    puts ".control\nset cell_nodes = ( $nodes )\n.endc"
    exit 0
}
set rows [levels [sequence $name]]
puts "* Generated by benches/stimulus.tcl $name (make stimulus); do not edit"
puts "* [llength $rows] cycles of [format %.3g [expr {$cycle * 1e9}]] ns from [format %.3g [expr {$first * 1e9}]] ns\n"
foreach signal $::signals {
    puts [source $signal $rows]
}
set start $first
foreach access [sequence $name] {
    lassign $access kind argument
    if {$kind eq "idle"} {
        set start [expr {$start + $argument * $cycle}]
        continue
    }
    if {$kind ne "preset"} {
        lappend starts [nanoseconds $start]
    }
    set start [expr {$start + 8 * $cycle}]
}
puts "\n* access start times, for the measurements"
set n 0
foreach start $starts {
    puts ".csparam access$n=$start"
    incr n
}
# Word w starts holding w mod 2 in both columns.  The supply ramps from zero,
# so the stored side starts a few hundred millivolts up and the cell resolves
# to it as the supply rises.
puts "\n* starting checkerboard in both columns"
set nodes {}
foreach column {xcol xref} {
    for {set word 0} {$word < 16} {incr word} {
        set high [expr {$word % 2 ? "q" : "qb"}]
        set low  [expr {$word % 2 ? "qb" : "q"}]
        set cell $column.xcell$word$separator
        puts ".ic v($cell$high)=0.3 v($cell$low)=0"
        lappend nodes ${cell}q ${cell}qb
    }
}
puts "\n* storage nodes, for the count of cells between the rails and for the"
puts "* flip count, and what each cell must hold at the end of every access"
set column_nodes    [lrange $nodes 0 31]
set reference_nodes [lrange $nodes 32 end]
set checks [expr {[llength $starts] + 1}]
puts ".control"
puts "set cell_nodes = ( $nodes )"
puts "set column_nodes = ( $column_nodes )"
puts "set reference_nodes = ( $reference_nodes )"
puts "let expected_start = vector(16) % 2"
foreach vector {check_at check_word check_write check_data} {
    puts "let $vector = vector($checks)"
}
puts "let check_at\[0\] = [lindex $starts 0]"
puts "let check_word\[0\] = -1"
set n 1
foreach access [sequence $name] {
    lassign $access kind word data
    if {$kind eq "idle" || $kind eq "preset"} continue
    puts "let check_at\[$n\] = [lindex $starts [expr {$n - 1}]] + 39n"
    puts "let check_word\[$n\] = $word"
    if {$kind eq "write"} {
        puts "let check_write\[$n\] = 1"
        puts "let check_data\[$n\] = $data"
    }
    incr n
}
puts ".endc"
puts ".param stop_time=[nanoseconds [expr {$first + [llength $rows] * $cycle + 1e-9}]]"
