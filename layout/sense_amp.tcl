# ============================================================================
# sense_amp.tcl    StrongARM sense amplifier with SR latch, pitch-matched
# ============================================================================
# The block spans x 0 to 1.84 and hangs below the write driver, so every
# depth below is measured down from its top edge (y = -depth).
#
# The lvt input pair is one strip of four fingers in the order A B B A (A on
# bl, B on blb) between two dummy polys, with the A gates contacted on the
# left under bl and the B gates on the right under blb.  The two latch nfets
# sit right under the strip, the latch pfets, n-tap and resets follow, and
# the tail hangs under the resets on their sae poly.  The SR latch is two
# NAND2 stacks sharing their feedback gates, and the output inverter closes
# the block.
#
# A read charges the amplifier's inner nodes, so they are kept small: each
# fall node reaches its latch nfet on a short li run, the tail's two strip
# regions reach the tail device on the middle met2 track instead of a
# diffusion bar, the out nodes cross over on li and one met1 run, and the
# tail and both resets share one sae poly with a single contact.

# The kit's SRAM library holds a cell of this name on Magic's search path,
# so the cell is created empty before it is loaded.
cellname create sense_amp
load sense_amp

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

set pitch       1.84
set height      18.07
set ct          0.17    ;# licon and mcon
set via         0.26    ;# via1 as Magic draws it, enclosures included
set li_over     0.08    ;# li.5
set well_over   0.18    ;# difftap.8 and difftap.10

# x, input strip W 0.42 on the column centre, gate pads at both sides
set in_x1       0.71
set in_x2       1.13
set pad_x1      0.155   ;# A gate contacts, licon.14 from the strip
set fblb_x1     0.495   ;# fall_blb li column, li.3 from the strip contacts

# x, latch: wide gates with the nfets in two half rows, tight resets
set wct_x1      0.26
set wg_x1       0.485
set wg_x2       0.635
set wrow_x1     0.22
set nu_x2       0.90    ;# LN_BLB half row, poly.4 to the right gate
set nd_x1       0.94    ;# LN_BL half row, poly.4 to the left gate
set nuct_x1     0.69    ;# inner contact of LN_BLB
set ndct_x1     0.98    ;# inner contact of LN_BL
set oblc_x1     0.775   ;# out_bl li column, li.3 from the right gate contact
set lgct_x1     0.65    ;# left gate contact, li.3 from LP_BLB's contact
set tct_x1      0.405
set tg_x1       0.63
set tg_x2       0.78
set trow_x1     0.365
set tail_x2     1.045   ;# tail and output half rows
set sae_x1      1.30    ;# sae contact, licon.14 from the tail row
set leg_x1      0.135   ;# SR legs W 0.42, difftap.3 to the next column
set leg_x2      0.555
set ptap_x1     0.15

# depths, input pair at a gate pitch of 0.80 (L 0.5 and a 0.30 region)
set dum1_d1     0.35
set in_d1       0.925
set gate1_d1    1.21
set gate_pitch  0.80
set in_l        0.50
set in_d2       4.395
set dum2_d1     4.47
set fjog_d1     4.925   ;# fall_blb turns to the LN_BLB contact

# depths, latch nfets, cross-over, latch pfets, n-tap and resets
set nu_d1       5.31    ;# LN_BLB, its gate end cap poly.2 from the dummy
set nd_d1       6.00    ;# LN_BL and the p-tap, difftap.3 below LN_BLB
set rgct_d1     6.61    ;# right gate contact, licon.14 below LN_BL
set cross_d1    6.95    ;# out_bl li and left gate contact, li.3
set well1_d1    6.76    ;# difftap.9 below LN_BL
set lp_d1       7.355   ;# licon.9 and psdm.5a below the left gate contact
set ntap1_d1    8.045
set rst_d1      8.585
set sbar_d1     9.135   ;# sae poly bar, poly.8 below the resets
set saect_d1    9.24    ;# licon.9 and psdm.5a below the resets
set well1_d2    9.185
set tail_d1     9.535   ;# difftap.9 below the well, met1.2 from the sae line

