# ============================================================================
# write_driver_ref.tcl    full-VDD reference write driver, below the array
# ============================================================================
# The block spans x 0 to 1.84 and hangs from the array's bottom edge, so
# every depth below is measured down from its top edge (y = -depth).
#
# The NMOS enables are two legs joined by one cs poly above the NMOS data
# bar.  The PMOS data bar below shares its din_b and din gates, and the PMOS
# enables hang from it as two legs joined by one cs_b poly.  Each bitline
# runs on li from its NMOS leg to its PMOS leg, and the data inverter closes
# the block.

load write_driver_ref

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

set pitch       1.84
set height      7.30
set ct          0.17    ;# licon and mcon
set via         0.26    ;# via1 as Magic draws it, enclosures included
set li_over     0.08    ;# li.5
set well_over   0.18    ;# difftap.8 and difftap.10

# x, left half (the right half mirrors it)
set leg_x1      0.135   ;# enable legs W 0.42, difftap.3 to the next column
set leg_x2      0.555
set bct_x1      0.26    ;# contacts on the legs
set gate_x1     0.63    ;# din_b gate beside the middle contact, licon.11
set gate_x2     0.78
set gl_x1       0.60    ;# din_b contact in the gap
set csb_x1      0.44    ;# cs_b contact below the PMOS legs
set tap_x1      0.09    ;# p-tap on the left, licon.7
set tap_x2      0.51
set ntap_x1     0.835   ;# n-tap in the middle, poly.5 from the cs_b stub
set ntap_x2     1.295
set dp_x1       0.795   ;# data inverter rows
set dp_x2       1.475

# depths, from the array edge down
set leg_d1      0.40    ;# difftap.9 below the array well
set cs_d1       0.685   ;# cs poly across both legs
set nbar_d1     1.235   ;# NMOS bar W 0.64, gate end caps poly.2 below the cs pad
set nbar_d2     1.875
set gl_d        2.065   ;# din_b contact, licon.14 below the NMOS bar
set gr_d        2.495   ;# din contact, staggered by poly.2 between pads
set well_d1     2.45
set pbar_d1     2.90    ;# PMOS bar W 0.84, licon.9 below the din contact
set pbar_d2     3.74
set bv_d        4.00    ;# bitline vias, between the vdd rail and the cs_b line
set csb_d1      4.08    ;# cs_b poly across both legs, poly.2 below the end caps
set pleg_d2     4.515
set csbct_d     4.80    ;# cs_b contact, licon.9 below the legs
set ntap_d1     4.785
set ntap_d2     5.055
set dp_d1       5.325   ;# DINP, difftap.3 below the n-tap
set dp_d2       5.745
set well_d2     5.925
set dn_d1       6.265   ;# DINN, difftap.9 below the well
set dn_d2       6.685
set ptap_d1     6.385   ;# p-tap, its psdm beyond the 0.38 bridge from DINP's
set din_d       6.875   ;# din contact, licon.14 below DINN

# metal 2 tracks (vss bl din_b blb din)
set vss_x       0.185
set bl_x        0.55
set mid_x       0.92
set side_x      1.655
set m2_w        0.14

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

# a rectangle from depth d1 down to depth d2
proc rect {layer x1 d1 x2 d2} {
    box ${x1}um [expr {-$d2}]um ${x2}um [expr {-$d1}]um
    paint $layer
}

# a rectangle and its mirror about the centre line
proc pair {layer x1 d1 x2 d2} {
    rect $layer $x1 $d1 $x2 $d2
    rect $layer [expr {$::pitch - $x2}] $d1 [expr {$::pitch - $x1}] $d2
}

# a contact cut of size ct with its upper left corner at x d
proc cut {layer x d} {
    rect $layer $x $d [expr {$x + $::ct}] [expr {$d + $::ct}]
}

# a contact with its li, li.5 along x or along d
proc contact {layer x d {along d}} {
    cut $layer $x $d
    set e $::li_over
    if {$along eq "x"} {
        rect li [expr {$x - $e}] $d [expr {$x + $::ct + $e}] [expr {$d + $::ct}]
    } else {
        rect li $x [expr {$d - $e}] [expr {$x + $::ct}] [expr {$d + $::ct + $e}]
    }
}

# a poly contact with its pad, licon.8a along x, and its li
proc gate_contact {x d {along d}} {
    rect poly [expr {$x - 0.08}] [expr {$d - 0.05}] [expr {$x + $::ct + 0.08}] [expr {$d + $::ct + 0.05}]
    contact pc $x $d $along
}

