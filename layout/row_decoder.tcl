# ============================================================================
# row_decoder.tcl    4:16 wordline decoder left of the cell array
# ============================================================================
# The decoder stands left of the cell array, x -8.7 to 0 and y 0 to 52.37,
# and each 3.24 um row holds its NOR3, predriver and wordline driver.  Rows
# mirror in pairs like the array: the n-tap and vdd rail lie on the pair
# boundaries (the array's n-tap rows) and the p-tap and vss rail on the pair
# centres, where the two wordlines leave on met1 0.385 um either side, in
# line with the array's.  A strip at the left edge holds the enable inverter
# (row 0), the a1:a0 predecoder (rows 1 to 6) and the a3:a2 predecoder (rows
# 8 to 13).  The eight predecoded lines and wl_en_b run vertically on met2
# over the rows and reach each gate on a met1 stub.  Only li, met1 and met2
# are used, and the n-well meets the array's only over its n-tap rows.

cellname create row_decoder
load row_decoder

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

set width       8.7
set height      3.24
set margin      0.265
set rows        16
set top         52.37
set ct          0.17    ;# licon and mcon
set via         0.26    ;# via1 as Magic draws it, enclosures included
set h           [expr {$ct / 2}]

# u: height in a row from its vdd rail (pair boundary) towards its vss rail
set tap_h       0.085   ;# tap strips, licon high
set vdd_h       0.16
set vss_h       0.13
set pad_u       0.44    ;# gate contacts below the PMOS, met1.2 from the vdd rail
set p_top       1.615
set gap_u       1.935   ;# gate contacts between PMOS and NMOS, licon.9 and licon.14
set n_bot       2.21
set n_top       2.63
set well_u      1.83
set wl_u        2.855   ;# the array's wordline, 0.385 from the pair centre
set ptap_u      3.24

# met1 stub levels: high, low and enable inputs, predecoded outputs
set lvl_a       0.44
set lvl_b       0.88    ;# via pads on neighbouring lines, met2.2
set lvl_c       1.45
set lvl_d       1.935

# x, wordline driver: four fingers, P 0.90 and N 0.42 each
set drv_c0      -2.885
set drv_pitch   0.43
set drv_right   -1.02   ;# n-well edge 0.18 beyond, 0.84 short of the array

# x, predriver and NOR3; the NOR's PMOS end contacts stand off their gates so
# that the gate li can run up beside them
set inv_g       -3.66
set nor_g1      -5.825
set nor_pitch   0.48    ;# gate pads, poly.2
set nor_end     0.43

# x, predecoder strip, gates ending at the diffusion edge strip_r
set strip_r     -6.67
set strip_pitch 0.35    ;# contact to gate, room for the gate li between
set en_pitch    0.215

