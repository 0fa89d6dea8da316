# ============================================================================
# precharge_ref.tcl    full-VDD precharger and equalizer above the array
# ============================================================================
# The block spans x 0 to 1.84 and y 0 to 3.80, and sits on the array's top
# edge at y 0.  Its well keeps nwell.2a from the array's, so the lowest 1.27
# holds only the bitline tracks.  The equalizer sits under the two
# precharge devices, and all three gates meet on one poly between the rows.

load precharge_ref

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

set pitch       1.84
set height      3.80
set ct          0.17    ;# licon and mcon
set via         0.26    ;# via1 as Magic draws it, enclosures included
set li_over     0.08    ;# li.5
set well_over   0.18    ;# difftap.8 and difftap.10

# x, left half (the right half mirrors it)
set row_x1      0.365   ;# precharge row, licon.5a past its end contacts
set ct_x1       0.405
set gate_x1     0.63
set gate_x2     0.78
set eq_x1       0.58    ;# equalizer row
set eqct_x1     0.62
set eqg_x1      0.845   ;# equalizer gate, licon.11 from its contacts

# y, from the array edge up
set nwell_y1    1.27    ;# nwell.2a from the array well
set eq_y1       1.45
set eq_y2       1.87
set pc_y1       2.105   ;# pc contact, licon.9 from both rows
set row_y1      2.51
set row_y2      2.93
set ntap_y1     3.20
set ntap_y2     3.47

set bl_x        0.55
set m2_w        0.14

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a rectangle and its mirror about the centre line
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$::pitch - $x2}] $y1 [expr {$::pitch - $x1}] $y2
}

proc cut {layer x y} {
    rect $layer $x $y [expr {$x + $::ct}] [expr {$y + $::ct}]
}

# via1 with its met1 and met2 pads, centred at x y
proc via1 {x y} {
    set h [expr {$::via / 2}]
    rect m1 [expr {$x - $h - 0.03}] [expr {$y - $h}] [expr {$x + $h + 0.03}] [expr {$y + $h}]
    rect v1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect m2 [expr {$x - $h}] [expr {$y - $h - 0.03}] [expr {$x + $h}] [expr {$y + $h + 0.03}]
}

# an mcon on a contact, with met1 out to a via1 at x_via
proc mcon_to {x y x_via} {
    cut mcon $x $y
    set c [expr {$y + $::ct / 2}]
    set x1 [expr {min($x - 0.06, $x_via - $::via / 2 - 0.03)}]
    set x2 [expr {max($x + $::ct + 0.06, $x_via + $::via / 2 + 0.03)}]
    rect m1 $x1 [expr {$c - $::via / 2}] $x2 [expr {$c + $::via / 2}]
    via1 $x_via $c
}

set h       [expr {$ct / 2}]
set centre  [expr {$pitch / 2}]
set mct_x1  [expr {$centre - $h}]
set blb_x   [expr {$pitch - $bl_x}]
set eq_ct   [expr {($eq_y1 + $eq_y2) / 2 - $h}]
set row_ct  [expr {($row_y1 + $row_y2) / 2 - $h}]
set ntap_ct [expr {($ntap_y1 + $ntap_y2) / 2 - $h}]

# ----------------------------------------------------------------------------
# Diffusion and well
# ----------------------------------------------------------------------------

rect pdiff $eq_x1 $eq_y1 [expr {$pitch - $eq_x1}] $eq_y2
rect pdiff $row_x1 $row_y1 [expr {$pitch - $row_x1}] $row_y2
rect nsd   0 $ntap_y1 $pitch $ntap_y2
rect nwell -$well_over $nwell_y1 [expr {$pitch + $well_over}] $height

# ----------------------------------------------------------------------------
# Poly
# ----------------------------------------------------------------------------

rect poly $eqg_x1 [expr {$eq_y1 - 0.13}] [expr {$pitch - $eqg_x1}] [expr {$pc_y1 - 0.08}]
rect poly $gate_x1 [expr {$pc_y1 - 0.08}] [expr {$pitch - $gate_x1}] [expr {$pc_y1 + $ct + 0.08}]
pair poly $gate_x1 [expr {$pc_y1 + $ct + 0.08}] $gate_x2 [expr {$row_y2 + 0.13}]

# ----------------------------------------------------------------------------
# Contacts and local interconnect
# ----------------------------------------------------------------------------

cut pc $mct_x1 $pc_y1
rect li [expr {$mct_x1 - $li_over}] $pc_y1 [expr {$mct_x1 + $ct + $li_over}] [expr {$pc_y1 + $ct}]

pair pdc $eqct_x1 $eq_ct [expr {$eqct_x1 + $ct}] [expr {$eq_ct + $ct}]
pair li $eqct_x1 [expr {$eq_ct - $li_over}] [expr {$eqct_x1 + $ct}] [expr {$eq_ct + $ct + $li_over}]
pair pdc $ct_x1 $row_ct [expr {$ct_x1 + $ct}] [expr {$row_ct + $ct}]
pair li $ct_x1 [expr {$row_ct - $li_over}] [expr {$ct_x1 + $ct}] [expr {$row_ct + $ct + $li_over}]

# vdd from the middle of the row up to the n-tap
cut pdc $mct_x1 $row_ct
rect li $mct_x1 [expr {$row_ct - $li_over}] [expr {$mct_x1 + $ct}] $ntap_ct
foreach x [list $ct_x1 $mct_x1 [expr {$pitch - $ct_x1 - $ct}]] {
    cut nsc $x $ntap_ct
    cut mcon $x $ntap_ct
}
rect li 0 $ntap_ct $pitch [expr {$ntap_ct + $ct}]

# ----------------------------------------------------------------------------
# Metal
# ----------------------------------------------------------------------------

cut mcon $mct_x1 $pc_y1
rect m1 0 [expr {$pc_y1 - 0.03}] $pitch [expr {$pc_y1 + $ct + 0.03}]
rect m1 0 [expr {$ntap_ct - 0.055}] $pitch [expr {$ntap_ct + $ct + 0.055}]

# bitline contacts of both rows to the tracks
foreach {x y} [list $eqct_x1 $eq_ct $ct_x1 $row_ct] {
    mcon_to $x $y $bl_x
    mcon_to [expr {$pitch - $x - $ct}] $y $blb_x
}

foreach x [list $bl_x $blb_x] {
    rect m2 [expr {$x - $m2_w / 2}] 0 [expr {$x + $m2_w / 2}] [expr {$row_ct + $h}]
}

# ----------------------------------------------------------------------------
# Labels, check and output
# ----------------------------------------------------------------------------

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
pin bl  m2 $bl_x 0.1
pin blb m2 $blb_x 0.1
pin pc  m1 0.3 [expr {$pc_y1 + $h}]
pin vdd m1 0.7 [expr {$ntap_ct + $h}]

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "precharge_ref: $errors Magic DRC errors"
if {$errors != 0} {
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes]" }
    exit 1
}
gds write build/layout/precharge_ref.gds
quit -noprompt
