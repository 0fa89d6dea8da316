# ============================================================================
# precharge_cs.tcl    charge-sharing precharger above the array
# ============================================================================
# The block spans x 0 to 1.84 and y 0 to 6.15, and sits on the array's top
# edge at y 0.  The cross-coupled pair is drawn as two inverters whose gate
# polys run from the NMOS bar to the PMOS bar, the foot and head hang off
# the middle of each bar, and the lvt equalizer sits at the top under the
# eq_b line.  Everything is mirrored about the column centre except the two
# gate contacts, which are staggered.

load precharge_cs

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

set pitch       1.84
set height      6.15
set ct          0.17    ;# licon and mcon
set via         0.26    ;# via1 as Magic draws it, enclosures included
set li_over     0.08    ;# li.5
set well_over   0.18    ;# difftap.8 and difftap.10

# x, left half (the right half mirrors it)
set row_x1      0.22    ;# bar end, licon.5a past the bitline contact
set bct_x1      0.26    ;# bitline contact on the bars
set gate_x1     0.485   ;# inverter gate, licon.11 from the bitline contact
set gate_x2     0.635
set stem_x1     0.71    ;# foot and head strip W 0.42, poly.4 from the gate
set side_x1     0.305   ;# pc and pc_b contacts, licon.9 from the head strip
set gct_x1      0.60    ;# inverter gate contact, li.3 from the bitline li
set eq_x1       0.745   ;# equalizer gate, L 0.35
set eqct_x      0.55    ;# equalizer contacts under the bitline tracks
set eqrow_x1    0.425

# y, from the array edge up
set tap_y1      0.145   ;# p-tap, difftap.11 from the array well
set tap_y2      0.415
set foot_y0     0.685   ;# difftap.3 from the p-tap
set vssct_y1    0.745
set foot_y1     0.97    ;# pc_b gate, its pad poly.2 below the gate end caps
set foot_y2     1.12
set nbar_y1     1.52    ;# NMOS bar W 0.42
set nbar_y2     1.94
set gctl_y1     2.13    ;# left gate contact, licon.14 above the NMOS bar
set gctr_y1     2.60    ;# right gate contact, staggered by poly.2 between pads
set nwell_y1    2.45    ;# difftap.9 above the NMOS bar
set pbar_y1     3.005   ;# licon.9 above the right gate contact
set pbar_y2     3.425
set head_y1     3.85    ;# pc gate, its pad poly.2 above the gate end caps
set head_y2     4.00
set vddct_y1    4.055
set head_y3     4.285
set ntap_y1     4.555   ;# difftap.3 above the head strip
set ntap_y2     4.825
set eq_y1       5.095   ;# difftap.3 above the n-tap
set eq_y2       5.515
set eqgct_y1    5.75    ;# licon.9 above the equalizer

# metal 2 tracks of the array that continue here (vss bl blb)
set vss_x       0.185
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

# a contact cut of size ct with its lower left corner at x y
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

set h         [expr {$ct / 2}]
set centre    [expr {$pitch / 2}]
set row_x2    [expr {$pitch - $row_x1}]
set stem_x2   [expr {$pitch - $stem_x1}]
set ctc_x1    [expr {$centre - $h}]
set nbct_y1   [expr {($nbar_y1 + $nbar_y2) / 2 - $h}]
set pbct_y1   [expr {($pbar_y1 + $pbar_y2) / 2 - $h}]
set eqct_y1   [expr {($eq_y1 + $eq_y2) / 2 - $h}]
set footct_y1 [expr {($foot_y1 + $foot_y2) / 2 - $h}]
set headct_y1 [expr {($head_y1 + $head_y2) / 2 - $h}]
set tapct_y1  [expr {($tap_y1 + $tap_y2) / 2 - $h}]
set ntapct_y1 [expr {($ntap_y1 + $ntap_y2) / 2 - $h}]
set blb_x     [expr {$pitch - $bl_x}]

# ----------------------------------------------------------------------------
# Diffusion and wells
# ----------------------------------------------------------------------------

