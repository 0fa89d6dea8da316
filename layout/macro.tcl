# ============================================================================
# macro.tcl    16-word macro: columns, row decoder and line drivers
# ============================================================================
# The origin is the lower left corner of column 0's cell array.  The decoder
# (x -8.7 to 0, y 0 to 52.37) and the line drivers (below it, y -27.02 to 0)
# have that origin too and abut the columns' left edge, where the wordlines
# and the periphery's control lines meet them on met1.  The columns stand at
# their pitch from x = 0.  pc, pc_b and eq_b leave the drivers on met2
# landings below their top edge and climb over the decoder on met3 to the
# precharger's lines above the array.  vdd and vss run on met3 straps across
# the array (its n-tap rows and vss rows), which also take the decoder's
# met2 rails and the drivers' supplies, and on met4 spines right of the
# array, which take the periphery's vdd lines.  Pin positions are read from
# the blocks' own labels.

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

set columns     16
set pitch       1.84
set rows        16
set height      3.24
set margin      0.265
set bottom      -27.02
set top         58.52
set dec_left    -8.7
set edge_left   -12.9

# column tracks and line centres
set vss_x       0.185
set vdd_x       1.655
set din_x       1.655
set dout_x      0.92
set pc_b_y      53.415
set pc_y        56.295
set eq_b_y      58.205
set vdd_lines   {57.06 -1.585 -7.10 -17.13}

# lines over the decoder: met3 channel, column line
set climb       [list pc -4.2 $pc_y  eq_b -4.9 $eq_b_y  pc_b -5.6 $pc_b_y]
set line_w      0.4

# via stacks on the drivers' supply rails, right and left of the block
set right_x     -1.3
set left_x      -12.65

# supply straps and spines
set strap_w     0.4
set vdd_strap   [expr {$margin}]          ;# n-tap rows, every 6.48
set vss_strap   2.435                     ;# vss rows, every 6.48
set dec_vdd     {-2.95 -2.3}              ;# via columns on the decoder's rails
set vdd_end     -3.45
set dec_vss     {-1.5 -0.75}
set vdd_spine   {30.0 31.0}
set vss_spine   {31.4 32.4}

# Magic's via sizes, enclosures included
set v1          0.26
set v2          0.28
set v3          0.32

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc snap {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via2 onto a met2 track or rail, the track widened to hold it
proc via2 {x y} {
    square v2 $x $y $::v2
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.225}] [expr {$x + 0.14}] [expr {$y + 0.225}]
}

# met1 up to met3, or to met4
proc stack {x y {top m4}} {
    square v1 $x $y $::v1
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    square v2 $x $y $::v2
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    if {$top eq "m4"} { square v3 $x $y $::v3 }
}

# a pin label on a speck of the metal it names
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
# The blocks' own labels are erased: sixteen columns each naming bl, din and
# dout, and the decoder's wl_en (the drivers' wl_en_o here), would join
# separate nets by name in the flattened extraction.

# The sense amplifiers' implant band is a mask hint, which only survives the
# read as one.
gds maskhints yes
foreach block {column row_decoder control_driver} {
    gds read build/layout/$block.gds
}

# a block's pin position, read before its labels go
units microns
proc where {cell name} {
    load $cell
    box 0 0 0 0
    findlabel $name
    lrange [box values] 0 1
}
foreach name {a0 a1 a2 a3 wl_en} {
    set decoder($name) [where row_decoder $name]
}
foreach name {pc eq_b pc_b wl_en_o eq wl_en sae cs pre vss vdd_cs vdd_wl vdd_eq vdd_pc vdd_sae} {
    set driver($name) [where control_driver $name]
}

# a block's paint of one layer in a window, as its bounding box
proc probe {cell layer x1 y1 x2 y2} {
    load $cell
    box ${x1}um ${y1}um ${x2}um ${y2}um
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4} { error "no $layer in $cell at $x1 $y1 $x2 $y2" }
    return $found
}

