#!/usr/bin/env tclsh
# ============================================================================
# plots.tcl    datasheet plots from sign-off simulations
# ============================================================================
# usage: tclsh doc/plots/plots.tcl (from the project root, after make build)

set config signoff/vassist_sram.toml
set out    build/plots
file mkdir $out

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc simulate {bench corner} {
    global config
    set folder build/signoff/vassist_sram.sim.$bench/spec/$bench/$corner
    if {![file exists $folder/run.log]} {
        exec signoff sim $config $bench --corner $corner >@ stdout 2>@ stderr
    }
    if {![file exists $folder/run.log]} {
        error "signoff sim left no run.log in $folder"
    }
    return $folder
}

proc figures {log names} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (\[-+0-9.eE\]+)\$" $text -> value]} {
            error "$log prints no $name"
        }
        lappend values $value
    }
    return $values
}

proc gnuplot {script arguments} {
    set setting {}
    foreach {name value} $arguments {
        append setting "$name='$value'; "
    }
    exec gnuplot -e $setting $script
}

# ----------------------------------------------------------------------------
# Waveforms, column bench at ss
# ----------------------------------------------------------------------------

set folder [simulate column ss_1v40_m40C]
if {![file exists $folder/waves.txt]} {
    error "$folder holds no waves.txt"
}
gnuplot doc/plots/waves.gp [list waves $folder/waves.txt png doc/plots/waves.png]

# ----------------------------------------------------------------------------
# Write energy breakdown, energy bench at tt
# ----------------------------------------------------------------------------

set folder [simulate energy tt_1v80_25C]
set handle [open $out/energy.dat w]
foreach {label column} {"assisted" col "reference" ref} {
    set parts [figures $folder/run.log [list write_${column}_pre_fj write_${column}_write_fj \
        write_${column}_cells_fj write_${column}_data_fj write_${column}_sense_fj \
        write_${column}_lines_fj]]
    puts $handle "\"$label\" [join $parts { }]"
}
close $handle
gnuplot doc/plots/energy.gp [list energy $out/energy.dat png doc/plots/energy.png]

puts "plots written to doc/plots"
