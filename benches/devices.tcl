#!/usr/bin/env tclsh
# ============================================================================
# devices.tcl    drain current of each corner against typical
# ============================================================================
# usage: tclsh benches/devices.tcl                 (a command bench of signoff)
#        tclsh benches/devices.tcl figures CORNER_LOG TYPICAL_LOG
#        tclsh benches/devices.tcl lengths LVT_LOG
#
# Runs one 0.42/0.15 um nfet_01v8 and pfet_01v8 at |Vgs| = |Vds| = VDD twice:
# with the corner's models, and with the typical device parameters at the
# same supply and temperature.  A device is fast by its current over the
# typical one, less one, in percent, and slow by the same figure negated.
#
# The sense amplifier's input pair sees a read bitline near 0.65 V.  A third
# run at the corner prints nfet_01v8_lvt drain current at that gate for four
# channel lengths, because the kit's short lvt bins carry a higher threshold.

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc deck {header} {
    return "devices: drain current at VDD
.include $header
Vdrain  drain  0 {vdd}
Vsource source 0 {vdd}
Xn drain  drain  0      0      sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp 0      0      source source sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.op
.control
run
let nmos_ua = -1e6 * i(vdrain)
let pmos_ua = -1e6 * i(vsource)
print nmos_ua pmos_ua
.endc
.end
"
}

# W 1 um at a 0.65 V gate and 0.7 V drain, one drain source a length
set lengths {0p15 0.15 0p25 0.25 0p5 0.5 1p0 1}

proc lvt_deck {header} {
    set devices {}
    set names {}
    set printed {}
    foreach {name length} $::lengths {
        append devices "Vd_$name d_$name 0 0.7\n"
        append devices "Xl_$name d_$name gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=$length nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        append names "let lvt_l${name}_ua = -1e6 * i(vd_$name)\n"
        lappend printed lvt_l${name}_ua
    }
    return "devices: nfet_01v8_lvt drain current against channel length
.include $header
Vgate gate 0 0.65
$devices.op
.control
run
$names
print $printed
.endc
.end
"
}

# The typical corner shares every card with the others but the device
# parameters and the corner's model files.
proc typical {header} {
    regsub -all {parameters_fet_\w+\.spice} $header {parameters_fet_tt.spice} header
    regsub -all {corners/\w+\.spice} $header {corners/tt.spice} header
    regsub -all {corners/\w+/specialized_cells\.spice} $header {corners/tt/specialized_cells.spice} header
    return $header
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc current {log name} {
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
    if {![string is double -strict $value] || $value <= 0} {
        error "$name is not a positive current: $value"
    }
    return $value
}

proc figures {corner typical} {
    foreach device {nmos pmos} {
        set at     [current $corner ${device}_ua]
        set nominal [current $typical ${device}_ua]
        puts [format "%s_ua = %.4g" $device $at]
        puts [format "typical_%s_ua = %.4g" $device $nominal]
        set fast [expr {100.0 * ($at / $nominal - 1)}]
        puts [format "%s_fast_pct = %.3f" $device $fast]
        puts [format "%s_slow_pct = %.3f" $device [expr {-$fast}]]
    }
}

proc lengths {log} {
    foreach {name length} $::lengths {
        puts [format "lvt_l%s_ua = %.4g" $name [current $log lvt_l${name}_ua]]
    }
}

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc simulate {name header {make deck}} {
    set folder $::env(SIGNOFF_DIR)
    set path [file join $folder $name.spice]
    set file [open $path w]
    puts $file $header
    close $file
    set file [open [file join $folder $name.sp] w]
    puts $file [$make $path]
    close $file
    if {[catch {exec ngspice -b [file join $folder $name.sp] 2>@1} log]} {
        error "ngspice failed on $name: $log"
    }
    set file [open [file join $folder $name.log] w]
    puts $file $log
    close $file
    return $log
}

switch -- [lindex $argv 0] {
    figures {
        figures [slurp [lindex $argv 1]] [slurp [lindex $argv 2]]
    }
    lengths {
        lengths [slurp [lindex $argv 1]]
    }
    default {
        set header [slurp $env(SIGNOFF_HEADER)]
        figures [simulate corner $header] [simulate typical [typical $header]]
        lengths [simulate lvt $header lvt_deck]
    }
}