# the drivers' vss track at the right edge, and where the supply rails of
# the right-hand domains end
set vss_y [lindex $driver(vss) 1]
set vss_track [probe control_driver m2 -1 [expr {$vss_y - 0.3}] 0 [expr {$vss_y + 0.3}]]
foreach name {vdd_eq vdd_pc vdd_sae} {
    set y [lindex $driver($name) 1]
    set rail_end($name) [lindex [probe control_driver m1 -3 [expr {$y - 0.05}] 0 [expr {$y + 0.05}]] 2]
}
foreach cell {bitcell cell_array precharge_cs write_driver_cs sense_amp column
              row_decoder control_driver} {
    load $cell
    select top cell
    erase labels
}

proc column_x {column} {
    expr {$column * $::pitch}
}

load macro
box 0 0 0 0
for {set column 0} {$column < $columns} {incr column} {
    getcell column child 0 0 parent [snap [column_x $column]]um 0
}
getcell row_decoder child 0 0 parent 0 0
getcell control_driver child 0 0 parent 0 0
set right [expr {[column_x [expr {$columns - 1}]] + $pitch}]

# ----------------------------------------------------------------------------
# Supply straps over the array
# ----------------------------------------------------------------------------

for {set pair 0} {$pair <= $rows / 2} {incr pair} {
    set y [expr {$vdd_strap + $pair * 2 * $height}]
    rect m3 $vdd_end [expr {$y - $strap_w / 2}] [lindex $vdd_spine 1] [expr {$y + $strap_w / 2}]
    foreach x $dec_vdd { via2 $x $y }
    for {set column 0} {$column < $columns} {incr column} {
        via2 [expr {[column_x $column] + $vdd_x}] $y
    }
    square v3 [expr {([lindex $vdd_spine 0] + [lindex $vdd_spine 1]) / 2}] $y $v3
}

for {set pair 0} {$pair < $rows / 2} {incr pair} {
    set y [expr {$vss_strap + $pair * 2 * $height}]
    rect m3 [expr {[lindex $dec_vss 0] - 0.2}] [expr {$y - $strap_w / 2}] [lindex $vss_spine 1] [expr {$y + $strap_w / 2}]
    foreach x $dec_vss { via2 $x $y }
    for {set column 0} {$column < $columns} {incr column} {
        via2 [expr {[column_x $column] + $vss_x}] $y
    }
    square v3 [expr {([lindex $vss_spine 0] + [lindex $vss_spine 1]) / 2}] $y $v3
}

# ----------------------------------------------------------------------------
# Spines and the periphery's vdd lines
# ----------------------------------------------------------------------------

rect m4 [lindex $vdd_spine 0] $bottom [lindex $vdd_spine 1] $top
rect m4 [lindex $vss_spine 0] $bottom [lindex $vss_spine 1] $top

set stack_x [expr {([lindex $vdd_spine 0] + [lindex $vdd_spine 1]) / 2}]
foreach y $vdd_lines {
    rect m1 [expr {$right - 0.1}] [expr {$y - 0.135}] [expr {$stack_x + 0.2}] [expr {$y + 0.135}]
    stack $stack_x $y
}

# ----------------------------------------------------------------------------
# Precharger lines from the drivers over the decoder
# ----------------------------------------------------------------------------

foreach {name channel line_y} $climb {
    lassign $driver($name) x via_y
    set h [expr {$line_w / 2}]
    via2 $x $via_y
    rect m3 [expr {$channel - $h}] [expr {$via_y - $h}] [expr {$x + $h}] [expr {$via_y + $h}]
    rect m3 [expr {$channel - $h}] [expr {$via_y - $h}] [expr {$channel + $h}] [expr {$line_y + $h}]
    square v2 $channel $line_y $v2
    rect m2 [expr {$channel - 0.2}] [expr {$line_y - 0.25}] [expr {$channel + 0.2}] [expr {$line_y + 0.25}]
    square v1 $channel $line_y $v1
    rect m1 [expr {$channel - 0.2}] [expr {$line_y - 0.16}] [expr {$channel + 0.2}] [expr {$line_y + 0.16}]
    rect m1 $channel [expr {$line_y - 0.115}] 0.1 [expr {$line_y + 0.115}]
}

