# ============================================================================
# write_driver_cs.tcl    write driver with cell-supply switch, below the array
# ============================================================================
# The block spans x 0 to 1.84 and hangs from the array's bottom edge, so
# every depth below is measured down from its top edge (y = -depth).
#
# PS and PCS sit in a small well of their own under the cs_b and cs lines.
# The pull-down stacks follow as two legs joined by one cs poly, and PS's
# gate runs down into that poly, so all three cs gates hang on one contact.
# The din_b and din gates are shared by the NMOS bar and the PMOS bar below
# it, and the data inverter closes the block.  cvdd arrives on the array's
# middle track and wvdd leaves PCS on the same track further down.

load write_driver_cs

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

set pitch       1.84
set height      8.95
set ct          0.17    ;# licon and mcon
set via         0.26    ;# via1 as Magic draws it, enclosures included
set li_over     0.08    ;# li.5
set well_over   0.18    ;# difftap.8 and difftap.10

# x, contact and gate columns (left half, the right half mirrors them)
set leg_x1      0.135   ;# pull-down legs W 0.42, difftap.3 to the next column
set leg_x2      0.555
set bct_x1      0.26    ;# contact on the legs
set row_x1      0.365   ;# PA and PX rows, licon.5a past their end contacts
set ect_x1      0.405   ;# end contacts of PA and PX
set gate_x1     0.63    ;# gates beside the middle contact, licon.11
set gate_x2     0.78
set gpad_x1     0.52    ;# din_b contact below PX
set tap_x1      0.09    ;# n-tap and p-tap on the left, licon.7
set tap_x2      0.51
set dp_x1       0.795   ;# data inverter rows

# depths, from the array edge down
set csb_d       0.18    ;# cs_b contact
set cs_d        0.70    ;# cs contact, its pad poly.2 from the cs_b pad
set well1_d1    1.27    ;# nwell.2a from the array well
set ntap1_d1    1.45
set ntap1_d2    1.72
set pa_d1       1.99    ;# PS and PCS, difftap.3 below the n-tap
set pa_d2       2.41
set well1_d2    2.59
set cvdd_d      1.915   ;# cvdd via above PA, met2.2 from the wvdd via
set wvdd_d      2.46    ;# wvdd jog onto the middle track, li.3 below cvdd's
set sub_d1      2.72    ;# p-tap between the legs, difftap.11 below the well
set sub_d2      3.13
set leg_d1      2.93    ;# difftap.9 below the small well
set legct_d1    2.99
set legcs_d1    3.215   ;# cs poly across both legs
set legcs_d2    3.365
set n1_d1       3.705   ;# NMOS bar W 0.64, gate end caps poly.2 below the cs poly
set n1_d2       4.345
set well2_d1    4.685
set px_d1       4.865   ;# PMOS bar W 0.84
set px_d2       5.705
set pxct_d1     4.925   ;# bitline contacts high, wvdd contact low
set pxwct_d1    5.475
set gl_d        5.94    ;# din_b contact, licon.9 below PX
set ntap2_d1    6.35
set ntap2_d2    6.62
set dp_d1       6.89    ;# DINP, difftap.3 below the n-tap
set dp_d2       7.31
set well2_d2    7.49
set dn_d1       7.83    ;# DINN, difftap.9 below the well
set dn_d2       8.25
set ptap_d1     7.95    ;# p-tap, its psdm beyond the 0.38 bridge from DINP's
set din_d       8.47    ;# din contact, li.3 from the DINN contact

# metal 2 tracks (vss bl cvdd and wvdd, blb, vdd and din)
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

# a poly contact with its pad, licon.8a along the poly
proc gate_contact {x d} {
    rect poly [expr {$x - 0.05}] [expr {$d - 0.08}] [expr {$x + $::ct + 0.05}] [expr {$d + $::ct + 0.08}]
    cut pc $x $d
    rect li $x [expr {$d - $::li_over}] [expr {$x + $::ct}] [expr {$d + $::ct + $::li_over}]
}

# via1 with its met1 and met2 pads, centred at x d
proc via1 {x d} {
    set h [expr {$::via / 2}]
    rect m1 [expr {$x - $h - 0.03}] [expr {$d - $h}] [expr {$x + $h + 0.03}] [expr {$d + $h}]
    rect v1 [expr {$x - $h}] [expr {$d - $h}] [expr {$x + $h}] [expr {$d + $h}]
    rect m2 [expr {$x - $h}] [expr {$d - $h - 0.03}] [expr {$x + $h}] [expr {$d + $h + 0.03}]
}