# depths, SR latch
set sleg_d1     10.225  ;# difftap.3 below the tail row
set gblb_d1     10.50   ;# out_blb contact on the right leg's gate
set gbl_d1      11.04   ;# out_bl contact on the left leg's gate
set nbar_d1     11.63   ;# feedback end caps poly.2 from the left leg's pad
set sgl_d1      12.24
set sgr_d1      12.67
set well2_d1    12.655
set pbar_d1     13.075
set pgblb_d1    13.915  ;# out_blb contact below the PMOS bar, licon.9
set pgbl_d1     14.455
set plct_d1     14.875
set pleg_d2     15.105
set ntap2_d1    15.375

# depths, output inverter
set op_d1       15.915
set qbct_d1     16.57   ;# q_b contact, licon.9 and psdm.5a below OUT_P
set well2_d2    16.515
set on_d1       16.93   ;# licon.14 below the q_b contact
set ptap2_d1    17.62

# metal 2 tracks
set vss_x       0.185
set bl_x        0.55
set via_shift   0.15    ;# gate vias moved off the tail vias' depth, met2.2
set mid_x       0.92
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

# a poly contact with its pad, licon.8a along d, and its li
proc gate_contact {x d {along x}} {
    rect poly [expr {$x - 0.05}] [expr {$d - 0.08}] [expr {$x + $::ct + 0.05}] [expr {$d + $::ct + 0.08}]
    contact pc $x $d $along
}

# via1 with its met1 and met2 pads, centred at x d; the longer enclosure runs
# along x on met1 and along d on met2 (track), or along x (wide) or d (tall)
# on both
proc via1 {x d {pads track}} {
    set h [expr {$::via / 2}]
    set m1 [expr {$pads eq "tall" ? 0.0 : 0.03}]
    set m2 [expr {$pads eq "wide" ? 0.03 : 0.0}]
    rect m1 [expr {$x - $h - $m1}] [expr {$d - $h - 0.03 + $m1}] [expr {$x + $h + $m1}] [expr {$d + $h + 0.03 - $m1}]
    rect v1 [expr {$x - $h}] [expr {$d - $h}] [expr {$x + $h}] [expr {$d + $h}]
    rect m2 [expr {$x - $h - $m2}] [expr {$d - $h - 0.03 + $m2}] [expr {$x + $h + $m2}] [expr {$d + $h + 0.03 - $m2}]
}

# via2 with its met2 and met3 pads, centred at x d
proc via2 {x d} {
    rect m2 [expr {$x - 0.14}] [expr {$d - 0.185}] [expr {$x + 0.14}] [expr {$d + 0.185}]
    rect v2 [expr {$x - 0.14}] [expr {$d - 0.14}] [expr {$x + 0.14}] [expr {$d + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$d - 0.165}] [expr {$x + 0.165}] [expr {$d + 0.165}]
}

# an mcon on a contact, with met1 out to a via1 at x_via
proc mcon_to {x d x_via {pads track}} {
    cut mcon $x $d
    set c [expr {$d + $::ct / 2}]
    set x1 [expr {min($x - 0.06, $x_via - $::via / 2 - 0.03)}]
    set x2 [expr {max($x + $::ct + 0.06, $x_via + $::via / 2 + 0.03)}]
    rect m1 $x1 [expr {$c - $::via / 2}] $x2 [expr {$c + $::via / 2}]
    via1 $x_via $c $pads
}

# an mcon on a contact with a via1 right over it
proc stack {x d} {
    cut mcon $x $d
    via1 [expr {$x + $::ct / 2}] [expr {$d + $::ct / 2}] tall
}