# ----------------------------------------------------------------------------
# wl_en from the drivers to the decoder
# ----------------------------------------------------------------------------

set from [lindex $driver(wl_en_o) 0]
set to   [lindex $decoder(wl_en) 0]
rect m2 [expr {min($from, $to) - 0.07}] -0.3 [expr {max($from, $to) + 0.07}] -0.16
rect m2 [expr {$to - 0.07}] -0.3 [expr {$to + 0.07}] 0

# ----------------------------------------------------------------------------
# Drivers' supplies
# ----------------------------------------------------------------------------
# vdd_eq, vdd_pc and vdd_sae come out at the right on met3 to the lowest vdd
# strap.  vdd_cs and vdd_wl come out at the left, and met4 crosses the
# precharger lines' channels to the same strap.  vss leaves its track at the
# drivers' right edge on met4, over the vdd strap, to the lowest vss strap.

set lowest 0
foreach name {vdd_eq vdd_pc vdd_sae} {
    set y [lindex $driver($name) 1]
    rect m1 [expr {$rail_end($name) - 0.1}] [expr {$y - 0.2}] [expr {$right_x + 0.25}] [expr {$y + 0.2}]
    stack $right_x $y m3
    set lowest [expr {min($lowest, $y)}]
}
rect m3 [expr {$right_x - 0.2}] $lowest [expr {$right_x + 0.2}] [expr {$vdd_strap + $strap_w / 2}]

set lowest 0
foreach name {vdd_cs vdd_wl} {
    lassign $driver($name) x y
    rect m1 [expr {$left_x - 0.25}] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
    stack $left_x $y m3
    set lowest [expr {min($lowest, $y)}]
}
rect m3 [expr {$left_x - 0.2}] $lowest [expr {$left_x + 0.2}] [expr {$vdd_strap + $strap_w / 2}]
set bridge_end [expr {$vdd_end + 0.25}]
rect m4 [expr {$left_x - 0.2}] [expr {$vdd_strap - 0.2}] [expr {$bridge_end + 0.2}] [expr {$vdd_strap + 0.2}]
square v3 $left_x $vdd_strap $v3
square v3 $bridge_end $vdd_strap $v3

set x [expr {([lindex $vss_track 0] + [lindex $vss_track 2]) / 2}]
set y [expr {$vss_y - 0.2}]
via2 $x $y
rect m3 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
square v3 $x $y $v3
rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$vss_strap + 0.2}]
square v3 $x $vss_strap $v3

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

set edge [expr {$bottom + 0.07}]
for {set column 0} {$column < $columns} {incr column} {
    pin din$column  m2 [expr {[column_x $column] + $din_x}] $edge
    pin dout$column m2 [expr {[column_x $column] + $dout_x}] $edge
}

foreach name {a0 a1 a2 a3} {
    set y [lindex $decoder($name) 1]
    rect m1 $edge_left [expr {$y - 0.13}] [expr {$dec_left + 0.1}] [expr {$y + 0.13}]
    pin $name m1 [expr {$edge_left + 0.07}] $y
}

foreach name {eq wl_en sae cs pre} {
    pin $name m2 [lindex $driver($name) 0] [expr {$bottom + 0.07}]
}

box [lindex $vdd_spine 0]um ${bottom}um [lindex $vdd_spine 1]um [expr {$bottom + 0.5}]um
label vdd c m4
port make
box [lindex $vss_spine 0]um ${bottom}um [lindex $vss_spine 1]um [expr {$bottom + 0.5}]um
label vss c m4
port make

# ----------------------------------------------------------------------------
# Check and output
# ----------------------------------------------------------------------------

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "macro: $errors Magic DRC errors"
if {$errors != 0} {
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes]"
        foreach b [lrange $boxes 0 3] { puts "    $b" }
    }
    exit 1
}
lef write build/layout/macro.lef
gds write build/layout/macro.gds
quit -noprompt