# met2: address tracks over the strip, predecoded lines over the rows
set tracks      {-8.2 -7.86 -7.52 -7.18}
set bus_x0      -6.25
set bus_pitch   0.34
set bus_names   {high0_b high1_b high2_b high3_b low0_b low1_b low2_b low3_b wl_en_b}
set vdd_x       {-3.25 -2.0}
set vss_x       {-1.8 -0.45}
set m2_w        0.14
set rail_end    -0.4

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc snap {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# the current row's frame: y = base + dir * u
proc y_of {u} { expr {$::base + $::dir * $u} }

proc frame {row} {
    set pair [expr {$row / 2}]
    if {$row % 2 == 0} {
        set ::base [expr {$::margin + 2 * $pair * $::height}]
        set ::dir 1
    } else {
        set ::base [expr {$::margin + 2 * ($pair + 1) * $::height}]
        set ::dir -1
    }
}

proc urect {layer x1 u1 x2 u2} {
    set y1 [y_of $u1]
    set y2 [y_of $u2]
    rect $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

proc ucut {layer x u} {
    urect $layer [expr {$x - $::h}] [expr {$u - $::h}] [expr {$x + $::h}] [expr {$u + $::h}]
}

# a li column of width ct at x from u1 to u2
proc ucol {x u1 u2} {
    urect li [expr {$x - $::h}] $u1 [expr {$x + $::h}] $u2
}

# diffusion contacts centred in a strip from u1 to u2; returns the lowest
# and highest contact edge
proc contacts {layer x u1 u2} {
    set n [expr {int(($u2 - $u1 - 0.12 - $::ct) / 0.34 + 1e-6) + 1}]
    set span [expr {(2 * $n - 1) * $::ct}]
    set u [expr {round(($u1 + $u2 - $span) / 2 / 0.005) * 0.005}]
    set low $u
    for {set i 0} {$i < $n} {incr i} {
        urect $layer [expr {$x - $::h}] $u [expr {$x + $::h}] [expr {$u + $::ct}]
        set u [expr {$u + 0.34}]
    }
    return [list $low [expr {$low + $span}]]
}

# contact pairs of a device column: PMOS from p_bot to p_top, NMOS n_bot to
# n_top; supply contacts run to their rails, output contacts to the gap
# (li.5 wants 0.08 of li past both ends of every contact column)
proc supply {x p_bot} {
    lassign [contacts pdc $x $p_bot $::p_top] low high
    ucol $x 0 [expr {$high + 0.08}]
    lassign [contacts ndc $x $::n_bot $::n_top] low high
    ucol $x [expr {$low - 0.08}] $::ptap_u
}

proc output {x p_bot {u_top 0}} {
    lassign [contacts pdc $x $p_bot $::p_top] p_low p_high
    lassign [contacts ndc $x $::n_bot $::n_top] n_low n_high
    ucol $x [expr {$p_low - 0.08}] [expr {max($n_high + 0.08, $u_top)}]
}

# a gate from below the PMOS (or its pad) to past the NMOS
proc gate {x u1} {
    urect poly [expr {$x - 0.075}] $u1 [expr {$x + 0.075}] [expr {$::n_top + 0.13}]
}

# a gate contact below the PMOS, its li running up to level u_li
proc pad {x {u_li 0}} {
    set u $::pad_u
    urect poly [expr {$x - 0.135}] [expr {$u - 0.165}] [expr {$x + 0.135}] [expr {$u + 0.165}]
    ucut pc $x $u
    urect li [expr {$x - $::h}] [expr {$u - 0.165}] [expr {$x + $::h}] [expr {max($u + 0.165, $u_li + $::h)}]
}

# an mcon at x u with a met1 stub to a via1 on the met2 line at x_line
proc stub {x u x_line} {
    ucut mcon $x $u
    set y [y_of $u]
    rect m1 [expr {min($x - 0.145, $x_line - 0.16)}] [expr {$y - 0.115}] \
            [expr {max($x + 0.145, $x_line + 0.16)}] [expr {$y + 0.115}]
    via1 $x_line $y
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect v1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    lappend ::vias([snap $x]) $y
}

# ----------------------------------------------------------------------------
# Wells, taps and rails
# ----------------------------------------------------------------------------
# The n-well stops 0.84 short of the array except for a 2.1 um tongue on
# each boundary that overlaps the array's well, because a gap under the
# 1.27 well spacing would be left otherwise.

set tap_x1 [expr {-$width + 0.2}]
set tap_x2 $drv_right
for {set pair 0} {$pair <= $rows / 2} {incr pair} {
    set y [expr {$margin + 2 * $pair * $height}]
    set y1 [expr {max(0, $y - $well_u)}]
    set y2 [expr {min($top, $y + $well_u)}]
    rect nwell -$width $y1 [expr {$drv_right + 0.18}] $y2
    rect nwell [expr {$drv_right + 0.18}] [expr {max(0, $y - 1.05)}] 0 [expr {min($top, $y + 1.05)}]

    rect nsd $tap_x1 [expr {$y - $tap_h}] $tap_x2 [expr {$y + $tap_h}]
    rect li $tap_x1 [expr {$y - $tap_h}] $tap_x2 [expr {$y + $tap_h}]
    for {set x [expr {$tap_x1 + 0.12}]} {$x + $ct <= $tap_x2 - 0.12} {set x [expr {$x + 0.5}]} {
        rect nsc $x [expr {$y - $h}] [expr {$x + $ct}] [expr {$y + $h}]
        rect mcon $x [expr {$y - $h}] [expr {$x + $ct}] [expr {$y + $h}]
    }
    rect m1 -$width [expr {$y - $vdd_h}] $rail_end [expr {$y + $vdd_h}]
    lassign $vdd_x x1 x2
    rect v1 [expr {$x1 + 0.05}] [expr {$y - 0.13}] [expr {$x2 - 0.05}] [expr {$y + 0.13}]
}

for {set pair 0} {$pair < $rows / 2} {incr pair} {
    set y [expr {$margin + (2 * $pair + 1) * $height}]
    rect psd $tap_x1 [expr {$y - $tap_h}] $tap_x2 [expr {$y + $tap_h}]
    rect li $tap_x1 [expr {$y - $tap_h}] $tap_x2 [expr {$y + $tap_h}]
    for {set x [expr {$tap_x1 + 0.12}]} {$x + $ct <= $tap_x2 - 0.12} {set x [expr {$x + 0.5}]} {
        rect psc $x [expr {$y - $h}] [expr {$x + $ct}] [expr {$y + $h}]
        rect mcon $x [expr {$y - $h}] [expr {$x + $ct}] [expr {$y + $h}]
    }
    rect m1 -$width [expr {$y - $vss_h}] $rail_end [expr {$y + $vss_h}]
    lassign $vss_x x1 x2
    rect v1 [expr {$x1 + 0.05}] [expr {$y - 0.13}] [expr {$x2 - 0.05}] [expr {$y + 0.13}]
}

foreach rail [list $vdd_x $vss_x] {
    lassign $rail x1 x2
    rect m2 $x1 0 $x2 $top
}

# ----------------------------------------------------------------------------
# Met2 lines
# ----------------------------------------------------------------------------

set i 0
foreach name $bus_names {
    set bus($name) [expr {$bus_x0 + $i * $bus_pitch}]
    incr i
}

# ----------------------------------------------------------------------------
# Rows: NOR3, predriver and wordline driver
# ----------------------------------------------------------------------------

for {set row 0} {$row < $rows} {incr row} {
    frame $row

    # wordline driver
    set drv_c {}
    set drv_g {}
    for {set i 0} {$i < 5} {incr i} { lappend drv_c [expr {$drv_c0 + $i * $drv_pitch}] }
    for {set i 0} {$i < 4} {incr i} { lappend drv_g [expr {$drv_c0 + ($i + 0.5) * $drv_pitch}] }
    set drv_left [expr {$drv_c0 - 0.145}]
    urect pdiff $drv_left 0.715 $drv_right $p_top
    urect ndiff $drv_left $n_bot $drv_right $n_top
    foreach x $drv_g { gate $x [expr {0.715 - 0.13}] }
    set c0 [lindex $drv_c 0]
    urect poly [expr {$c0 - 0.135}] [expr {$gap_u - 0.165}] [expr {[lindex $drv_g end] + 0.075}] [expr {$gap_u + 0.165}]
    ucut pc $c0 $gap_u
    foreach x $drv_c kind {supply output supply output supply} {
        if {$kind eq "supply"} {
            supply $x 0.715
        } else {
            output $x 0.715 [expr {$wl_u + $h}]
            ucut mcon $x $wl_u
        }
    }
    set y [y_of $wl_u]
    rect m1 [expr {[lindex $drv_c 1] - 0.145}] [expr {$y - 0.115}] 0 [expr {$y + 0.115}]

    # predriver, its gate contact moved off the output column
    set inv_a [expr {$inv_g - 0.215}]
    set inv_b [expr {$inv_g + 0.215}]
    set inv_pad [expr {$inv_g - 0.21}]
    urect pdiff [expr {$inv_a - 0.145}] 0.355 [expr {$inv_b + 0.145}] $p_top
    urect ndiff [expr {$inv_a - 0.145}] $n_bot [expr {$inv_b + 0.145}] $n_top
    gate $inv_g [expr {0.355 - 0.13}]
    urect poly [expr {$inv_pad - 0.135}] [expr {$gap_u - 0.165}] [expr {$inv_pad + 0.135}] [expr {$gap_u + 0.165}]
    ucut pc $inv_pad $gap_u
    supply $inv_a 0.355
    output $inv_b 0.355
    urect li [expr {$inv_b - $h}] [expr {$gap_u - $h}] [expr {$c0 + $h + 0.08}] [expr {$gap_u + $h}]

    # NOR3: PMOS stack vdd, high, low, enable, row; NMOS in parallel
    set g1 $nor_g1
    set g2 [expr {$g1 + $nor_pitch}]
    set g3 [expr {$g2 + $nor_pitch}]
    set p0 [expr {$g1 - $nor_end}]
    set p3 [expr {$g3 + $nor_end}]
    urect pdiff [expr {$p0 - 0.145}] 0.775 [expr {$p3 + 0.145}] $p_top
    urect ndiff [expr {$g1 - 0.385}] $n_bot [expr {$g3 + 0.385}] $n_top
    foreach x [list $g1 $g2 $g3] { gate $x [expr {$pad_u - 0.165}] }
    pad $g1
    pad $g2 $lvl_b
    pad $g3 $lvl_c
    lassign [contacts pdc $p0 0.775 $p_top] low high
    ucol $p0 0 [expr {$high + 0.08}]
    lassign [contacts pdc $p3 0.775 $p_top] low high
    ucol $p3 [expr {$low - 0.08}] [expr {$gap_u + $h}]
    foreach i {0 1 2 3} {
        set x [expr {$g1 - 0.24 + $i * $nor_pitch}]
        lassign [contacts ndc $x $n_bot $n_top] low high
        if {$i % 2 == 0} {
            ucol $x [expr {$low - 0.08}] $ptap_u
        } else {
            ucol $x [expr {$gap_u - $h}] [expr {$high + 0.08}]
        }
    }
    urect li [expr {$g1 + 0.24 - $h}] [expr {$gap_u - $h}] [expr {$inv_pad + $h + 0.08}] [expr {$gap_u + $h}]

    # inputs from the predecoded lines
    set high [lindex $bus_names [expr {$row / 4}]]
    set low [lindex $bus_names [expr {4 + $row % 4}]]
    stub $g1 $lvl_a $bus($high)
    stub $g2 $lvl_b $bus($low)
    stub $g3 $lvl_c $bus(wl_en_b)
}

# ----------------------------------------------------------------------------
# Predecoder strip
# ----------------------------------------------------------------------------

# NAND2: PMOS vdd, A, out, B, vdd; NMOS out, A, B, vss
proc nand {row in_a in_b out} {
    frame $row
    set c2 [expr {$::strip_r - 0.145}]
    set gb [expr {$c2 - $::strip_pitch}]
    set c1 [expr {$gb - $::strip_pitch}]
    set ga [expr {$c1 - $::strip_pitch}]
    set c0 [expr {$ga - $::strip_pitch}]
    urect pdiff [expr {$c0 - 0.145}] [expr {$::p_top - 0.42}] [expr {$c2 + 0.145}] $::p_top
    urect ndiff [expr {$c0 - 0.145}] $::n_bot [expr {$c2 + 0.145}] $::n_top
    foreach x [list $ga $gb] { gate $x [expr {$::pad_u - 0.165}] }
    pad $ga
    pad $gb $::lvl_b
    set p_bot [expr {$::p_top - 0.42}]
    lassign [contacts pdc $c0 $p_bot $::p_top] low high
    ucol $c0 0 [expr {$high + 0.08}]
    lassign [contacts pdc $c2 $p_bot $::p_top] low high
    ucol $c2 0 [expr {$high + 0.08}]
    lassign [contacts pdc $c1 $p_bot $::p_top] low high
    ucol $c1 [expr {$low - 0.08}] [expr {$::gap_u + $::h}]
    lassign [contacts ndc $c0 $::n_bot $::n_top] low high
    ucol $c0 [expr {$::gap_u - $::h}] [expr {$high + 0.08}]
    lassign [contacts ndc $c2 $::n_bot $::n_top] low high
    ucol $c2 [expr {$low - 0.08}] $::ptap_u
    urect li [expr {$c0 - $::h}] [expr {$::gap_u - $::h}] [expr {$c1 + $::h}] [expr {$::gap_u + $::h}]
    stub $ga $::lvl_a $in_a
    stub $gb $::lvl_b $in_b
    stub $c1 $::lvl_d $out
}

# address inverter, input at level a and output at level d
proc inverter {row in out} {
    frame $row
    set c1 [expr {$::strip_r - 0.145}]
    set g [expr {$c1 - $::strip_pitch}]
    set c0 [expr {$g - $::strip_pitch}]
    urect pdiff [expr {$c0 - 0.145}] 0.775 [expr {$c1 + 0.145}] $::p_top
    urect ndiff [expr {$c0 - 0.145}] $::n_bot [expr {$c1 + 0.145}] $::n_top
    gate $g [expr {$::pad_u - 0.165}]
    pad $g
    supply $c0 0.775
    output $c1 0.775
    stub $g $::lvl_a $in
    stub $c1 $::lvl_d $out
}

# enable inverter, two fingers joined by a poly bar under the PMOS
proc enable {row in out} {
    frame $row
    set c2 [expr {$::strip_r - 0.145}]
    set g2 [expr {$c2 - $::en_pitch}]
    set c1 [expr {$g2 - $::en_pitch}]
    set g1 [expr {$c1 - $::en_pitch}]
    set c0 [expr {$g1 - $::en_pitch}]
    urect pdiff [expr {$c0 - 0.145}] 0.775 [expr {$c2 + 0.145}] $::p_top
    urect ndiff [expr {$c0 - 0.145}] $::n_bot [expr {$c2 + 0.145}] $::n_top
    foreach x [list $g1 $g2] { gate $x [expr {$::pad_u - 0.165}] }
    urect poly [expr {$g1 - 0.075}] [expr {$::pad_u - 0.165}] [expr {$g2 + 0.075}] [expr {$::pad_u + 0.165}]
    ucut pc $c1 $::pad_u
    urect li [expr {$c1 - $::h}] [expr {$::pad_u - 0.165}] [expr {$c1 + $::h}] [expr {$::pad_u + 0.165}]
    supply $c0 0.775
    output $c1 0.775
    supply $c2 0.775
    stub $c1 $::lvl_a $in
    stub $c1 $::lvl_d $out
}

lassign $tracks t0 t1 t2 t3
enable    0  $t2 $bus(wl_en_b)
inverter  1  $t0 $t1
inverter  2  $t2 $t3
nand      3  $t3 $t1 $bus(low0_b)
nand      4  $t3 $t0 $bus(low1_b)
nand      5  $t2 $t1 $bus(low2_b)
nand      6  $t2 $t0 $bus(low3_b)
inverter  8  $t0 $t1
inverter  9  $t2 $t3
nand      10 $t3 $t1 $bus(high0_b)
nand      11 $t3 $t0 $bus(high1_b)
nand      12 $t2 $t1 $bus(high2_b)
nand      13 $t2 $t0 $bus(high3_b)

# ----------------------------------------------------------------------------
# Met2 lines between their end vias
# ----------------------------------------------------------------------------
# The wl_en track runs from the bottom edge; the low and high groups share
# the address tracks, one above the other.

proc line {x y1 y2} {
    rect m2 [expr {$x - $::m2_w / 2}] [expr {$y1 - 0.16}] [expr {$x + $::m2_w / 2}] [expr {$y2 + 0.16}]
}

foreach name $bus_names {
    set ys [lsort -real $vias([snap $bus($name)])]
    line $bus($name) [lindex $ys 0] [lindex $ys end]
}

set group_top [expr {$margin + 7 * $height}]
foreach x $tracks {
    set ys [lsort -real $vias([snap $x])]
    set low {}
    set high {}
    foreach y $ys {
        if {$y < $group_top} { lappend low $y } else { lappend high $y }
    }
    if {$x == $t2} {
        set en [lindex $low 0]
        set low [lrange $low 1 end]
        line $x 0.16 $en
    }
    line $x [lindex $low 0] [lindex $low end]
    line $x [lindex $high 0] [lindex $high end]
}

# address pins: the input stubs of the four inverters carried to the edge
foreach row {1 2 8 9} track [list $t0 $t2 $t0 $t2] {
    frame $row
    set y [y_of $lvl_a]
    rect m1 -$width [expr {$y - 0.115}] [expr {$track - 0.16}] [expr {$y + 0.115}]
}

# ----------------------------------------------------------------------------
# Labels, check and output
# ----------------------------------------------------------------------------

proc pin {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}

for {set row 0} {$row < $rows} {incr row} {
    frame $row
    pin wl$row m1 -0.1 [y_of $wl_u]
}
foreach name {a0 a1 a2 a3} row {1 2 8 9} {
    frame $row
    pin $name m1 [expr {-$width + 0.1}] [y_of $lvl_a]
}
pin wl_en m2 $t2 0.1

# The supply labels stand half a row off the rail vias, because Magic moves
# a label that lands on a via onto via1, off the metal.
pin vdd m2 [expr {([lindex $vdd_x 0] + [lindex $vdd_x 1]) / 2}] [expr {$top / 2 + 1.62}]
pin vss m2 [expr {([lindex $vss_x 0] + [lindex $vss_x 1]) / 2}] [expr {$top / 2 + 1.62}]

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "row_decoder: $errors Magic DRC errors"
if {$errors != 0} {
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes]"
        foreach b [lrange $boxes 0 2] { puts "    $b" }
    }
    exit 1
}
gds write build/layout/row_decoder.gds
quit -noprompt