# a vertical metal 2 track from depth d1 to d2
proc track {x d1 d2} {
    rect m2 [expr {$x - $::m2_w / 2}] $d1 [expr {$x + $::m2_w / 2}] $d2
}

# a met1 line across the pitch around a contact row at depth d
proc line {d} { rect m1 0 [expr {$d - 0.055}] $::pitch [expr {$d + $::ct + 0.055}] }

# a contact row centred between depths d1 and d2
proc row_ct {d1 d2} { expr {($d1 + $d2) / 2 - $::ct / 2} }

set h        [expr {$ct / 2}]
set centre   [expr {$pitch / 2}]
set mct_x1   [expr {$centre - $h}]
set blb_x    [expr {$pitch - $bl_x}]
set padb_x1  [expr {$pitch - $pad_x1 - $ct}]
set fbl_x1   [expr {$pitch - $fblb_x1 - $ct}]
set wct_x2   [expr {$pitch - $wct_x1 - $ct}]
set wg_x3    [expr {$pitch - $wg_x2}]
set wg_x4    [expr {$pitch - $wg_x1}]
set tct_x2   [expr {$pitch - $tct_x1 - $ct}]
set tg_x3    [expr {$pitch - $tg_x2}]
set tg_x4    [expr {$pitch - $tg_x1}]

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# Regions down the strip: fall_bl, A, tail, B, fall_blb, B, tail, A, fall_bl.
# fall_bl leaves both ends on li to the right, fall_blb the middle on li to
# the left, and the gate polys pass under those columns to their pads.

set gates {}
for {set i 0} {$i < 4} {incr i} { lappend gates [expr {$gate1_d1 + $i * $gate_pitch}] }
lassign $gates g1 g2 g3 g4

rect ndiff $in_x1 $in_d1 $in_x2 $in_d2
foreach d [list $dum1_d1 $dum2_d1] {
    rect poly [expr {$in_x1 - 0.13}] $d [expr {$in_x2 + 0.13}] [expr {$d + $in_l}]
}
foreach d $gates side {a b b a} shift [list -$via_shift $via_shift -$via_shift $via_shift] {
    if {$side eq "a"} {
        rect poly [expr {$pad_x1 - 0.05}] $d [expr {$in_x2 + 0.13}] [expr {$d + $in_l}]
        set x $pad_x1
        set track $bl_x
    } else {
        rect poly [expr {$in_x1 - 0.13}] $d [expr {$padb_x1 + $ct + 0.05}] [expr {$d + $in_l}]
        set x $padb_x1
        set track $blb_x
    }
    rect nfetlvt $in_x1 $d $in_x2 [expr {$d + $in_l}]
    set c [expr {$d + $in_l / 2 - $h}]
    contact pc $x $c
    cut mcon $x $c
    set v [expr {$c + $h + $shift}]
    rect m1 [expr {min($x - 0.06, $track - 0.16)}] [expr {$c - 0.045}] [expr {max($x + $ct + 0.06, $track + 0.16)}] [expr {$c + $ct + 0.045}]
    rect m1 [expr {$track - 0.16}] [expr {min($c + $h, $v) - 0.13}] [expr {$track + 0.16}] [expr {max($c + $h, $v) + 0.13}]
    via1 $track $v
}

set r1_d [expr {$in_d1 + 0.06}]
set r2_d [expr {$g1 + $in_l + 0.065}]
set r3_d [expr {$g2 + $in_l + 0.065}]
set r4_d [expr {$g3 + $in_l + 0.065}]
set r5_d [expr {$in_d2 - 0.06 - $ct}]

# fall_bl: both ends out to the right column
foreach d [list $r1_d $r5_d] {
    contact ndc $mct_x1 $d
    rect li $mct_x1 $d [expr {$fbl_x1 + $ct}] [expr {$d + $ct}]
}
rect li $fbl_x1 $r1_d [expr {$fbl_x1 + $ct}] [expr {$r5_d + $ct}]