# an mcon on a contact with met1 out to a via1 at x_via
proc mcon_to {x d x_via} {
    cut mcon $x $d
    set c [expr {$d + $::ct / 2}]
    set x1 [expr {min($x - 0.06, $x_via - $::via / 2 - 0.03)}]
    set x2 [expr {max($x + $::ct + 0.06, $x_via + $::via / 2 + 0.03)}]
    rect m1 $x1 [expr {$c - $::via / 2}] $x2 [expr {$c + $::via / 2}]
    via1 $x_via $c
}

# via1 with its met1 and met2 pads, centred at x d
proc via1 {x d} {
    set h [expr {$::via / 2}]
    rect m1 [expr {$x - $h - 0.03}] [expr {$d - $h}] [expr {$x + $h + 0.03}] [expr {$d + $h}]
    rect v1 [expr {$x - $h}] [expr {$d - $h}] [expr {$x + $h}] [expr {$d + $h}]
    rect m2 [expr {$x - $h}] [expr {$d - $h - 0.03}] [expr {$x + $h}] [expr {$d + $h + 0.03}]
}

# a vertical metal 2 track from depth d1 to d2
proc track {x d1 d2} {
    rect m2 [expr {$x - $::m2_w / 2}] $d1 [expr {$x + $::m2_w / 2}] $d2
}

# a met1 line across the pitch around a contact row at depth d
proc line {d} { rect m1 0 [expr {$d - 0.055}] $::pitch [expr {$d + $::ct + 0.055}] }

set h        [expr {$ct / 2}]
set centre   [expr {$pitch / 2}]
set mct_x1   [expr {$centre - $h}]
set rct_x1   [expr {$pitch - 0.405 - $ct}]
set gate_x3  [expr {$pitch - $gate_x2}]
set gate_x4  [expr {$pitch - $gate_x1}]
set blb_x    [expr {$pitch - $bl_x}]
set legct_d  [expr {$leg_d1 + 0.06}]
set nbar_ct  [expr {($nbar_d1 + $nbar_d2) / 2 - $h}]
set pbar_ct  [expr {($pbar_d1 + $pbar_d2) / 2 - $h}]
set plegct_d [expr {$pleg_d2 - 0.06 - $ct}]
set ntap_ct  [expr {($ntap_d1 + $ntap_d2) / 2 - $h}]
set dp_ct    [expr {($dp_d1 + $dp_d2) / 2 - $h}]
set dn_ct    [expr {($dn_d1 + $dn_d2) / 2 - $h}]
set ptap_ct  [expr {($ptap_d1 + $dn_d2) / 2 - $h}]
set tapct_x1 [expr {($tap_x1 + $tap_x2) / 2 - $h}]

# ----------------------------------------------------------------------------
# Diffusion and well
# ----------------------------------------------------------------------------

pair ndiff $leg_x1 $leg_d1 $leg_x2 $nbar_d1
rect ndiff $leg_x1 $nbar_d1 [expr {$pitch - $leg_x1}] $nbar_d2
rect pdiff $leg_x1 $pbar_d1 [expr {$pitch - $leg_x1}] $pbar_d2
pair pdiff $leg_x1 $pbar_d2 $leg_x2 $pleg_d2
rect nsd   $ntap_x1 $ntap_d1 $ntap_x2 $ntap_d2
rect pdiff $dp_x1 $dp_d1 $dp_x2 $dp_d2
rect nwell -$well_over $well_d1 [expr {$pitch + $well_over}] $well_d2
rect ndiff $dp_x1 $dn_d1 $dp_x2 $dn_d2
rect psd   $tap_x1 $ptap_d1 $tap_x2 $dn_d2

# ----------------------------------------------------------------------------
# Poly
# ----------------------------------------------------------------------------

# enables: cs across the NMOS legs, cs_b across the PMOS legs with a stub
# down to its contact below them
rect poly 0 $cs_d1 $pitch [expr {$cs_d1 + 0.15}]
gate_contact $mct_x1 [expr {$cs_d1 - 0.01}] x
rect poly 0 $csb_d1 $pitch [expr {$csb_d1 + 0.15}]
rect poly $gate_x1 $csb_d1 $gate_x2 [expr {$csbct_d + $ct + 0.05}]
gate_contact $csb_x1 $csbct_d

# din_b and din, NMOS bar to PMOS bar
pair poly $gate_x1 [expr {$nbar_d1 - 0.13}] $gate_x2 [expr {$pbar_d2 + 0.13}]
gate_contact $gl_x1 $gl_d
gate_contact [expr {$pitch - $gl_x1 - $ct}] $gr_d

