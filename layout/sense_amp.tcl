# ============================================================================
# sense_amp.tcl    StrongARM sense amplifier with SR latch, pitch-matched
# ============================================================================
# The block spans x 0 to 1.84 and hangs below the write driver, so every
# depth below is measured down from its top edge (y = -depth).
#
# The lvt input pair is one strip of four fingers in the order A B B A (A on
# bl, B on blb) between two dummy polys.  Its two tail regions reach the tail
# device through a diffusion bar on the right.  The resets and the latch PMOS
# follow, with the latch drawn as two inverters whose gates run on into two
# NMOS rows.  The SR latch is two NAND2 stacks sharing their feedback gates,
# and the output inverter closes the block.

# The kit's SRAM library holds a cell of this name on Magic's search path,
# so the cell is created empty before it is loaded.
cellname create sense_amp
load sense_amp

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

set pitch       1.84
set height      21.49
set ct          0.17    ;# licon and mcon
set via         0.26    ;# via1 as Magic draws it, enclosures included
set li_over     0.08    ;# li.5
set well_over   0.18    ;# difftap.8 and difftap.10

# x, input and tail strips W 0.75 with gate pads left and tail bar right
set in_x1       0.545
set in_x2       1.295
set inpad_x1    0.185   ;# licon.14 from the strip
set bar_x1      1.565   ;# difftap.3 from the strip
set bar_x2      1.715
set fcol_x1     1.52    ;# fall_bl column over the bar
set sae_x1      0.25    ;# poly joining the tail gates, poly.4 from the strip

# x, two-gate rows, tight (resets, output) and wide (latch)
set tct_x1      0.405
set tg_x1       0.63
set tg_x2       0.78
set trow_x1     0.365
set wct_x1      0.26
set wg_x1       0.485
set wg_x2       0.635
set wrow_x1     0.22
set n1_x1       0.94    ;# latch NMOS rows, each one inverter's half
set n2_x2       0.90
set leg_x1      0.135   ;# SR legs W 0.42, difftap.3 to the next column
set leg_x2      0.555

# depths, input pair at a gate pitch of 0.80 (L 0.5 and a 0.30 region)
set dum1_d1     0.35
set in_d1       0.925
set gate1_d1    1.21
set gate_pitch  0.80
set in_l        0.50
set in_d2       4.395
set dum2_d1     4.47
set jog_d1      4.55    ;# fall_blb moves from the middle track to bl's

# depths, p-tap and tail (two fingers)
set ptap_d1     5.045
set ptap_d2     5.315
set tail_d1     5.585   ;# difftap.3 below the p-tap
set sae1_d1     5.87
set tmid_d1     6.02
set sae2_d1     6.32
set tail_d2     6.755
set saect_d1    6.945   ;# licon.14 below the tail strip

# depths, resets and latch
set well1_d1    7.15    ;# difftap.9 below the tail strip
set pr1_d1      7.35    ;# licon.9 below the sae contact
set pr2_d1      8.04
set ntap1_d1    8.73
set pl_d1       9.27
set well1_d2    9.87
set lgr_d1      9.925   ;# latch gate contacts, staggered as in the precharger
set lgl_d1      10.355
set n1_d1       10.72   ;# LN_BL row W 0.64
set n2_d1       11.63   ;# LN_BLB row W 0.64

# depths, SR latch
set sleg_d1     12.54
set gblb_d1     12.815  ;# out_blb contact on the right leg's gate
set gbl_d1      13.355  ;# out_bl contact on the left leg's gate
set nbar_d1     13.945  ;# NMOS bar W 0.84
set nbar_d2     14.785
set sgl_d1      14.975
set sgr_d1      15.405
set well2_d1    15.39
set pbar_d1     15.81
set pbar_d2     16.23
set pgblb_d1    16.65   ;# out_blb contact below the PMOS bar, licon.9
set pgbl_d1     17.19
set plct_d1     17.61
set pleg_d2     17.84
set ntap2_d1    18.11

# depths, output inverter
set op_d1       18.65   ;# OUT_P two fingers W 0.84
set op_d2       19.49
set qbct_d1     19.725
set well2_d2    19.67
set on_d1       20.085  ;# OUT_N two fingers W 0.42
set on_d2       20.505
set dout_d1     20.63
set ptap2_d1    21.04

# metal 2 tracks
set vss_x       0.185
set bl_x        0.55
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