# fall_blb: the middle out to the left column
contact ndc $mct_x1 $r3_d
rect li $fblb_x1 $r3_d [expr {$mct_x1 + $ct}] [expr {$r3_d + $ct}]
rect li $fblb_x1 $r3_d [expr {$fblb_x1 + $ct}] [expr {$fjog_d1 + $ct}]

# tail: both regions up to the middle track
foreach d [list $r2_d $r4_d] {
    contact ndc $mct_x1 $d
    mcon_to $mct_x1 $d $mid_x wide
}

# ----------------------------------------------------------------------------
# Latch nfets
# ----------------------------------------------------------------------------
# Two half rows: LN_BLB on the left gate (out_bl), LN_BL below it on the
# right gate (out_blb).  Each fall node lands on the outer contact of its
# own row, and the p-tap sits beside LN_BL.

set nu_d2  [expr {$nu_d1 + 0.42}]
set nd_d2  [expr {$nd_d1 + 0.42}]
set nu_ct  [row_ct $nu_d1 $nu_d2]
set nd_ct  [row_ct $nd_d1 $nd_d2]
set lp_d2  [expr {$lp_d1 + 0.42}]

rect ndiff $wrow_x1 $nu_d1 $nu_x2 $nu_d2
rect ndiff $nd_x1 $nd_d1 [expr {$pitch - $wrow_x1}] $nd_d2
rect poly $wg_x1 [expr {$nu_d1 - 0.13}] $wg_x2 [expr {$lp_d2 + 0.13}]
rect poly $wg_x3 [expr {$nd_d1 - 0.13}] $wg_x4 [expr {$lp_d2 + 0.13}]

# fall_blb over to LN_BLB's outer contact
rect li $wct_x1 $fjog_d1 [expr {$fblb_x1 + $ct}] [expr {$fjog_d1 + $ct}]
rect li $wct_x1 $fjog_d1 [expr {$wct_x1 + $ct}] [expr {$nu_ct + $ct + $li_over}]
cut ndc $wct_x1 $nu_ct

# fall_bl down past LN_BLB and over to LN_BL's outer contact
rect li $fbl_x1 $r5_d [expr {$fbl_x1 + $ct}] [expr {$nu_ct + $ct}]
rect li $fbl_x1 $nu_ct [expr {$wct_x2 + $ct}] [expr {$nu_ct + $ct}]
rect li $wct_x2 $nu_ct [expr {$wct_x2 + $ct}] [expr {$nd_ct + $ct + $li_over}]
cut ndc $wct_x2 $nd_ct

# p-tap to the vss track
set ptap_x2 [expr {$ptap_x1 + 0.26}]
set ptct_x1 [expr {$ptap_x1 + 0.045}]
rect psd $ptap_x1 $nd_d1 $ptap_x2 $nd_d2
contact psc $ptct_x1 $nd_ct
cut mcon $ptct_x1 $nd_ct
via1 $vss_x [expr {$nd_ct + $h}]
rect m1 [expr {$vss_x - 0.16}] [expr {$nd_ct - 0.03}] [expr {$ptct_x1 + $ct + 0.06}] [expr {$nd_ct + $ct + 0.03}]

# n+ implant band across the pitch
# LN_BL's implant ends 0.19 um short of the next column's LN_BLB, and Magic
# would close that gap in the parent with necks under nsdm.2, so a 0.38 um
# band (a mask hint) joins both rows edge to edge.  Its bottom is the top of
# LN_BL's implant, which is also the top of the p-tap's psdm.
set band_d2 [expr {$nd_d1 - 0.125}]
set band_d1 [expr {$band_d2 - 0.38}]
units microns
property MASKHINTS_NSDM [format "0 %.3f %.3f %.3f" -$band_d2 $pitch -$band_d1]

