# ============================================================================
# control_driver.tcl    line drivers beside the column periphery
# ============================================================================
# Five rows of gates below the row decoder, each a vss rail at the bottom,
# NMOS, a band of gate contacts, PMOS and a vdd rail at the top.  Gates and
# contacts alternate on one 0.345 um grid, so that li runs up and down the
# grid columns, metal 1 along fixed tracks and metal 2 between the rows.
# Every supply domain has its own rail and well, and the wells end 1.45 um
# short of the right edge, clear of the column's own wells.  The top row's
# wells run on to the top edge, where the decoder's well begins.

load control_driver

# ----------------------------------------------------------------------------
# Grid and row frame (um)
# ----------------------------------------------------------------------------

set step    0.345                   ;# contact to gate, both on li
set x0      -11.69                  ;# column 0
set ct      0.17                    ;# licon and mcon
set half    0.085

# row bases, top row first; row 4 puts its track t6 on the sae line
array set base {1 -5.745 2 -10.66 3 -15.595 4 -21.12 5 -26.055}

set yn      0.62                    ;# NMOS bottom, difftap.3 above the p-tap
set pt      4.07                    ;# PMOS top, W up to 1.3, licon.9 above pad_u
set pad_l   1.905                   ;# NMOS and shared gate contacts
set pad_u   2.445                   ;# PMOS gate contacts, poly.2 above pad_l

# metal 1 tracks (row-local y)
array set track {
    t1 0.68  t2 1.08  t3 1.48  tl 1.905  tu 2.445  t6 2.845  t7 3.245  t8 3.645
}

proc X {c} { expr {$::x0 + $c * $::step} }
proc Y {row y} { expr {$::base($row) + $y} }

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f [expr {min($x1, $x2)}]]um [format %.3f [expr {min($y1, $y2)}]]um \
        [format %.3f [expr {max($x1, $x2)}]]um [format %.3f [expr {max($y1, $y2)}]]um
    paint $layer
}