# an mcon on a contact, with met1 out to a via1 at x_via
proc mcon_to {x d x_via} {
    cut mcon $x $d
    set c [expr {$d + $::ct / 2}]
    set x1 [expr {min($x - 0.06, $x_via - $::via / 2 - 0.03)}]
    set x2 [expr {max($x + $::ct + 0.06, $x_via + $::via / 2 + 0.03)}]
    rect m1 $x1 [expr {$c - $::via / 2}] $x2 [expr {$c + $::via / 2}]
    via1 $x_via $c
}

# a vertical metal 2 track from depth d1 to d2
proc track {x d1 d2} {
    rect m2 [expr {$x - $::m2_w / 2}] $d1 [expr {$x + $::m2_w / 2}] $d2
}

set h        [expr {$ct / 2}]
set centre   [expr {$pitch / 2}]
set mct_x1   [expr {$centre - $h}]
set rct_x1   [expr {$pitch - $ect_x1 - $ct}]
set gate_x3  [expr {$pitch - $gate_x2}]
set gate_x4  [expr {$pitch - $gate_x1}]
set blb_x    [expr {$pitch - $bl_x}]
set pa_ct    [expr {($pa_d1 + $pa_d2) / 2 - $h}]
set n1_ct    [expr {($n1_d1 + $n1_d2) / 2 - $h}]
set dp_ct    [expr {($dp_d1 + $dp_d2) / 2 - $h}]
set dn_ct    [expr {($dn_d1 + $dn_d2) / 2 - $h}]
set ntap1_ct [expr {($ntap1_d1 + $ntap1_d2) / 2 - $h}]
set ntap2_ct [expr {($ntap2_d1 + $ntap2_d2) / 2 - $h}]
set tapct_x1 [expr {($tap_x1 + $tap_x2) / 2 - $h}]
set ptap_ct  [expr {($ptap_d1 + $dn_d2) / 2 - $h}]
set sub_ct   [expr {($sub_d1 + $sub_d2) / 2 - $h}]

# ----------------------------------------------------------------------------
# Diffusion and wells
# ----------------------------------------------------------------------------

rect nsd   $tap_x1 $ntap1_d1 $tap_x2 $ntap1_d2
rect pdiff $row_x1 $pa_d1 [expr {$pitch - $row_x1}] $pa_d2
rect nwell -$well_over $well1_d1 [expr {$pitch + $well_over}] $well1_d2

pair ndiff $leg_x1 $leg_d1 $leg_x2 $n1_d1
rect ndiff $leg_x1 $n1_d1 [expr {$pitch - $leg_x1}] $n1_d2
rect pdiff $row_x1 $px_d1 [expr {$pitch - $row_x1}] $px_d2
rect nsd   $tap_x1 $ntap2_d1 $tap_x2 $ntap2_d2
rect pdiff $dp_x1 $dp_d1 [expr {$pitch - $row_x1}] $dp_d2
rect nwell -$well_over $well2_d1 [expr {$pitch + $well_over}] $well2_d2

rect ndiff $dp_x1 $dn_d1 [expr {$pitch - $row_x1}] $dn_d2
rect psd   $tap_x1 $ptap_d1 $tap_x2 $dn_d2

# The wells of a tiled row join across every column, so the pull-down legs
# get a p-tap of their own between them (LU.2).
rect psd   $mct_x1 $sub_d1 [expr {$mct_x1 + 0.18}] $sub_d2

# ----------------------------------------------------------------------------
# Poly
# ----------------------------------------------------------------------------

# PS (cs) runs from its contact through PA down into the legs' cs poly,
# which crosses the whole pitch and abuts the next column's
rect poly $gate_x1 [expr {$cs_d - 0.08}] $gate_x2 $legcs_d1
rect poly 0 $legcs_d1 $pitch $legcs_d2
gate_contact [expr {($gate_x1 + $gate_x2) / 2 - $h}] $cs_d