# ----------------------------------------------------------------------------
# Cross-over, latch pfets, n-tap and resets
# ----------------------------------------------------------------------------
# out_bl stays on li: LN_BL's inner contact, the left gate contact and the
# right column down to LP_BL.  out_blb runs on met1 from LN_BLB's inner
# contact to the right gate contact and LP_BLB, over the out_bl li.

set rgct_x1 [expr {($wg_x3 + $wg_x4) / 2 - $h}]
set lp_ct   [row_ct $lp_d1 $lp_d2]
set ntap_ct [row_ct $ntap1_d1 [expr {$ntap1_d1 + 0.27}]]
set rst_d2  [expr {$rst_d1 + 0.42}]
set rst_ct  [row_ct $rst_d1 $rst_d2]

rect pdiff $wrow_x1 $lp_d1 [expr {$pitch - $wrow_x1}] $lp_d2
rect nsd 0 $ntap1_d1 $pitch [expr {$ntap1_d1 + 0.27}]
rect pdiff $trow_x1 $rst_d1 [expr {$pitch - $trow_x1}] $rst_d2
rect nwell -$well_over $well1_d1 [expr {$pitch + $well_over}] $well1_d2

# out_bl on li
contact ndc $ndct_x1 $nd_ct
rect li $oblc_x1 [expr {$nd_ct - $li_over}] [expr {$ndct_x1 + $ct}] [expr {$nd_ct + $ct + $li_over}]
rect li $oblc_x1 $nd_ct [expr {$oblc_x1 + $ct}] [expr {$cross_d1 + $ct}]
rect poly $wg_x1 [expr {$cross_d1 - 0.08}] [expr {$lgct_x1 + $ct + 0.05}] [expr {$cross_d1 + $ct + 0.08}]
gate_contact $lgct_x1 $cross_d1
rect li $lgct_x1 $cross_d1 [expr {$wct_x2 + $ct}] [expr {$cross_d1 + $ct}]
rect li $wct_x2 $cross_d1 [expr {$wct_x2 + $ct}] [expr {$lp_ct + $ct}]

# out_blb on met1
contact ndc $nuct_x1 $nu_ct
gate_contact $rgct_x1 $rgct_d1
set m1_x1 [expr {$nuct_x1 - 0.03}]
set m1_x2 [expr {$nuct_x1 + $ct + 0.03}]
foreach {x d} [list $nuct_x1 $nu_ct $rgct_x1 $rgct_d1 $wct_x1 $lp_ct] { cut mcon $x $d }
rect m1 $m1_x1 [expr {$nu_ct - 0.06}] $m1_x2 [expr {$lp_ct + $ct + 0.03}]
rect m1 $m1_x1 [expr {$rgct_d1 - 0.03}] [expr {$rgct_x1 + $ct + 0.06}] [expr {$rgct_d1 + $ct + 0.03}]
rect m1 [expr {$wct_x1 - 0.06}] [expr {$lp_ct - 0.03}] $m1_x2 [expr {$lp_ct + $ct + 0.03}]

# latch pfet contacts, vdd down the middle through the n-tap
foreach x [list $wct_x1 $mct_x1 $wct_x2] { contact pdc $x $lp_ct }
foreach x [list $tct_x1 $mct_x1 $tct_x2] { contact pdc $x $rst_ct }
cut nsc $mct_x1 $ntap_ct
cut mcon $mct_x1 $ntap_ct
line $ntap_ct
rect li $mct_x1 $lp_ct [expr {$mct_x1 + $ct}] [expr {$rst_ct + $ct}]

# out nodes on down to the resets, then onto the bl and blb tracks
pair li $wct_x1 $lp_ct [expr {$wct_x1 + $ct}] [expr {$rst_ct + $ct}]
pair li $wct_x1 $rst_ct [expr {$tct_x1 + $ct}] [expr {$rst_ct + $ct}]
mcon_to $tct_x1 $rst_ct $bl_x
mcon_to $tct_x2 $rst_ct $blb_x