# data inverter gate (din)
rect poly $gate_x3 [expr {$dp_d1 - 0.13}] $gate_x4 [expr {$din_d + $ct + 0.05}]
gate_contact [expr {($gate_x3 + $gate_x4) / 2 - $h}] $din_d x

# ----------------------------------------------------------------------------
# Contacts and local interconnect
# ----------------------------------------------------------------------------

# bitlines: NMOS leg top to PMOS leg bottom
pair ndc $bct_x1 $legct_d [expr {$bct_x1 + $ct}] [expr {$legct_d + $ct}]
pair pdc $bct_x1 $plegct_d [expr {$bct_x1 + $ct}] [expr {$plegct_d + $ct}]
pair li $bct_x1 [expr {$legct_d - $li_over}] [expr {$bct_x1 + $ct}] [expr {$plegct_d + $ct + $li_over}]

# vss on the NMOS bar, vdd on the PMOS bar and down to the n-tap
contact ndc $mct_x1 $nbar_ct x
contact pdc $mct_x1 $pbar_ct
rect li $mct_x1 $pbar_ct [expr {$mct_x1 + $ct}] $ntap_ct
set ntct_x1 [expr {$ntap_x1 + 0.12}]
contact nsc $ntct_x1 $ntap_ct
rect li $mct_x1 $ntap_ct [expr {$ntct_x1 + $ct}] [expr {$ntap_ct + $ct}]

# data inverter: din_b joined down the middle, vdd_data and vss on the right
foreach layer {pdc ndc} d [list $dp_ct $dn_ct] { contact $layer $mct_x1 $d ; contact $layer $rct_x1 $d }
rect li $mct_x1 $dp_ct [expr {$mct_x1 + $ct}] $dn_ct
contact psc $tapct_x1 $ptap_ct x

# ----------------------------------------------------------------------------
# Metal
# ----------------------------------------------------------------------------
# Control lines and rails cross the whole pitch and abut the next column.

foreach {x d} [list $mct_x1 [expr {$cs_d1 - 0.01}] $csb_x1 $csbct_d \
                    $mct_x1 $nbar_ct $mct_x1 $pbar_ct \
                    $rct_x1 $dp_ct $rct_x1 $dn_ct $tapct_x1 $ptap_ct] {
    cut mcon $x $d
}
foreach d [list [expr {$cs_d1 - 0.01}] $csbct_d] {
    rect m1 0 [expr {$d - 0.03}] $pitch [expr {$d + $ct + 0.03}]
}
line $nbar_ct
line $pbar_ct
line $dp_ct
rect m1 0 [expr {$dn_ct - 0.055}] $pitch [expr {$ptap_ct + $ct + 0.055}]

# din_b to the middle track, din to the side track
mcon_to $gl_x1 $gl_d $mid_x
mcon_to [expr {$pitch - $gl_x1 - $ct}] $gr_d $side_x
set dbv_d [expr {($dp_d2 + $dn_d1) / 2 - $h}]
mcon_to $mct_x1 $dbv_d $mid_x
mcon_to [expr {($gate_x3 + $gate_x4) / 2 - $h}] $din_d $side_x

# bitline vias on their li columns
mcon_to $bct_x1 $bv_d $bl_x
mcon_to [expr {$pitch - $bct_x1 - $ct}] $bv_d $blb_x

# ----------------------------------------------------------------------------
# Metal 2
# ----------------------------------------------------------------------------

track $vss_x 0 $height
track $bl_x 0 $height
track $blb_x 0 $height
track $mid_x [expr {$gl_d + $h}] [expr {$dbv_d + $h}]
track $side_x [expr {$gr_d + $h}] $height
via1 $vss_x [expr {$nbar_ct + $h}]
via1 $vss_x [expr {$dn_ct + $h}]

# ----------------------------------------------------------------------------
# Labels, check and output
# ----------------------------------------------------------------------------

proc pin {name layer x d} {
    box ${x}um [expr {-$d}]um ${x}um [expr {-$d}]um
    label $name c $layer
}
pin bl       m2 $bl_x 0.1
pin blb      m2 $blb_x 0.1
pin din      m2 $side_x [expr {$height - 0.1}]
pin cs       m1 0.1 [expr {$cs_d1 + 0.075}]
pin cs_b     m1 0.1 [expr {$csbct_d + $h}]
pin vss      m1 0.7 [expr {$nbar_ct + $h}]
pin vdd      m1 0.7 [expr {$pbar_ct + $h}]
pin vdd_data m1 0.7 [expr {$dp_ct + $h}]

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "write_driver_ref: $errors Magic DRC errors"
if {$errors != 0} {
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes]" }
    exit 1
}
gds write build/layout/write_driver_ref.gds
quit -noprompt
