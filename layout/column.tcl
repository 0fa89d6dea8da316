# ============================================================================
# column.tcl    charge-sharing column, array and periphery
# ============================================================================
# The precharger sits on the 16-cell array (y 0 to 52.37), and the write
# driver and sense amplifier hang below it.  The leaves draw their own share
# of the met2 tracks, so stacking them joins bl, blb, cvdd and vss.  din runs
# up past the sense amplifier on met2, and dout leaves at the bottom edge.

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

set array_h     52.37
set driver_h    8.95
set sense_h     18.07
set din_x       1.655   ;# write driver's din track, the array's vdd track
set m2_w        0.14

# line centres, from each leaf's own origin (precharger) or top (the rest)
set pc_b_y      1.045
set pc_y        3.925
set vdd_pre_y   4.69
set eq_b_y      5.835
set cs_b_d      0.265
set cs_d        0.785
set vdd_wr_d    1.585
set vdd_data_d  7.10
set sae_d       9.325
set vdd_sen_d   8.18

# wordlines of the array, rows paired about their shared bitline contacts
set rows        16
set height      3.24
set margin      0.265
set wl_y        0.385

# ----------------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------------

# The sense amplifier's implant band is a mask hint, which only survives
# the read as one.
gds maskhints yes
foreach leaf {cell_array precharge_cs write_driver_cs sense_amp} {
    gds read build/layout/$leaf.gds
}

load column
box 0 0 0 0
getcell cell_array child 0 0 parent 0 0
getcell precharge_cs child 0 0 parent 0 ${array_h}um
getcell write_driver_cs child 0 0 parent 0 0
getcell sense_amp child 0 0 parent 0 -${driver_h}um

# ----------------------------------------------------------------------------
# din past the sense amplifier
# ----------------------------------------------------------------------------

set bottom [expr {-$driver_h - $sense_h}]
box [expr {$din_x - $m2_w / 2}]um ${bottom}um [expr {$din_x + $m2_w / 2}]um -${driver_h}um
paint m2

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# a label on a speck of its own metal, since the top cell holds no wiring
proc pin {name layer x y} {
    box [expr {$x - 0.07}]um [expr {$y - 0.07}]um [expr {$x + 0.07}]um [expr {$y + 0.07}]um
    paint $layer
    label $name c $layer
}

for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2 == 0} {
        set y [expr {$margin + ($row + 1) * $height - $wl_y}]
    } else {
        set y [expr {$margin + $row * $height + $wl_y}]
    }
    pin wl$row m1 0.92 $y
}

set sense_top -$driver_h
pin pc_b      m1 0.7 [expr {$array_h + $pc_b_y}]
pin pc        m1 0.7 [expr {$array_h + $pc_y}]
pin vdd_pre   m1 0.7 [expr {$array_h + $vdd_pre_y}]
pin eq_b      m1 0.7 [expr {$array_h + $eq_b_y}]
pin cs_b      m1 0.1 -$cs_b_d
pin cs        m1 0.1 -$cs_d
pin vdd_write m1 0.7 -$vdd_wr_d
pin vdd_data  m1 0.7 -$vdd_data_d
pin sae       m1 0.1 [expr {$sense_top - $sae_d}]
pin vdd_sense m1 0.7 [expr {$sense_top - $vdd_sen_d}]
pin vdd       m2 $din_x [expr {$array_h / 2}]
pin vss       m2 0.185 [expr {$array_h / 2}]
pin din       m2 $din_x [expr {$bottom + 0.1}]
pin dout      m2 0.92 [expr {$bottom + 0.1}]

# ----------------------------------------------------------------------------
# Check and output
# ----------------------------------------------------------------------------

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "column: $errors Magic DRC errors"
if {$errors != 0} {
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes]" }
    exit 1
}
gds write build/layout/column.gds
quit -noprompt