# ----------------------------------------------------------------------------
# Sense enable and tail
# ----------------------------------------------------------------------------
# The reset gates meet in a poly bar under the well, and the left one runs
# on as the tail's gate.

set tail_d2  [expr {$tail_d1 + 0.42}]
set tail_ct  [row_ct $tail_d1 $tail_d2]

pair poly $tg_x1 [expr {$rst_d1 - 0.13}] $tg_x2 [expr {$sbar_d1 + 0.15}]
rect poly $tg_x1 $sbar_d1 [expr {$sae_x1 + $ct + 0.05}] [expr {$sbar_d1 + 0.15}]
rect poly $tg_x1 $sbar_d1 $tg_x2 [expr {$tail_d2 + 0.13}]
gate_contact $sae_x1 $saect_d1
cut mcon $sae_x1 $saect_d1
rect m1 0 [expr {$saect_d1 - 0.03}] $pitch [expr {$saect_d1 + $ct + 0.03}]

rect ndiff $trow_x1 $tail_d1 $tail_x2 $tail_d2
contact ndc $tct_x1 $tail_ct
contact ndc $mct_x1 $tail_ct
mcon_to $tct_x1 $tail_ct $vss_x
stack $mct_x1 $tail_ct

# The wells of a tiled row join across every column, so the tail and the
# SR latch's nfets get a p-tap of their own beside the tail (LU.2), tied
# down the right edge on met1 to the NMOS bar's vss line.
set sub_x1   1.315   ;# difftap.3 from the tail
set sub_x2   1.75
set sub_d1   9.645   ;# licon.9 and psdm.5a below the sae contact
set sub_d2   9.925   ;# its psdm 0.38 from the hole in the legs' nsdm
set subct_x1 1.45
set sub_ct   [row_ct $sub_d1 $sub_d2]
rect psd $sub_x1 $sub_d1 $sub_x2 $sub_d2
contact psc $subct_x1 $sub_ct x
cut mcon $subct_x1 $sub_ct
rect m1 [expr {$subct_x1 - 0.06}] [expr {$sub_ct - 0.03}] [expr {$subct_x1 + $ct + 0.06}] [expr {$sub_ct + $ct + 0.03}]

# ----------------------------------------------------------------------------
# SR latch
# ----------------------------------------------------------------------------
# Legs hang from both bars: SET_N_IN and CLR_N_IN above the NMOS bar,
# SET_P_IN and CLR_P_IN below the PMOS bar.  The bars share the feedback
# gates (q_b left, q right), cross-coupled in the gap.

set nbar_d2  [expr {$nbar_d1 + 0.42}]
set pbar_d2  [expr {$pbar_d1 + 0.42}]
set sleg_ct  [expr {$sleg_d1 + 0.06}]
set nbar_ct  [row_ct $nbar_d1 $nbar_d2]
set pbar_ct  [row_ct $pbar_d1 $pbar_d2]

pair ndiff $leg_x1 $sleg_d1 $leg_x2 $nbar_d1
rect ndiff $leg_x1 $nbar_d1 [expr {$pitch - $leg_x1}] $nbar_d2
rect pdiff $leg_x1 $pbar_d1 [expr {$pitch - $leg_x1}] $pbar_d2
pair pdiff $leg_x1 $pbar_d2 $leg_x2 $pleg_d2
rect nwell -$well_over $well2_d1 [expr {$pitch + $well_over}] $well2_d2

# leg gates: out_blb on the right legs, out_bl on the left ones
rect poly 0.695 [expr {$gblb_d1 + 0.01}] $pitch [expr {$gblb_d1 + 0.16}]
gate_contact 0.745 $gblb_d1
rect poly 0 [expr {$gbl_d1 + 0.01}] 1.055 [expr {$gbl_d1 + 0.16}]
gate_contact $mct_x1 $gbl_d1
rect poly 0.74 [expr {$pgblb_d1 + 0.01}] $pitch [expr {$pgblb_d1 + 0.16}]
gate_contact 0.79 $pgblb_d1
rect poly 0 [expr {$pgbl_d1 + 0.01}] 1.055 [expr {$pgbl_d1 + 0.16}]
gate_contact $mct_x1 $pgbl_d1