# via1 with its met1 and met2 pads, centred at x d
proc via1 {x d} {
    set h [expr {$::via / 2}]
    rect m1 [expr {$x - $h - 0.03}] [expr {$d - $h}] [expr {$x + $h + 0.03}] [expr {$d + $h}]
    rect v1 [expr {$x - $h}] [expr {$d - $h}] [expr {$x + $h}] [expr {$d + $h}]
    rect m2 [expr {$x - $h}] [expr {$d - $h - 0.03}] [expr {$x + $h}] [expr {$d + $h + 0.03}]
}

# via2 with its met2 and met3 pads, centred at x d
proc via2 {x d} {
    rect m2 [expr {$x - 0.14}] [expr {$d - 0.185}] [expr {$x + 0.14}] [expr {$d + 0.185}]
    rect v2 [expr {$x - 0.14}] [expr {$d - 0.14}] [expr {$x + 0.14}] [expr {$d + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$d - 0.165}] [expr {$x + 0.165}] [expr {$d + 0.165}]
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

# a met1 line across the pitch around a contact row at depth d
proc line {d} { rect m1 0 [expr {$d - 0.055}] $::pitch [expr {$d + $::ct + 0.055}] }

set h        [expr {$ct / 2}]
set centre   [expr {$pitch / 2}]
set mct_x1   [expr {$centre - $h}]
set blb_x    [expr {$pitch - $bl_x}]
set blbv_x   [expr {$blb_x + 0.02}] ;# keeps met2.2 from the fall_blb via
set tct_x2   [expr {$pitch - $tct_x1 - $ct}]
set wct_x2   [expr {$pitch - $wct_x1 - $ct}]
set tg_x3    [expr {$pitch - $tg_x2}]
set tg_x4    [expr {$pitch - $tg_x1}]
set wg_x3    [expr {$pitch - $wg_x2}]
set wg_x4    [expr {$pitch - $wg_x1}]

# a contact row centred between depths d1 and d2
proc row_ct {d1 d2} { expr {($d1 + $d2) / 2 - $::ct / 2} }

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# Regions down the strip: fall_bl, A, tail, B, fall_blb, B, tail, A, fall_bl.
# The tail regions reach the bar through stems that keep poly.4 from the
# gates, so the tail node needs no metal.

set gates {}
for {set i 0} {$i < 4} {incr i} { lappend gates [expr {$gate1_d1 + $i * $gate_pitch}] }
lassign $gates g1 g2 g3 g4

rect ndiff $in_x1 $in_d1 $in_x2 $in_d2
foreach d [list $dum1_d1 $dum2_d1] {
    rect poly [expr {$in_x1 - 0.13}] $d [expr {$in_x2 + 0.13}] [expr {$d + $in_l}]
}
foreach d $gates {
    rect poly [expr {$inpad_x1 - 0.05}] $d [expr {$in_x2 + 0.13}] [expr {$d + $in_l}]
    rect nfetlvt $in_x1 $d $in_x2 [expr {$d + $in_l}]
    contact pc $inpad_x1 [expr {$d + $in_l / 2 - $h}] x
}
foreach d [list [expr {$g1 + $in_l}] [expr {$g3 + $in_l}]] {
    rect ndiff $in_x2 [expr {$d + 0.075}] $bar_x1 [expr {$d + 0.225}]
}

# fall_bl at both ends, over to its column on the right
set r1_d [expr {$in_d1 + 0.06}]
set r3_d [expr {$g2 + $in_l + 0.065}]
set r5_d [expr {$in_d2 - 0.06 - $ct}]
foreach d [list $r1_d $r5_d] {
    contact ndc $mct_x1 $d
    rect li $mct_x1 $d [expr {$fcol_x1 + $ct}] [expr {$d + $ct}]
}
contact ndc $mct_x1 $r3_d

# A gates to bl, B gates to blb, fall_blb up to the middle track
foreach d [list $g1 $g2 $g3 $g4] x [list $bl_x $blbv_x $blbv_x $bl_x] {
    mcon_to $inpad_x1 [expr {$d + $in_l / 2 - $h}] $x
}
mcon_to $mct_x1 $r3_d $mid_x

# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------

set ptap_ct  [row_ct $ptap_d1 $ptap_d2]
set vss1_ct  [expr {$tail_d1 + 0.06}]
set vss2_ct  [expr {$tail_d2 - 0.06 - $ct}]

rect psd [expr {$in_x1 - 0.4}] $ptap_d1 $in_x2 $ptap_d2
foreach x [list 0.27 $mct_x1] { contact psc $x $ptap_ct x ; cut mcon $x $ptap_ct }

rect ndiff $in_x1 $tail_d1 $in_x2 $tail_d2
rect ndiff $in_x2 [expr {$tmid_d1 + 0.075}] $bar_x2 [expr {$tmid_d1 + 0.225}]
rect ndiff $bar_x1 [expr {$g1 + $in_l + 0.075}] $bar_x2 [expr {$tmid_d1 + 0.225}]
foreach d [list $sae1_d1 $sae2_d1] {
    rect poly $sae_x1 $d [expr {$in_x2 + 0.13}] [expr {$d + 0.15}]
}
rect poly $sae_x1 $sae1_d1 [expr {$sae_x1 + 0.15}] [expr {$saect_d1 + 0.16}]
foreach d [list $vss1_ct $vss2_ct] { contact ndc $mct_x1 $d ; cut mcon $mct_x1 $d }
rect m1 0 [expr {$ptap_ct - 0.055}] $pitch [expr {$vss1_ct + $ct + 0.055}]
line $vss2_ct

# fall_bl column from the strip ends down to the resets
rect li $fcol_x1 $r1_d [expr {$fcol_x1 + $ct}] [expr {$pr1_d1 + 0.125 + $ct}]

# fall_blb from the middle track over to bl's track
track $mid_x [expr {$r3_d + $h}] [expr {$jog_d1 + 0.14}]
rect m2 [expr {$bl_x - $m2_w / 2}] $jog_d1 [expr {$mid_x + $m2_w / 2}] [expr {$jog_d1 + 0.14}]

# ----------------------------------------------------------------------------
# Sense enable, resets and latch PMOS
# ----------------------------------------------------------------------------
# One poly joins the tail gates and the four reset gates, and one contact
# under the sae line serves them all.

set pr1_ct   [row_ct $pr1_d1 [expr {$pr1_d1 + 0.42}]]
set pr2_ct   [row_ct $pr2_d1 [expr {$pr2_d1 + 0.42}]]
set ntap1_ct [row_ct $ntap1_d1 [expr {$ntap1_d1 + 0.27}]]
set pl_ct    [row_ct $pl_d1 [expr {$pl_d1 + 0.42}]]

gate_contact $mct_x1 $saect_d1
rect poly $sae_x1 [expr {$saect_d1 + 0.01}] $tg_x4 [expr {$saect_d1 + 0.16}]
rect poly $tg_x1 [expr {$saect_d1 - 0.08}] $tg_x4 [expr {$saect_d1 + $ct + 0.08}]
cut mcon $mct_x1 $saect_d1
rect m1 0 [expr {$saect_d1 - 0.03}] $pitch [expr {$saect_d1 + $ct + 0.03}]
pair poly $tg_x1 [expr {$saect_d1 + 0.01}] $tg_x2 [expr {$pr2_d1 + 0.42 + 0.13}]

rect pdiff $trow_x1 $pr1_d1 [expr {$pitch - $trow_x1}] [expr {$pr1_d1 + 0.42}]
rect pdiff $trow_x1 $pr2_d1 [expr {$pitch - $trow_x1}] [expr {$pr2_d1 + 0.42}]
rect nsd 0 $ntap1_d1 $pitch [expr {$ntap1_d1 + 0.27}]
rect pdiff $wrow_x1 $pl_d1 [expr {$pitch - $wrow_x1}] [expr {$pl_d1 + 0.42}]
rect nwell -$well_over $well1_d1 [expr {$pitch + $well_over}] $well1_d2

foreach d [list $pr1_ct $pr2_ct] {
    foreach x [list $tct_x1 $mct_x1 $tct_x2] { contact pdc $x $d }
}
contact nsc $mct_x1 $ntap1_ct x
foreach x [list $wct_x1 $mct_x1 $wct_x2] { contact pdc $x $pl_ct }

# vdd down the middle, out_blb and out_bl down the sides
rect li $mct_x1 $pr1_ct [expr {$mct_x1 + $ct}] [expr {$pl_ct + $ct}]
cut mcon $mct_x1 $ntap1_ct
line $ntap1_ct
pair li $tct_x1 $pr2_ct [expr {$tct_x1 + $ct}] [expr {$pl_ct + $ct}]
pair li $wct_x1 $pl_ct [expr {$tct_x1 + $ct}] [expr {$pl_ct + $ct}]

# fall_blb and fall_bl land on the first reset row
rect li $tct_x2 [expr {$pr1_ct - $li_over}] [expr {$fcol_x1 + $ct}] [expr {$pr1_ct + $ct + $li_over}]
mcon_to $tct_x1 $pr1_ct $bl_x
mcon_to $tct_x2 $pr1_ct $blb_x

# ----------------------------------------------------------------------------
# Latch NMOS
# ----------------------------------------------------------------------------
# The PMOS bar's gates run on into the two NMOS rows: the right gate
# (out_blb) through LN_BL, the left one (out_bl) past it into LN_BLB.

set n1_d2  [expr {$n1_d1 + 0.64}]
set n2_d2  [expr {$n2_d1 + 0.64}]
set n1_top [expr {$n1_d1 + 0.06}]
set n1_bot [expr {$n1_d2 - 0.06 - $ct}]
set n2_top [expr {$n2_d1 + 0.06}]
set n2_bot [expr {$n2_d2 - 0.06 - $ct}]

rect poly $wg_x1 [expr {$pl_d1 - 0.13}] $wg_x2 [expr {$n2_d2 + 0.13}]
rect poly $wg_x3 [expr {$pl_d1 - 0.13}] $wg_x4 [expr {$n1_d2 + 0.13}]
gate_contact [expr {$pitch - 0.60 - $ct}] $lgr_d1 d
gate_contact 0.60 $lgl_d1 d
rect li $wct_x1 $lgr_d1 [expr {$pitch - 0.60}] [expr {$lgr_d1 + $ct}]
rect li 0.60 $lgl_d1 [expr {$wct_x2 + $ct}] [expr {$lgl_d1 + $ct}]
rect li $wct_x2 $pl_ct [expr {$wct_x2 + $ct}] [expr {$lgl_d1 + $ct}]

rect ndiff $n1_x1 $n1_d1 [expr {$pitch - $wrow_x1}] $n1_d2
rect ndiff $wrow_x1 $n2_d1 $n2_x2 $n2_d2
contact ndc 0.98 $n1_top
contact ndc $wct_x2 $n1_bot x
contact ndc 0.69 $n2_top
contact ndc $wct_x1 $n2_bot x

# out_bl: stub up to its gate contact's li, then down the middle track
rect li 0.98 $lgl_d1 [expr {0.98 + $ct}] [expr {$n1_top + $ct}]
set obl_d [expr {$lgl_d1 + $ct + 0.035}]
mcon_to 0.98 $obl_d $mid_x

# out_blb: left column down to LN_BLB, then on down to the SR latch
rect li $wct_x1 $pl_ct [expr {$wct_x1 + $ct}] [expr {$n2_top + $ct}]
rect li $wct_x1 $n2_top [expr {0.69 + $ct}] [expr {$n2_top + $ct}]
rect li 0.69 $n2_top [expr {0.69 + $ct}] [expr {$gblb_d1 + $ct}]

# fall nodes
mcon_to $wct_x2 $n1_bot $blb_x
mcon_to $wct_x1 $n2_bot $bl_x
track $bl_x $jog_d1 [expr {$n2_bot + $h}]
track $blb_x [expr {$pr1_ct + $h}] [expr {$n1_bot + $h}]
track $mid_x [expr {$obl_d + $h}] [expr {$pgbl_d1 + $h}]

# ----------------------------------------------------------------------------
# SR latch
# ----------------------------------------------------------------------------
# Legs hang from both bars: SET_N_IN and CLR_N_IN above the NMOS bar,
# SET_P_IN and CLR_P_IN below the PMOS bar.  The bars share the feedback
# gates (q_b left, q right), cross-coupled in the gap as in the latch above.

set sleg_ct [expr {$sleg_d1 + 0.06}]
set nbar_ct [row_ct $nbar_d1 $nbar_d2]
set pbar_ct [row_ct $pbar_d1 $pbar_d2]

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
contact pdc $mct_x1 $pbar_ct x
cut mcon $mct_x1 $pbar_ct
line $pbar_ct
foreach x [list $wct_x1 $wct_x2] {
    contact pdc $x $plct_d1
    cut mcon $x $plct_d1
}
line $plct_d1
rect m1 1.47 [expr {$pbar_ct + $ct}] 1.70 [expr {$plct_d1 + $ct}]

# out_blb to its leg contacts on the spare bl track, out_bl on the middle one
set oblb1 [expr {$gblb_d1 + $h}]
set oblb2 [expr {$pgblb_d1 + $h}]
mcon_to 0.745 $gblb_d1 $bl_x
mcon_to 0.79 $pgblb_d1 $bl_x
track $bl_x $oblb1 $oblb2
foreach d [list $gbl_d1 $pgbl_d1] { mcon_to $mct_x1 $d $mid_x }

# q_b from its column onto the blb track, down to the output inverter
set qb_d [expr {$sgr_d1 + 0.005}]
mcon_to $wct_x2 $qb_d $blb_x

# ----------------------------------------------------------------------------
# Output inverter
# ----------------------------------------------------------------------------

set ntap2_ct [row_ct $ntap2_d1 [expr {$ntap2_d1 + 0.27}]]
set op_ct    [row_ct $op_d1 $op_d2]
set on_ct    [row_ct $on_d1 $on_d2]
set ptap2_ct [row_ct $ptap2_d1 [expr {$ptap2_d1 + 0.27}]]

rect nsd 0 $ntap2_d1 $pitch [expr {$ntap2_d1 + 0.27}]
foreach x [list $wct_x1 $wct_x2] {
    contact nsc $x $ntap2_ct
    rect li $x $plct_d1 [expr {$x + $ct}] $ntap2_ct
}
rect pdiff $trow_x1 $op_d1 [expr {$pitch - $trow_x1}] $op_d2
rect ndiff $trow_x1 $on_d1 [expr {$pitch - $trow_x1}] $on_d2
rect psd 0 $ptap2_d1 $pitch [expr {$ptap2_d1 + 0.27}]

pair poly $tg_x1 [expr {$op_d1 - 0.13}] $tg_x2 [expr {$on_d2 + 0.13}]
rect poly $tg_x1 [expr {$qbct_d1 - 0.08}] $tg_x4 [expr {$qbct_d1 + $ct + 0.08}]
gate_contact $mct_x1 $qbct_d1
mcon_to $mct_x1 $qbct_d1 $blb_x
track $blb_x [expr {$qb_d + $h}] [expr {$qbct_d1 + $h}]

foreach x [list $tct_x1 $mct_x1 $tct_x2] { contact pdc $x $op_ct }
contact ndc $mct_x1 $on_ct x
foreach x [list $tct_x1 $tct_x2] { contact ndc $x $on_ct }
cut mcon $mct_x1 $op_ct
line $op_ct
rect m1 1.47 [expr {$plct_d1 + $ct}] 1.70 $op_ct
cut mcon $mct_x1 $on_ct
line $on_ct

# dout: both ends of both rows, joined below OUT_N, down the middle track
pair li $tct_x1 $op_ct [expr {$tct_x1 + $ct}] [expr {$dout_d1 + $ct}]
rect li $tct_x1 $dout_d1 [expr {$tct_x2 + $ct}] [expr {$dout_d1 + $ct}]
mcon_to $mct_x1 $dout_d1 $mid_x
track $mid_x [expr {$dout_d1 + $h}] $height

foreach x [list $wct_x1 $wct_x2] { contact psc $x $ptap2_ct x ; cut mcon $x $ptap2_ct }
line $ptap2_ct

# ----------------------------------------------------------------------------
# Supply link
# ----------------------------------------------------------------------------
# The two wells' vdd rails meet on met3, because every met2 track between
# them is taken.

set vdd1 [expr {$ntap1_ct + $h}]
set vdd2 [expr {$op_ct + $h}]
foreach d [list $vdd1 $vdd2] { via1 $mid_x $d ; via2 $mid_x $d }
rect m3 [expr {$mid_x - 0.15}] $vdd1 [expr {$mid_x + 0.15}] $vdd2

# ----------------------------------------------------------------------------
# Metal 2 through the block
# ----------------------------------------------------------------------------

track $vss_x 0 $height
track $bl_x 0 [expr {$g4 + $in_l / 2}]
track $blb_x 0 [expr {$g3 + $in_l / 2}]
foreach d [list $ptap_ct $vss2_ct $nbar_ct $on_ct $ptap2_ct] { via1 $vss_x [expr {$d + $h}] }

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
pin vss  m1 0.7 [expr {$vss2_ct + $h}]
pin vdd  m1 0.7 [expr {$ntap1_ct + $h}]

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