# li stripe on a grid column, grown to cover y1..y2 (row-local)
proc li {row c y1 y2} {
    set x [X $c]
    rect li [expr {$x - $::half}] [Y $row $y1] [expr {$x + $::half}] [Y $row $y2]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# a transistor of gate centre c with its contacts span columns either side;
# NMOS sits on yn, PMOS hangs from pt
proc mos {row type c l w {span 1}} {
    set x1 [expr {[X [expr {$c - $span}]] - 0.145}]
    set x2 [expr {[X [expr {$c + $span}]] + 0.145}]
    if {$type eq "n"} {
        rect ndiff $x1 [Y $row $::yn] $x2 [Y $row [expr {$::yn + $w}]]
    } else {
        rect pdiff $x1 [Y $row [expr {$::pt - $w}]] $x2 [Y $row $::pt]
    }
    foreach side [list [expr {$c - $span}] [expr {$c + $span}]] {
        set key $row,$type,$side
        if {![info exists ::width($key)] || $::width($key) < $w} { set ::width($key) $w }
    }
    set ::gates($row,$c,$type) [list $l $w]
}

# diffusion contacts of one column, joined to the rail when net is a rail
proc con {row type c {rail 0}} {
    set h $::width($row,$type,$c)
    set n [expr {max(1, int(($h - 0.12 + 0.17) / 0.34 + 1e-6))}]
    set span [expr {(2 * $n - 1) * 0.17}]
    if {$type eq "n"} {
        set bottom [expr {$::yn + ($h - $span) / 2}]
        set layer ndc
    } else {
        set bottom [expr {$::pt - $h + ($h - $span) / 2}]
        set layer pdc
    }
    set x [X $c]
    for {set i 0} {$i < $n} {incr i} {
        set y [expr {$bottom + $i * 0.34}]
        rect $layer [expr {$x - $::half}] [Y $row $y] [expr {$x + $::half}] [Y $row [expr {$y + 0.17}]]
    }
    set lo [expr {$bottom - 0.08}]
    set hi [expr {$bottom + $span + 0.08}]
    if {$rail} {
        if {$type eq "n"} { set lo 0.035 } else { set hi [expr {$::pt + 0.58}] }
    }
    li $row $c $lo $hi
}

# poly of one gate column: "l" or "u" puts one contact for both devices at
# that level, "split" gives the NMOS its own at pad_l and the PMOS at pad_u
proc gate {row c pad} {
    set x [X $c]
    foreach type {n p} {
        if {![info exists ::gates($row,$c,$type)]} continue
        lassign $::gates($row,$c,$type) l w
        set level [expr {$pad eq "split" ? ($type eq "n" ? $::pad_l : $::pad_u) : ($pad eq "l" ? $::pad_l : $::pad_u)}]
        if {$type eq "n"} {
            set y1 [expr {$::yn - 0.13}]
        } else {
            set y1 [expr {$::pt + 0.13}]
        }
        rect poly [expr {$x - $l / 2}] [Y $row $y1] [expr {$x + $l / 2}] [Y $row $level]
        set levels($level) [expr {max($l, 0.27) / 2}]
    }
    foreach level [array names levels] {
        set w $levels($level)
        rect poly [expr {$x - $w}] [Y $row [expr {$level - 0.165}]] [expr {$x + $w}] [Y $row [expr {$level + 0.165}]]
        rect pc [expr {$x - $::half}] [Y $row [expr {$level - $::half}]] [expr {$x + $::half}] [Y $row [expr {$level + $::half}]]
        li $row $c [expr {$level - 0.165}] [expr {$level + 0.165}]
    }
}

# ----------------------------------------------------------------------------
# Rails, taps and wells
# ----------------------------------------------------------------------------

# vss rail on the p-tap along the row's bottom
proc vss_rail {row c1 c2} {
    set x1 [expr {[X $c1] - 0.215}]
    set x2 [expr {[X $c2] + 0.215}]
    rect m1 [expr {$x1 - 0.1}] [Y $row 0] [expr {$x2 + 0.1}] [Y $row 0.40]
    rect psd $x1 [Y $row 0.055] $x2 [Y $row 0.345]
    rect li $x1 [Y $row 0.035] $x2 [Y $row 0.365]
    for {set c $c1} {$c <= $c2} {incr c 2} {
        set x [X $c]
        rect psc [expr {$x - $::half}] [Y $row 0.115] [expr {$x + $::half}] [Y $row 0.285]
        rect mcon [expr {$x - $::half}] [Y $row 0.115] [expr {$x + $::half}] [Y $row 0.285]
    }
}

# vdd rail of one domain on its n-tap, with the well under both; the metal
# may run on past the well (m1 and m2 columns)
proc vdd_rail {row w1 w2 m1 m2} {
    set x1 [expr {[X $w1] - 0.215}]
    set x2 [expr {[X $w2] + 0.215}]
    set t $::pt
    rect m1 [expr {[X $m1] - 0.3}] [Y $row [expr {$t + 0.215}]] [expr {[X $m2] + 0.3}] [Y $row [expr {$t + 0.615}]]
    rect nsd $x1 [Y $row [expr {$t + 0.27}]] $x2 [Y $row [expr {$t + 0.56}]]
    rect li $x1 [Y $row [expr {$t + 0.25}]] $x2 [Y $row [expr {$t + 0.58}]]
    rect nwell [expr {$x1 - 0.18}] [Y $row [expr {$t - 1.48}]] [expr {$x2 + 0.18}] [Y $row [expr {$t + 0.74}]]
    for {set c $w1} {$c <= $w2} {incr c 2} {
        set x [X $c]
        rect nsc [expr {$x - $::half}] [Y $row [expr {$t + 0.33}]] [expr {$x + $::half}] [Y $row [expr {$t + 0.50}]]
        rect mcon [expr {$x - $::half}] [Y $row [expr {$t + 0.33}]] [expr {$x + $::half}] [Y $row [expr {$t + 0.50}]]
    }
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# mcon and its metal 1 landing on a grid column's li at a row-local y
proc pin {row c y} {
    set x [X $c]
    set yy [Y $row $y]
    li $row $c [expr {$y - $::half}] [expr {$y + $::half}]
    rect mcon [expr {$x - $::half}] [expr {$yy - $::half}] [expr {$x + $::half}] [expr {$yy + $::half}]
    rect m1 [expr {$x - 0.185}] [expr {$yy - 0.115}] [expr {$x + 0.185}] [expr {$yy + 0.115}]
}

# metal 1 along a track from column c1 to c2
proc m1 {row y c1 c2} {
    set yy [Y $row $y]
    rect m1 [expr {[X $c1] - 0.145}] [expr {$yy - 0.115}] [expr {[X $c2] + 0.145}] [expr {$yy + 0.115}]
}

# via1 with its metal 1 and metal 2 pads, at absolute x y
proc via_at {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect v1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc via {row c y} { via_at [X $c] [Y $row $y] }

# metal 2 up a grid column between absolute y1 and y2
proc m2 {c y1 y2} {
    set x [X $c]
    rect m2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2
}

# row-local track names to y
proc T {name} { return $::track($name) }

# li down a gate column from its contact to a track, or a diffusion contact
# grown to one
proc reach {row c from y} {
    li $row $c [expr {min($from, $y) - $::half}] [expr {max($from, $y) + $::half}]
}

# poly from one gate contact to another on the same level, so that the
# nearer one needs no mcon of its own
proc bar {row c1 c2 y} {
    rect poly [expr {[X $c1] - 0.135}] [Y $row [expr {$y - 0.165}]] [expr {[X $c2] + 0.135}] [Y $row [expr {$y + 0.165}]]
}

# contact li of an NMOS and a PMOS on one column joined through the band
proc join {row c} { li $row $c 0.9 3.8 }

set tl $pad_l
set tu $pad_u

# pc, eq_b and pc_b end on via2 landings for the assembly's met3 climb, well
# below the top edge, because the decoder's met2 vdd rail stands over them
# from the top edge up
set pc_land   -0.6
set eq_b_land -1.3
set pc_b_land -2.0

proc landing {c y} {
    set x [X $c]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.225}] [expr {$x + 0.14}] [expr {$y + 0.225}]
}

# ============================================================================
# Row 1: cs drivers (vdd_cs) and eq drivers (vdd_eq)
# ============================================================================

# CS_ON, the cs NAND, CS_O in two PMOS fingers and one NMOS, CS_B
mos 1 n 1 0.15 0.42 ; mos 1 p 1 0.15 0.42
mos 1 n 3 0.15 0.42 ; mos 1 p 3 0.15 0.42
mos 1 n 5 0.15 0.42 ; mos 1 p 5 0.15 0.42
                      mos 1 p 7 0.15 1.05
mos 1 n 9 0.15 1.00 ; mos 1 p 9 0.15 1.05
mos 1 n 11 0.15 0.50 ; mos 1 p 11 0.15 1.00

# EQ_ON, the eq NAND, EQ_B in two PMOS fingers and one NMOS
mos 1 n 19 0.15 0.42 ; mos 1 p 19 0.15 0.42
mos 1 n 21 0.15 0.42 ; mos 1 p 21 0.15 0.42
mos 1 n 23 0.15 0.42 ; mos 1 p 23 0.15 0.42
                       mos 1 p 25 0.15 0.70
mos 1 n 27 0.15 0.70 ; mos 1 p 27 0.15 0.70

foreach {c rail} {0 0 2 1 4 0 6 0 8 0 10 1 12 0 18 0 20 1 22 0 24 0 26 0 28 1} { con 1 n $c $rail }
foreach {c rail} {0 0 2 1 4 0 6 1 8 0 10 1 12 0 18 0 20 1 22 0 24 1 26 0 28 1} { con 1 p $c $rail }
foreach {c pad} {1 u 3 l 5 l 7 u 9 u 11 l 19 l 21 l 23 l 25 u 27 u} { gate 1 $c $pad }

vss_rail 1 0 28
vdd_rail 1 0 12 0 12
vdd_rail 1 18 28 18 28

# The decoder's well starts at the top edge, 0.935 um above these, which is
# under the 1.27 um spacing, so they are carried up to meet it.
foreach {c1 c2} {0 12 18 28} {
    rect nwell [expr {[X $c1] - 0.395}] [Y 1 [expr {$pt + 0.74}]] [expr {[X $c2] + 0.395}] 0
}

# cs_on
join 1 0
pin 1 0 [T t2] ; reach 1 11 $tl [T t2] ; pin 1 11 [T t2] ; m1 1 [T t2] 0 11

# cs_n
pin 1 1 $tu ; reach 1 4 3.8 $tu ; pin 1 4 $tu ; reach 1 6 0.9 $tu ; pin 1 6 $tu
pin 1 9 $tu ; m1 1 $tu 1 9 ; bar 1 7 9 $tu

# cs_o and cs_b up to their lines, which cross to the right edge
join 1 8 ; pin 1 8 [T t7] ; via 1 8 [T t7]
join 1 12 ; pin 1 12 [T t7] ; m1 1 [T t7] 12 14 ; via 1 14 [T t7]
set cs_o_y -0.785
set cs_b_y -0.265
m2 8 [Y 1 [T t7]] $cs_o_y ; via_at [X 8] $cs_o_y
m2 14 [Y 1 [T t7]] $cs_b_y ; via_at [X 14] $cs_b_y
rect m1 [expr {[X 8] - 0.16}] [expr {$cs_o_y - 0.115}] 0 [expr {$cs_o_y + 0.115}]
rect m1 [expr {[X 14] - 0.16}] [expr {$cs_b_y - 0.115}] 0 [expr {$cs_b_y + 0.115}]

# eq_b, to the cs NAND, up to its landing and down to the wl NAND
reach 1 3 $tl [T t8] ; pin 1 3 [T t8]
join 1 26 ; pin 1 26 [T t8] ; via 1 26 [T t8]
m1 1 [T t8] 1 26 ; via 1 1 [T t8]
m2 26 [Y 1 [T t8]] [expr {$eq_b_land + 0.225}]
m2 1 [Y 2 [T t7]] [Y 1 [T t8]]

# cs and eq inputs, up from the bottom edge
pin 1 5 $tl ; via 1 5 $tl
pin 1 23 $tl ; via 1 23 $tl
set bottom -27.02
m2 5 $bottom [Y 1 $tl]
m2 23 $bottom [Y 1 $tl]

# eq_on
join 1 18
pin 1 18 $tu ; pin 1 25 $tu ; pin 1 27 $tu ; m1 1 $tu 18 27

# eq_n
reach 1 19 $tl [T t3] ; pin 1 19 [T t3]
reach 1 22 3.8 [T t3] ; pin 1 22 [T t3]
reach 1 24 0.9 [T t3] ; pin 1 24 [T t3]
m1 1 [T t3] 19 24

# pc, from row 2 to the eq NAND and on to its landing
reach 1 21 $tl [T t2] ; pin 1 21 [T t2] ; m1 1 [T t2] 21 24 ; via 1 24 [T t2]
m2 24 [Y 2 [T t7]] [expr {$pc_land + 0.225}]

# ============================================================================
# Row 2: wl_en drivers (vdd_wl) and the precharge drivers
# ============================================================================

# the wl NAND, WL_EN_O in two PMOS fingers and one NMOS
mos 2 n 1 0.15 0.42 ; mos 2 p 1 0.15 0.42
mos 2 n 3 0.15 0.42 ; mos 2 p 3 0.15 0.42
                      mos 2 p 5 0.15 0.70
mos 2 n 7 0.15 0.42 ; mos 2 p 7 0.15 0.70

# PC_ON, FIRE, PC and PC_B
mos 2 n 15 0.15 0.42 ; mos 2 p 15 0.15 0.42
mos 2 n 17 0.15 0.42 ; mos 2 p 17 0.15 0.84
mos 2 n 19 0.15 1.00 ; mos 2 p 19 0.15 0.42
mos 2 n 21 0.15 1.00 ; mos 2 p 21 0.15 0.42
mos 2 n 25 0.15 0.50 ; mos 2 p 25 0.15 1.00
mos 2 n 27 0.15 0.84 ; mos 2 p 27 0.15 1.15

foreach {c rail} {0 1 2 0 4 0 6 0 8 1 14 0 16 0 18 1 20 0 22 0 24 0 26 1 28 0} { con 2 n $c $rail }
foreach {c rail} {0 1 2 0 4 1 6 0 8 1 14 1 16 0 18 1 20 0 22 1 24 0 26 1 28 0} { con 2 p $c $rail }
foreach {c pad} {1 l 3 l 5 u 7 u 15 u 17 u 19 u 21 u 25 l 27 u} { gate 2 $c $pad }

vss_rail 2 0 28
vdd_rail 2 0 8 0 8
vdd_rail 2 14 28 14 28

# eq_b and wl_en in
reach 2 1 $tl [T t7] ; pin 2 1 [T t7] ; via 2 1 [T t7]
pin 2 3 $tl ; via 2 3 $tl
m2 3 $bottom [Y 2 $tl]

# wl_en_n
reach 2 2 3.8 $tu ; pin 2 2 $tu ; reach 2 4 0.9 $tu ; pin 2 4 $tu
pin 2 7 $tu ; m1 2 $tu 2 7 ; bar 2 5 7 $tu

# wl_en_o, up to the top edge, where it steps right under the decoder's wl_en
set wl_en_x -7.52
set wl_en_y -0.35
join 2 6 ; pin 2 6 [T t8] ; via 2 6 [T t8]
m2 6 [Y 4 [T t7]] [expr {$wl_en_y + 0.07}]
rect m2 [expr {[X 6] - 0.07}] [expr {$wl_en_y - 0.07}] [expr {$wl_en_x + 0.07}] [expr {$wl_en_y + 0.07}]
rect m2 [expr {$wl_en_x - 0.07}] [expr {$wl_en_y - 0.07}] [expr {$wl_en_x + 0.07}] 0

# pre_b in from row 5
via 2 0 [T t1] ; m1 2 [T t1] 0 15 ; reach 2 15 $tu [T t1] ; pin 2 15 [T t1]

# pc_on
reach 2 14 0.9 $tl ; pin 2 14 $tl ; reach 2 16 3.8 $tl ; pin 2 16 $tl
pin 2 25 $tl ; m1 2 $tl 14 25

# fire_b
reach 2 20 3.8 [T t6] ; pin 2 20 [T t6] ; reach 2 22 0.9 [T t6] ; pin 2 22 [T t6]
reach 2 17 $tu [T t6] ; pin 2 17 [T t6] ; m1 2 [T t6] 17 22

# pc and pc_b
join 2 24 ; pin 2 24 $tu ; pin 2 27 $tu ; m1 2 $tu 24 27
pin 2 24 [T t7] ; via 2 24 [T t7]
join 2 28 ; pin 2 28 [T t7] ; via 2 28 [T t7]
m2 28 [Y 2 [T t7]] [expr {$pc_b_land + 0.225}]
foreach {c y} [list 24 $pc_land 26 $eq_b_land 28 $pc_b_land] { landing $c $y }

# ready and dummy_off from row 3
reach 2 19 $tu [T t7] ; pin 2 19 [T t7] ; via 2 19 [T t7]
via 2 8 [T t8] ; m1 2 [T t8] 8 21 ; reach 2 21 $tu [T t8] ; pin 2 21 [T t8]

# ============================================================================
# Row 3: dummy row drivers, armed latch and ready gate
# ============================================================================

mos 3 n 1 0.15 0.42 ; mos 3 p 1 0.15 1.26
mos 3 n 3 0.30 0.84 ; mos 3 p 3 0.15 1.26
mos 3 n 7 0.15 0.63 ; mos 3 p 7 0.15 1.26
mos 3 n 9 0.15 0.63
mos 3 n 11 0.15 0.42 ; mos 3 p 11 0.15 0.42
mos 3 n 13 0.15 0.42 ; mos 3 p 13 0.15 0.42
mos 3 n 15 0.15 0.42 ; mos 3 p 15 0.15 0.42
mos 3 n 17 0.15 0.42 ; mos 3 p 17 0.15 0.42
mos 3 n 21 0.15 0.42 ; mos 3 p 21 0.15 0.42
mos 3 n 23 0.15 0.42 ; mos 3 p 23 0.15 0.42
mos 3 n 25 0.15 0.42 ; mos 3 p 25 0.15 0.42
mos 3 n 29 0.15 0.42
mos 3 n 31 0.15 0.42

foreach {c rail} {0 0 2 1 4 0 6 1 8 0 10 1 12 0 14 1 16 0 18 1 20 0 22 0 24 1 26 0 28 1 30 1 32 1} { con 3 n $c $rail }
foreach {c rail} {0 0 2 1 4 0 6 1 8 0 10 0 12 0 14 1 16 0 18 0 20 1 22 0 24 1 26 0} { con 3 p $c $rail }
foreach {c pad} {1 u 3 l 7 l 9 l 11 u 13 l 15 u 17 u 21 u 23 u 25 u 29 l 31 l} { gate 3 $c $pad }

vss_rail 3 0 32
vdd_rail 3 0 26 0 26

# dummy_row_b
join 3 0 ; pin 3 0 [T t3] ; reach 3 3 $tl [T t3] ; pin 3 3 [T t3] ; m1 3 [T t3] 0 3

# dummy_wl, on to row 4's wire load and row 5's pass gates
join 3 4
foreach c {4 7 9 13 29 31} { pin 3 $c $tl }
m1 3 $tl 4 31 ; via 3 7 $tl
m2 7 [Y 5 [T t7]] [Y 3 $tl]

# dummy_off up to FIRE
join 3 8 ; pin 3 8 [T t7] ; via 3 8 [T t7]
m2 8 [Y 3 [T t7]] [Y 2 [T t8]]

# armed_b
reach 3 10 3.8 [T t6] ; pin 3 10 [T t6] ; reach 3 12 0.9 [T t6] ; pin 3 12 [T t6]
reach 3 15 $tu [T t6] ; pin 3 15 [T t6] ; m1 3 [T t6] 10 15

# armed
reach 3 11 $tu [T t3] ; pin 3 11 [T t3] ; reach 3 16 0.9 [T t3] ; pin 3 16 [T t3]
reach 3 18 3.8 [T t3] ; pin 3 18 [T t3] ; reach 3 23 $tu [T t3] ; pin 3 23 [T t3]
m1 3 [T t3] 11 23

# ready_b
reach 3 20 0.9 [T t6] ; pin 3 20 [T t6] ; reach 3 22 3.8 [T t6] ; pin 3 22 [T t6]
reach 3 25 $tu [T t6] ; pin 3 25 [T t6] ; m1 3 [T t6] 20 25

# ready up to FIRE
join 3 26 ; pin 3 26 [T t7] ; m1 3 [T t7] 19 26 ; via 3 19 [T t7]
m2 19 [Y 3 [T t7]] [Y 2 [T t7]]

# dummy_sel from row 4
reach 3 1 $tu [T t8] ; pin 3 1 [T t8] ; m1 3 [T t8] 1 14 ; via 3 14 [T t8]

# pre and sae inputs
pin 3 17 $tu ; via 3 17 $tu ; m2 17 $bottom [Y 3 $tu]
pin 3 21 $tu ; via 3 21 $tu ; m2 21 $bottom [Y 3 $tu]

# ============================================================================
# Row 4: read flag, dummy row enable and select, sense enable (vdd_sae)
# ============================================================================

# READ_CLEAR under READ_SET, DUMMY_EN_NB under the wire load, DUMMY_EN
mos 4 n 1 0.15 0.42 ; mos 4 p 1 0.15 0.42
mos 4 n 3 0.15 0.42 ; mos 4 p 3 0.30 1.00
mos 4 n 5 0.15 0.42 ; mos 4 p 5 0.15 0.84

# dummy select: NL and NH under PH and PL, two load fingers, one under PE
mos 4 n 9 0.15 0.42 ; mos 4 p 9 0.15 0.84
mos 4 n 11 0.15 0.42 ; mos 4 p 11 0.15 0.84
mos 4 n 13 0.15 1.00 ; mos 4 p 13 0.15 0.84
mos 4 n 15 0.15 1.00

# SAE_N, SAE_O in two fingers
mos 4 n 23 0.15 0.42 ; mos 4 p 23 0.15 0.84
mos 4 n 25 0.15 0.65 ; mos 4 p 25 0.15 1.30
mos 4 n 27 0.15 0.65 ; mos 4 p 27 0.15 1.30

foreach {c rail} {0 0 2 1 4 0 6 0 8 1 10 0 12 1 14 1 16 1 22 0 24 1 26 0 28 1} { con 4 n $c $rail }
foreach {c rail} {0 0 2 1 4 1 6 0 8 1 10 0 12 0 14 0 22 0 24 1 26 0 28 1} { con 4 p $c $rail }
foreach {c pad} {1 split 3 split 5 l 9 l 11 l 13 l 15 l 23 l 25 u 27 u} { gate 4 $c $pad }

vss_rail 4 0 28
vdd_rail 4 0 14 0 16
vdd_rail 4 22 28 22 28

# gates held at vss
reach 4 9 $tl 0.2
reach 4 11 $tl 0.2

# read
join 4 0 ; pin 4 0 [T t2] ; reach 4 3 $tl [T t2] ; pin 4 3 [T t2] ; m1 4 [T t2] 0 3

# cs and pre_b to the read flag
via 4 5 [T t1] ; m1 4 [T t1] 1 5 ; reach 4 1 $tl [T t1] ; pin 4 1 [T t1]
via 4 0 $tu ; m1 4 $tu 0 1 ; pin 4 1 $tu

# dummy_wl to the wire load
pin 4 3 $tu ; m1 4 $tu 3 7 ; via 4 7 $tu

# wl_en_o from row 2
reach 4 5 $tl [T t7] ; pin 4 5 [T t7] ; m1 4 [T t7] 5 6 ; via 4 6 [T t7]

# dummy_en_b, on to row 5's load and NE
join 4 6
foreach c {6 13 15} { pin 4 $c $tl }
m1 4 $tl 6 16 ; via 4 16 $tl
m2 16 [Y 5 $tl] [Y 4 $tl]

# dummy_sel, up to row 3 and down to NE's drain in row 5
reach 4 10 0.9 [T t6] ; pin 4 10 [T t6] ; reach 4 14 3.8 [T t6] ; pin 4 14 [T t6]
m1 4 [T t6] 10 14 ; via 4 10 [T t6] ; via 4 14 [T t6]
m2 14 [Y 4 [T t6]] [Y 3 [T t8]]
m2 10 [Y 5 [T t1]] [Y 4 [T t6]]

# sae in, sae_n, and sae_o out on the column's sae line
via 4 21 $tl ; m1 4 $tl 21 23 ; pin 4 23 $tl
join 4 22 ; pin 4 22 $tu ; pin 4 25 $tu ; pin 4 27 $tu ; m1 4 $tu 22 27
join 4 26 ; pin 4 26 [T t6]
set sae_y [Y 4 [T t6]]
rect m1 [expr {[X 26] - 0.145}] [expr {$sae_y - 0.115}] 0 [expr {$sae_y + 0.115}]

# ============================================================================
# Row 5: PRE, the rest of the dummy enable load, NE and four pass gates
# ============================================================================

mos 5 n 1 0.15 0.42 ; mos 5 p 1 0.15 0.84
mos 5 n 3 0.15 1.00
mos 5 n 5 0.15 1.00
mos 5 n 7 0.15 1.00
mos 5 n 10 0.80 0.42 2
mos 5 n 15 0.15 0.42
mos 5 n 17 0.15 0.42
mos 5 n 19 0.15 0.42
mos 5 n 21 0.15 0.42

foreach {c rail} {0 0 2 1 4 1 6 1 8 1 12 0 14 1 16 1 18 1 20 1 22 1} { con 5 n $c $rail }
foreach {c rail} {0 0 2 1} { con 5 p $c $rail }
foreach {c pad} {1 l 3 l 5 l 7 l 10 l 15 l 17 l 19 l 21 l} { gate 5 $c $pad }

vss_rail 5 0 22
vdd_rail 5 0 2 0 16

# pre_b up to rows 4 and 2
join 5 0 ; pin 5 0 [T t7] ; via 5 0 [T t7]
m2 0 [Y 5 [T t7]] [Y 2 [T t1]]

# pre
via 5 17 [T t8] ; m1 5 [T t8] 1 17 ; reach 5 1 $tl [T t8] ; pin 5 1 [T t8]

# dummy_wl to the pass gates
via 5 7 [T t7] ; m1 5 [T t7] 7 21
foreach c {15 17 19 21} { reach 5 $c $tl [T t7] ; pin 5 $c [T t7] }

# dummy_en_b to the load and NE
via 5 16 $tl ; m1 5 $tl 3 16
foreach c {3 5 7 10} { pin 5 $c $tl }

# dummy_sel to NE's drain
via 5 10 [T t1] ; m1 5 [T t1] 10 12 ; pin 5 12 [T t1]

# ============================================================================
# Supply straps
# ============================================================================

foreach row {1 2 3 4 5} {
    rect m1 [X 20] [Y $row 0] [expr {[X 33] + 0.16}] [Y $row 0.40]
    via $row 33 0.2
}
m2 33 [Y 5 0.2] [Y 1 0.2]

set vdd_y [expr {$pt + 0.415}]
foreach row {2 3 4 5} { via $row 15 $vdd_y }
m2 15 [Y 5 $vdd_y] [Y 2 $vdd_y]

# ============================================================================
# Ports
# ============================================================================

proc port {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

set left [expr {[X 0] - 0.2}]
port vss     m1 $left [Y 1 0.2]
port vdd_cs  m1 $left [Y 1 $vdd_y]
port vdd_eq  m1 [X 20] [Y 1 $vdd_y]
port vdd_wl  m1 $left [Y 2 $vdd_y]
port vdd_pc  m1 $left [Y 3 $vdd_y]
port vdd_sae m1 [X 24] [Y 4 $vdd_y]
port cs_b    m1 -0.07 $cs_b_y
port cs_o    m1 -0.07 $cs_o_y
port sae_o   m1 -0.07 $sae_y
port pc      m2 [X 24] $pc_land
port eq_b    m2 [X 26] $eq_b_land
port pc_b    m2 [X 28] $pc_b_land
port wl_en_o m2 $wl_en_x -0.07
foreach {name c} {cs 5 eq 23 wl_en 3 pre 17 sae 21} {
    port $name m2 [X $c] [expr {$bottom + 0.07}]
}

# ----------------------------------------------------------------------------
# Check and output
# ----------------------------------------------------------------------------

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "control_driver: $errors Magic DRC errors"
if {$errors != 0} {
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes]"
        foreach b [lrange $boxes 0 3] { puts "    [lmap v $b {expr {$v / 200.0}}]" }
    }
    exit 1
}
gds write build/layout/control_driver.gds
quit -noprompt
