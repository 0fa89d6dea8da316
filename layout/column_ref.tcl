# ============================================================================
# column_ref.tcl    full-VDD reference column over the same array
# ============================================================================
# The reference precharger sits on the same 16-cell array (y 0 to 52.37),
# and the reference write driver and the sense amplifier hang below it.  The
# array's cvdd track is strapped to the vdd row at every n-tap row, so the
# cells run from vdd.  din runs up past the sense amplifier on met2, and
# dout leaves at the bottom edge.

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

set array_h     52.37
set driver_h    7.30
set sense_h     18.07
set din_x       1.655   ;# write driver's din track, the array's vdd track
set cvdd_x      0.92
set via         0.26    ;# via1 as Magic draws it, enclosures included
set m2_w        0.14

# line centres, from each leaf's own origin (precharger) or top (the rest)
set pc_y        2.19
set vdd_pre_y   3.335
set cs_d        0.76
set vdd_wr_d    3.32
set cs_b_d      4.885
set vdd_data_d  5.535
set sae_d       9.325
set vdd_sen_d   8.18

# array rows: wordlines and the n-tap rows between row pairs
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
foreach leaf {cell_array precharge_ref write_driver_ref sense_amp} {
    gds read build/layout/$leaf.gds
}

load column_ref
box 0 0 0 0
getcell cell_array child 0 0 parent 0 0
getcell precharge_ref child 0 0 parent 0 ${array_h}um
getcell write_driver_ref child 0 0 parent 0 0
getcell sense_amp child 0 0 parent 0 -${driver_h}um

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# ----------------------------------------------------------------------------
# cvdd to vdd, and din past the sense amplifier
# ----------------------------------------------------------------------------

set h [expr {$via / 2}]
for {set y $margin} {$y < $array_h} {set y [expr {$y + 2 * $height}]} {
    rect m1 [expr {$cvdd_x - $h - 0.03}] [expr {$y - $h}] [expr {$cvdd_x + $h + 0.03}] [expr {$y + $h}]
    rect v1 [expr {$cvdd_x - $h}] [expr {$y - $h}] [expr {$cvdd_x + $h}] [expr {$y + $h}]
    rect m2 [expr {$cvdd_x - $h}] [expr {$y - $h - 0.03}] [expr {$cvdd_x + $h}] [expr {$y + $h + 0.03}]
}

set bottom [expr {-$driver_h - $sense_h}]
rect m2 [expr {$din_x - $m2_w / 2}] $bottom [expr {$din_x + $m2_w / 2}] -$driver_h

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# a label on a speck of its own metal, since the top cell holds no wiring
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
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
pin pc        m1 0.3 [expr {$array_h + $pc_y}]
pin vdd_pre   m1 0.7 [expr {$array_h + $vdd_pre_y}]
pin cs        m1 0.1 -$cs_d
pin vdd_write m1 0.7 -$vdd_wr_d
pin cs_b      m1 0.1 -$cs_b_d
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
puts "column_ref: $errors Magic DRC errors"
if {$errors != 0} {
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes]" }
    exit 1
}
gds write build/layout/column_ref.gds
quit -noprompt