rect psd   0 $tap_y1 $pitch $tap_y2
rect ndiff $row_x1 $nbar_y1 $row_x2 $nbar_y2
rect ndiff $stem_x1 $foot_y0 $stem_x2 $nbar_y1
rect pdiff $row_x1 $pbar_y1 $row_x2 $pbar_y2
rect pdiff $stem_x1 $pbar_y2 $stem_x2 $head_y3
rect nsd   0 $ntap_y1 $pitch $ntap_y2
rect pdiff $eqrow_x1 $eq_y1 [expr {$pitch - $eqrow_x1}] $eq_y2
rect nwell -$well_over $nwell_y1 [expr {$pitch + $well_over}] $height

# ----------------------------------------------------------------------------
# Poly
# ----------------------------------------------------------------------------

# inverter gates, NMOS bar to PMOS bar
pair poly $gate_x1 [expr {$nbar_y1 - 0.13}] $gate_x2 [expr {$pbar_y2 + 0.13}]

# cross-coupling pads, left gate low and right gate high
rect poly [expr {$gct_x1 - 0.08}] [expr {$gctl_y1 - 0.05}] \
          [expr {$gct_x1 + $ct + 0.08}] [expr {$gctl_y1 + $ct + 0.05}]
rect poly [expr {$pitch - $gct_x1 - $ct - 0.08}] [expr {$gctr_y1 - 0.05}] \
          [expr {$pitch - $gct_x1 + 0.08}] [expr {$gctr_y1 + $ct + 0.05}]

# foot (pc_b) and head (pc), each with its pad on the left
foreach {y1 y2 cy} [list $foot_y1 $foot_y2 $footct_y1 $head_y1 $head_y2 $headct_y1] {
    rect poly [expr {$side_x1 - 0.08}] $y1 [expr {$stem_x2 + 0.13}] $y2
    rect poly [expr {$side_x1 - 0.08}] [expr {$cy - 0.05}] \
              [expr {$side_x1 + $ct + 0.08}] [expr {$cy + $ct + 0.05}]
}

# equalizer, lvt, with its eq_b pad above
rect poly $eq_x1 [expr {$eq_y1 - 0.13}] [expr {$pitch - $eq_x1}] [expr {$eqgct_y1 + $ct + 0.08}]
rect pfetlvt $eq_x1 $eq_y1 [expr {$pitch - $eq_x1}] $eq_y2

# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

foreach x [list $bct_x1 $ctc_x1 [expr {$pitch - $bct_x1 - $ct}]] {
    cut psc $x $tapct_y1
    cut nsc $x $ntapct_y1
}
cut ndc $ctc_x1 $vssct_y1
pair ndc $bct_x1 $nbct_y1 [expr {$bct_x1 + $ct}] [expr {$nbct_y1 + $ct}]
pair pdc $bct_x1 $pbct_y1 [expr {$bct_x1 + $ct}] [expr {$pbct_y1 + $ct}]
cut pdc $ctc_x1 $vddct_y1
pair pdc [expr {$eqct_x - $h}] $eqct_y1 [expr {$eqct_x + $h}] [expr {$eqct_y1 + $ct}]

cut pc $gct_x1 $gctl_y1
cut pc [expr {$pitch - $gct_x1 - $ct}] $gctr_y1
cut pc $side_x1 $footct_y1
cut pc $side_x1 $headct_y1
cut pc $ctc_x1 $eqgct_y1

# ----------------------------------------------------------------------------
# Local interconnect
# ----------------------------------------------------------------------------

rect li 0 $tap_y1 $pitch $tap_y2
rect li 0 $ntap_y1 $pitch $ntap_y2
rect li $ctc_x1 $tap_y2 [expr {$ctc_x1 + $ct}] [expr {$vssct_y1 + $ct + $li_over}]
rect li $ctc_x1 [expr {$vddct_y1 - $li_over}] [expr {$ctc_x1 + $ct}] $ntap_y1

# bitline columns joining the two bars
pair li $bct_x1 [expr {$nbct_y1 - $li_over}] [expr {$bct_x1 + $ct}] [expr {$pbct_y1 + $ct + $li_over}]