# feedback gates through both bars
pair poly $tg_x1 [expr {$nbar_d1 - 0.13}] $tg_x2 [expr {$pbar_d2 + 0.13}]
gate_contact 0.60 $sgl_d1 d
gate_contact [expr {$pitch - 0.60 - $ct}] $sgr_d1 d
rect li 0.60 $sgl_d1 [expr {$wct_x2 + $ct}] [expr {$sgl_d1 + $ct}]
rect li $wct_x1 $sgr_d1 [expr {$pitch - 0.60}] [expr {$sgr_d1 + $ct}]

# q down the left, q_b down the right
pair li $wct_x1 [expr {$sleg_ct - $li_over}] [expr {$wct_x1 + $ct}] [expr {$pbar_ct + $ct + $li_over}]
foreach x [list $wct_x1 $wct_x2] { cut ndc $x $sleg_ct ; cut pdc $x $pbar_ct }

# vss on the NMOS bar, vdd on the PMOS bar and at the PMOS legs' ends
contact ndc $mct_x1 $nbar_ct x
cut mcon $mct_x1 $nbar_ct
line $nbar_ct
rect m1 $subct_x1 [expr {$sub_ct - 0.03}] [expr {$subct_x1 + 0.2}] [expr {$nbar_ct + $h}]
contact pdc $mct_x1 $pbar_ct x
cut mcon $mct_x1 $pbar_ct
line $pbar_ct
foreach x [list $wct_x1 $wct_x2] {
    contact pdc $x $plct_d1
    cut mcon $x $plct_d1
}
line $plct_d1
rect m1 1.47 [expr {$pbar_ct + $ct}] 1.70 [expr {$plct_d1 + $ct}]

# out_blb to its leg contacts on the bl track; out_bl moves from the blb
# track to the middle one below the tail
set oblb1 [expr {$gblb_d1 + $h}]
set oblb2 [expr {$pgblb_d1 + $h}]
mcon_to 0.745 $gblb_d1 $bl_x
mcon_to 0.79 $pgblb_d1 $bl_x
track $bl_x [expr {$rst_ct + $h}] $oblb2
foreach d [list $gbl_d1 $pgbl_d1] { mcon_to $mct_x1 $d $mid_x }
set jog_d1 [expr {$tail_ct + $h + $via / 2 + 0.03 + 0.14}]
track $blb_x [expr {$rst_ct + $h}] [expr {$jog_d1 + $m2_w}]
rect m2 [expr {$mid_x - $m2_w / 2}] $jog_d1 [expr {$blb_x + $m2_w / 2}] [expr {$jog_d1 + $m2_w}]
track $mid_x $jog_d1 [expr {$pgbl_d1 + $h}]

# q_b from its column onto the blb track, down to the output inverter
set qb_d [expr {$sgr_d1 + 0.005}]
mcon_to $wct_x2 $qb_d $blb_x

# ----------------------------------------------------------------------------
# Output inverter
# ----------------------------------------------------------------------------
# OUT_P and OUT_N share the q_b gate; vdd comes down from the n-tap on li
# and dout leaves on the middle track.

set ntap2_ct [row_ct $ntap2_d1 [expr {$ntap2_d1 + 0.27}]]
set op_d2    [expr {$op_d1 + 0.42}]
set on_d2    [expr {$on_d1 + 0.42}]
set op_ct    [row_ct $op_d1 $op_d2]
set on_ct    [row_ct $on_d1 $on_d2]
set ptap2_ct [row_ct $ptap2_d1 [expr {$ptap2_d1 + 0.27}]]