# PCS (cs_b)
rect poly $gate_x3 [expr {$csb_d - 0.08}] $gate_x4 [expr {$pa_d2 + 0.13}]
gate_contact [expr {($gate_x3 + $gate_x4) / 2 - $h}] $csb_d

# din_b and din, NMOS bar to PMOS bar, with din going on to the data inverter
rect poly $gate_x1 [expr {$n1_d1 - 0.13}] $gate_x2 [expr {$gl_d + $ct + 0.08}]
gate_contact $gpad_x1 $gl_d
rect poly $gate_x3 [expr {$n1_d1 - 0.13}] $gate_x4 [expr {$din_d + $ct + 0.08}]
gate_contact [expr {($gate_x3 + $gate_x4) / 2 - $h}] $din_d

# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

cut nsc $tapct_x1 $ntap1_ct
cut nsc $tapct_x1 $ntap2_ct
cut psc $tapct_x1 $ptap_ct
cut psc $mct_x1 $sub_ct

cut pdc $ect_x1 $pa_ct
cut pdc $mct_x1 $pa_ct
cut pdc $rct_x1 $pa_ct
pair ndc $bct_x1 $legct_d1 [expr {$bct_x1 + $ct}] [expr {$legct_d1 + $ct}]
cut ndc $mct_x1 $n1_ct
pair pdc $ect_x1 $pxct_d1 [expr {$ect_x1 + $ct}] [expr {$pxct_d1 + $ct}]
cut pdc $mct_x1 $pxwct_d1
cut pdc $mct_x1 $dp_ct
cut pdc $rct_x1 $dp_ct
cut ndc $mct_x1 $dn_ct
cut ndc $rct_x1 $dn_ct

# ----------------------------------------------------------------------------
# Local interconnect
# ----------------------------------------------------------------------------

# taps
foreach d [list $ntap1_ct $ntap2_ct $ptap_ct] {
    rect li [expr {$tapct_x1 - $li_over}] $d [expr {$tapct_x1 + $ct + $li_over}] [expr {$d + $ct}]
}

# vdd to PS, through the n-tap
rect li $tapct_x1 $ntap1_ct [expr {$ect_x1 + $ct}] [expr {$ntap1_ct + $ct}]
rect li $ect_x1 $ntap1_ct [expr {$ect_x1 + $ct}] [expr {$pa_ct + $ct + $li_over}]

# cvdd and wvdd on PA
rect li $mct_x1 $cvdd_d [expr {$mct_x1 + $ct}] [expr {$pa_ct + $ct}]
rect li [expr {$mct_x1 - $li_over}] $pa_ct [expr {$mct_x1 + $ct + $li_over}] [expr {$pa_ct + $ct}]
rect li $rct_x1 [expr {$pa_ct - $li_over}] [expr {$rct_x1 + $ct}] [expr {$wvdd_d + $ct}]
rect li $mct_x1 $wvdd_d [expr {$rct_x1 + $ct}] [expr {$wvdd_d + $ct}]

# bitline columns, leg contact to PX contact
pair li $bct_x1 [expr {$legct_d1 - $li_over}] [expr {$bct_x1 + $ct}] [expr {$pxct_d1 + $ct}]
pair li $ect_x1 [expr {$pxct_d1 - $li_over}] [expr {$ect_x1 + $ct}] [expr {$pxct_d1 + $ct + $li_over}]
pair li $bct_x1 $pxct_d1 [expr {$ect_x1 + $ct}] [expr {$pxct_d1 + $ct}]

# vss on the NMOS bar and up to the legs' p-tap, wvdd on PX
rect li $mct_x1 $sub_ct [expr {$mct_x1 + $ct}] [expr {$n1_ct + $ct + $li_over}]
rect li [expr {$mct_x1 - $li_over}] $sub_ct [expr {$mct_x1 + $ct + $li_over}] [expr {$sub_ct + $ct}]
rect li [expr {$mct_x1 - $li_over}] $pxwct_d1 [expr {$mct_x1 + $ct + $li_over}] [expr {$pxwct_d1 + $ct}]

