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

# Each bench and corner gets a folder of its own, emptied first so that no
# plot comes from a run of older sources.  A deck writes run.log and a
# command bench command.log.

proc simulate {bench corner log} {
    global config
    set out build/signoff/${bench}_$corner
    set folder $out/spec/$bench/$corner
    file delete -force $out

    # signoff sim exits non-zero on a missed row, which still leaves its log
    catch {exec signoff sim $config $bench --corner $corner --out $out >@ stdout 2>@ stderr}
    if {![file exists $folder/$log]} {
        error "signoff sim left no $log in $folder"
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

set folder [simulate column ss_1v40_m40C run.log]
if {![file exists $folder/waves.txt]} {
    error "$folder holds no waves.txt"
}
gnuplot doc/plots/waves.gp [list waves $folder/waves.txt png doc/plots/waves.png]

# ----------------------------------------------------------------------------
# Write energy breakdown, energy bench at tt
# ----------------------------------------------------------------------------

set folder [simulate energy tt_1v80_25C run.log]
set handle [open $out/energy.dat w]
foreach {label column} {"assisted" col "reference" ref} {
    set parts [figures $folder/run.log [list write_${column}_pre_fj write_${column}_write_fj \
        write_${column}_cells_fj write_${column}_data_fj write_${column}_sense_fj \
        write_${column}_lines_fj]]
    puts $handle "\"$label\" [join $parts { }]"
}
close $handle
gnuplot doc/plots/energy.gp [list energy $out/energy.dat png doc/plots/energy.png]

# ----------------------------------------------------------------------------
# Model against transistors, and minimum supply, model bench at every corner
# ----------------------------------------------------------------------------

set corners {
    tt_1v80_25C    "tt 1.8 V 25 C"
    ss_1v40_m40C   "ss 1.4 V -40 C"
    ff_1v95_85C    "ff 1.95 V 85 C"
    snfp_1v40_m40C "snfp 1.4 V -40 C"
    fnsp_1v40_85C  "fnsp 1.4 V 85 C"
}
set handle [open $out/model.dat w]
foreach {corner label} $corners {
    set folder [simulate model $corner command.log]
    lassign [figures $folder/command.log {access_ns column_access_ns vmin_v}] model transistors vmin
    puts $handle "\"$label\" $model $transistors $vmin"
}
close $handle
gnuplot doc/plots/model.gp [list model $out/model.dat png doc/plots/model.png]

puts "plots written to doc/plots"