rect nsd 0 $ntap2_d1 $pitch [expr {$ntap2_d1 + 0.27}]
foreach x [list $wct_x1 $wct_x2] {
    contact nsc $x $ntap2_ct
    rect li $x $plct_d1 [expr {$x + $ct}] $ntap2_ct
}
rect pdiff $trow_x1 $op_d1 $tail_x2 $op_d2
rect ndiff $trow_x1 $on_d1 $tail_x2 $on_d2
rect psd 0 $ptap2_d1 $pitch [expr {$ptap2_d1 + 0.27}]

rect poly $tg_x1 [expr {$op_d1 - 0.13}] $tg_x2 [expr {$on_d2 + 0.13}]
rect poly [expr {$tct_x1 - 0.05}] [expr {$qbct_d1 - 0.08}] $tg_x2 [expr {$qbct_d1 + $ct + 0.08}]
gate_contact $tct_x1 $qbct_d1
mcon_to $tct_x1 $qbct_d1 $blb_x
track $blb_x [expr {$qb_d + $h}] [expr {$qbct_d1 + $h}]

# vdd from the n-tap, vss to its track
contact pdc $tct_x1 $op_ct
rect li $wct_x1 $ntap2_ct [expr {$wct_x1 + $ct}] [expr {$op_ct + $ct}]
rect li $wct_x1 $op_ct [expr {$tct_x1 + $ct}] [expr {$op_ct + $ct}]
contact ndc $tct_x1 $on_ct
mcon_to $tct_x1 $on_ct $vss_x

# dout: both drains, down the middle track
contact pdc $mct_x1 $op_ct
contact ndc $mct_x1 $on_ct
rect li $mct_x1 $op_ct [expr {$mct_x1 + $ct}] [expr {$on_ct + $ct}]
stack $mct_x1 $on_ct
track $mid_x [expr {$on_ct + $h}] $height

foreach x [list $wct_x1 $wct_x2] { contact psc $x $ptap2_ct x ; cut mcon $x $ptap2_ct }
line $ptap2_ct

# ----------------------------------------------------------------------------
# Supply link
# ----------------------------------------------------------------------------
# The two wells' vdd rails meet on met3 over the bl track, above its first
# via and below its last.  The lower via sits at the rail's bottom edge to
# keep met2.2 from the out_bl via on the middle track.

set vdd1 [expr {$ntap_ct + $h}]
set vdd2 [expr {$plct_d1 + $ct + 0.03}]
foreach d [list $vdd1 $vdd2] { via1 $bl_x $d ; via2 $bl_x $d }
rect m3 [expr {$bl_x - 0.15}] $vdd1 [expr {$bl_x + 0.15}] $vdd2

# ----------------------------------------------------------------------------
# Metal 2 through the block
# ----------------------------------------------------------------------------

track $vss_x 0 $height
track $bl_x 0 [expr {$g4 + $in_l / 2 + $via_shift}]
track $blb_x 0 [expr {$g3 + $in_l / 2}]
track $mid_x [expr {$r2_d + $h}] [expr {$tail_ct + $h}]
foreach d [list $nbar_ct $ptap2_ct] { via1 $vss_x [expr {$d + $h}] }

# ----------------------------------------------------------------------------
# Labels, check and output
# ----------------------------------------------------------------------------

proc pin {name layer x d} {
    box ${x}um [expr {-$d}]um ${x}um [expr {-$d}]um
    label $name c $layer
}
pin bl   m2 $bl_x 0.1
pin blb  m2 $blb_x 0.1
pin dout m2 $mid_x [expr {$height - 0.1}]
pin sae  m1 0.1 [expr {$saect_d1 + $h}]
pin vss  m1 0.7 [expr {$nbar_ct + $h}]
pin vdd  m1 0.7 [expr {$ntap_ct + $h}]

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "sense_amp: $errors Magic DRC errors"
if {$errors != 0} {
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes]" }
    exit 1
}
gds write build/layout/sense_amp.gds
quit -noprompt