# din_b, from its contact to the data inverter's outputs
rect li $gpad_x1 [expr {$gl_d - $li_over}] [expr {$mct_x1 + $ct}] [expr {$gl_d + $ct + $li_over}]
rect li $mct_x1 $gl_d [expr {$mct_x1 + $ct}] [expr {$dn_ct + $ct + $li_over}]
rect li $rct_x1 [expr {$dp_ct - $li_over}] [expr {$rct_x1 + $ct}] [expr {$dp_ct + $ct + $li_over}]
rect li $rct_x1 [expr {$dn_ct - $li_over}] [expr {$rct_x1 + $ct}] [expr {$dn_ct + $ct + $li_over}]

# ----------------------------------------------------------------------------
# Metal 1 lines and via pads
# ----------------------------------------------------------------------------
# Control lines and rails cross the whole pitch and abut the next column.

proc line {d1 d2} { rect m1 0 $d1 $::pitch $d2 }

foreach {x d} [list [expr {($gate_x1 + $gate_x2) / 2 - $h}] $cs_d \
                    [expr {($gate_x3 + $gate_x4) / 2 - $h}] $csb_d \
                    $tapct_x1 $ntap1_ct $tapct_x1 $ntap2_ct $tapct_x1 $ptap_ct \
                    $mct_x1 $cvdd_d $mct_x1 $wvdd_d $mct_x1 $n1_ct $mct_x1 $pxwct_d1 \
                    $rct_x1 $dp_ct $rct_x1 $dn_ct] {
    cut mcon $x $d
}

line [expr {$csb_d - 0.03}] [expr {$csb_d + $ct + 0.03}]
line [expr {$cs_d - 0.03}] [expr {$cs_d + $ct + 0.03}]
line [expr {$ntap1_ct - 0.055}] [expr {$ntap1_ct + $ct + 0.055}]
line [expr {$n1_ct - 0.055}] [expr {$n1_ct + $ct + 0.055}]
line [expr {$ntap2_ct - 0.055}] [expr {$ntap2_ct + $ct + 0.055}]
line [expr {$dp_ct - 0.055}] [expr {$dp_ct + $ct + 0.055}]
line [expr {$dn_ct - 0.055}] [expr {$ptap_ct + $ct + 0.055}]

# via stacks: cvdd and wvdd on the middle track, bitlines, vdd and din on
# the side track, vss on its own
via1 $mid_x [expr {$cvdd_d + $h}]
via1 $mid_x [expr {$wvdd_d + $h}]
via1 $mid_x [expr {$pxwct_d1 + $h}]
mcon_to $ect_x1 $pxct_d1 $bl_x
mcon_to $rct_x1 $pxct_d1 $blb_x
via1 $side_x [expr {$ntap1_ct + $h}]
via1 $side_x [expr {$ntap2_ct + $h}]
set din_m [expr {$din_d + $h}]
mcon_to [expr {($gate_x3 + $gate_x4) / 2 - $h}] $din_d $side_x
via1 $vss_x [expr {$n1_ct + $h}]
via1 $vss_x [expr {$dn_ct + $h}]

# ----------------------------------------------------------------------------
# Metal 2
# ----------------------------------------------------------------------------

track $vss_x 0 $height
track $bl_x 0 $height
track $blb_x 0 $height
track $mid_x 0 [expr {$cvdd_d + $h}]
track $mid_x [expr {$wvdd_d + $h}] [expr {$pxwct_d1 + $h}]
track $side_x [expr {$ntap1_ct + $h}] [expr {$ntap2_ct + $h}]
track $side_x $din_m $height

# ----------------------------------------------------------------------------
# Labels, check and output
# ----------------------------------------------------------------------------

proc pin {name layer x d} {
    box ${x}um [expr {-$d}]um ${x}um [expr {-$d}]um
    label $name c $layer
}
pin bl       m2 $bl_x 0.1
pin blb      m2 $blb_x 0.1
pin cvdd     m2 $mid_x 0.1
pin din      m2 $side_x [expr {$height - 0.1}]
pin cs_b     m1 0.1 [expr {$csb_d + $h}]
pin cs       m1 0.1 [expr {$cs_d + $h}]
pin vdd      m1 0.7 [expr {$ntap1_ct + $h}]
pin vss      m1 0.7 [expr {$n1_ct + $h}]
pin vdd_data m1 0.7 [expr {$dp_ct + $h}]

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "write_driver_cs: $errors Magic DRC errors"
if {$errors != 0} {
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes]" }
    exit 1
}
gds write build/layout/write_driver_cs.gds
quit -noprompt