# left gate to blb, right gate to bl
rect li $gct_x1 [expr {$gctl_y1 - $li_over}] [expr {$gct_x1 + $ct}] [expr {$gctl_y1 + $ct + $li_over}]
rect li $gct_x1 $gctl_y1 [expr {$pitch - $bct_x1}] [expr {$gctl_y1 + $ct}]
rect li [expr {$pitch - $gct_x1 - $ct}] [expr {$gctr_y1 - $li_over}] \
        [expr {$pitch - $gct_x1}] [expr {$gctr_y1 + $ct + $li_over}]
rect li $bct_x1 $gctr_y1 [expr {$pitch - $gct_x1}] [expr {$gctr_y1 + $ct}]

# control pads
foreach y [list $footct_y1 $headct_y1] {
    rect li [expr {$side_x1 - $li_over}] $y [expr {$side_x1 + $ct + $li_over}] [expr {$y + $ct}]
}
rect li $ctc_x1 [expr {$eqgct_y1 - $li_over}] [expr {$ctc_x1 + $ct}] [expr {$eqgct_y1 + $ct + $li_over}]
pair li [expr {$eqct_x - $h}] [expr {$eqct_y1 - $li_over}] [expr {$eqct_x + $h}] [expr {$eqct_y1 + $ct + $li_over}]

# ----------------------------------------------------------------------------
# Metal 1 lines and via pads
# ----------------------------------------------------------------------------
# Control lines and rails cross the whole pitch and abut the next column.

foreach x [list $bct_x1 $ctc_x1 [expr {$pitch - $bct_x1 - $ct}]] {
    cut mcon $x $tapct_y1
    cut mcon $x $ntapct_y1
}
foreach y [list $footct_y1 $headct_y1] { cut mcon $side_x1 $y }
cut mcon $ctc_x1 $eqgct_y1

rect m1 0 [expr {$tapct_y1 - 0.05}] $pitch [expr {$tapct_y1 + $ct + 0.05}]
rect m1 0 [expr {$ntapct_y1 - 0.05}] $pitch [expr {$ntapct_y1 + $ct + 0.05}]
foreach y [list $footct_y1 $headct_y1 $eqgct_y1] {
    rect m1 0 [expr {$y - 0.03}] $pitch [expr {$y + $ct + 0.03}]
}

# bitline contacts to the tracks above
foreach y [list $nbct_y1 $pbct_y1] {
    mcon_to $bct_x1 $y $bl_x
    mcon_to [expr {$pitch - $bct_x1 - $ct}] $y $blb_x
}
mcon_to [expr {$eqct_x - $h}] $eqct_y1 $bl_x
mcon_to [expr {$blb_x - $h}] $eqct_y1 $blb_x

# ----------------------------------------------------------------------------
# Metal 2
# ----------------------------------------------------------------------------

set tap_y [expr {$tapct_y1 + $h}]
via1 $vss_x $tap_y
rect m2 [expr {$vss_x - $m2_w / 2}] 0 [expr {$vss_x + $m2_w / 2}] $tap_y
foreach x [list $bl_x $blb_x] {
    rect m2 [expr {$x - $m2_w / 2}] 0 [expr {$x + $m2_w / 2}] [expr {$eqct_y1 + $h}]
}

# ----------------------------------------------------------------------------
# Labels, check and output
# ----------------------------------------------------------------------------

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
pin bl   m2 $bl_x 0.1
pin blb  m2 $blb_x 0.1
pin vss  m1 0.7 $tap_y
pin vdd  m1 0.7 [expr {$ntapct_y1 + $h}]
pin pc_b m1 0.7 [expr {$footct_y1 + $h}]
pin pc   m1 0.7 [expr {$headct_y1 + $h}]
pin eq_b m1 0.7 [expr {$eqgct_y1 + $h}]

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "precharge_cs: $errors Magic DRC errors"
if {$errors != 0} {
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes]" }
    exit 1
}
gds write build/layout/precharge_cs.gds
quit -noprompt
