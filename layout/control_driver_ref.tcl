# ============================================================================
# control_driver_ref.tcl    line drivers beside the reference column
# ============================================================================
# Three rows of inverters on the same 0.345 um grid, row frame, rails and
# tracks as the assisted column's line drivers, so that both columns carry
# alike wiring.  One row and one rail for each supply domain: cs on top,
# pc below it, sae at the bottom.  The rows sit where the reference column
# carries cs_b and sae on met1, and pc leaves at the top edge on met2, as
# the assisted column's does.

load control_driver_ref

# ----------------------------------------------------------------------------
# Grid and row frame (um)
# ----------------------------------------------------------------------------

set step    0.345                   ;# contact to gate, both on li
set x0      -6.86                   ;# column 0, strap column 19 at -0.305
set half    0.085

# row bases; row 1 puts track t2 on the cs_b line, row 3 on the sae line
array set base {1 -5.965 2 -10.90 3 -17.705}

set yn      0.62                    ;# NMOS bottom, difftap.3 above the p-tap
set pt      4.07                    ;# PMOS top, W up to 1.3, licon.9 above pad_u
set pad_l   1.905                   ;# NMOS and shared gate contacts
set pad_u   2.445                   ;# PMOS gate contacts, poly.2 above pad_l

# metal 1 tracks (row-local y)
array set track {
    t1 0.68  t2 1.08  t3 1.48  tl 1.905  tu 2.445  t6 2.845  t7 3.245  t8 3.645
}

# column lines of layout/column_ref.tcl: cs -0.76, cs_b -4.885 and
# sae -7.30 - 9.325
set cs_o_y  -0.76
set cs_b_y  -4.885
set sae_y   -16.625
set bottom  $base(3)

proc X {c} { expr {$::x0 + $c * $::step} }
proc Y {row y} { expr {$::base($row) + $y} }
proc T {name} { return $::track($name) }

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f [expr {min($x1, $x2)}]]um [format %.3f [expr {min($y1, $y2)}]]um \
        [format %.3f [expr {max($x1, $x2)}]]um [format %.3f [expr {max($y1, $y2)}]]um
    paint $layer
}

# li stripe on a grid column, row-local y1..y2
proc li {row c y1 y2} {
    set x [X $c]
    rect li [expr {$x - $::half}] [Y $row $y1] [expr {$x + $::half}] [Y $row $y2]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# transistor of gate column c, contacts on c - 1 and c + 1; NMOS sits on
# yn, PMOS hangs from pt
proc mos {row type c l w} {
    set x1 [expr {[X [expr {$c - 1}]] - 0.145}]
    set x2 [expr {[X [expr {$c + 1}]] + 0.145}]
    if {$type eq "n"} {
        rect ndiff $x1 [Y $row $::yn] $x2 [Y $row [expr {$::yn + $w}]]
    } else {
        rect pdiff $x1 [Y $row [expr {$::pt - $w}]] $x2 [Y $row $::pt]
    }
    foreach side [list [expr {$c - 1}] [expr {$c + 1}]] {
        set key $row,$type,$side
        if {![info exists ::width($key)] || $::width($key) < $w} { set ::width($key) $w }
    }
    set ::gates($row,$c,$type) [list $l $w]
}

# diffusion contacts of one column, joined to the rail when rail is set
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

# poly of one gate column with its contact at pad_l (l) or pad_u (u)
proc gate {row c pad} {
    set x [X $c]
    set level [expr {$pad eq "l" ? $::pad_l : $::pad_u}]
    set w 0.135
    foreach type {n p} {
        if {![info exists ::gates($row,$c,$type)]} continue
        lassign $::gates($row,$c,$type) l
        set y1 [expr {$type eq "n" ? $::yn - 0.13 : $::pt + 0.13}]
        rect poly [expr {$x - $l / 2}] [Y $row $y1] [expr {$x + $l / 2}] [Y $row $level]
        set w [expr {max($w, $l / 2)}]
    }
    rect poly [expr {$x - $w}] [Y $row [expr {$level - 0.165}]] [expr {$x + $w}] [Y $row [expr {$level + 0.165}]]
    rect pc [expr {$x - $::half}] [Y $row [expr {$level - $::half}]] [expr {$x + $::half}] [Y $row [expr {$level + $::half}]]
    li $row $c [expr {$level - 0.165}] [expr {$level + 0.165}]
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

# vdd rail of one domain on its n-tap, with the well under both
proc vdd_rail {row c1 c2} {
    set x1 [expr {[X $c1] - 0.215}]
    set x2 [expr {[X $c2] + 0.215}]
    set t $::pt
    rect m1 [expr {[X $c1] - 0.3}] [Y $row [expr {$t + 0.215}]] [expr {[X $c2] + 0.3}] [Y $row [expr {$t + 0.615}]]
    rect nsd $x1 [Y $row [expr {$t + 0.27}]] $x2 [Y $row [expr {$t + 0.56}]]
    rect li $x1 [Y $row [expr {$t + 0.25}]] $x2 [Y $row [expr {$t + 0.58}]]
    rect nwell [expr {$x1 - 0.18}] [Y $row [expr {$t - 1.48}]] [expr {$x2 + 0.18}] [Y $row [expr {$t + 0.74}]]
    for {set c $c1} {$c <= $c2} {incr c 2} {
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

# metal 1 along a track from column c to the right edge
proc m1_out {row y c} {
    set yy [Y $row $y]
    rect m1 [expr {[X $c] - 0.145}] [expr {$yy - 0.115}] 0 [expr {$yy + 0.115}]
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

# li down a gate column from its contact to a track
proc reach {row c from y} {
    li $row $c [expr {min($from, $y) - $::half}] [expr {max($from, $y) + $::half}]
}

# contact li of an NMOS and a PMOS on one column joined through the band
proc join {row c} { li $row $c 0.9 3.8 }

set tl $pad_l
set tu $pad_u

# ============================================================================
# Row 1: cs drivers (vdd_cs)
# ============================================================================

# CS_N and CS_ON, then CS_O and CS_B in two PMOS fingers and one NMOS each
mos 1 n 1 0.15 0.42 ; mos 1 p 1 0.15 0.42
mos 1 n 3 0.15 0.42 ; mos 1 p 3 0.15 0.42
mos 1 n 7 0.15 0.78 ; mos 1 p 7 0.15 0.78
                      mos 1 p 9 0.15 0.78
                      mos 1 p 11 0.15 0.78
mos 1 n 13 0.15 0.78 ; mos 1 p 13 0.15 0.78

foreach {c rail} {0 0 2 1 4 0 6 1 8 0 12 0 14 1} { con 1 n $c $rail }
foreach {c rail} {0 0 2 1 4 0 6 1 8 0 10 1 12 0 14 1} { con 1 p $c $rail }
foreach {c pad} {1 l 3 u 7 u 9 u 11 l 13 l} { gate 1 $c $pad }

vss_rail 1 0 14
vdd_rail 1 0 14

# cs in, up from the bottom edge
pin 1 1 $tl ; via 1 1 $tl
m2 1 $bottom [Y 1 $tl]

# cs_n
join 1 0
foreach c {0 3 7 9} { pin 1 $c $tu }
m1 1 $tu 0 9

# cs_on
join 1 4
foreach c {4 11 13} { pin 1 $c $tl }
m1 1 $tl 4 13

# cs_o up to its line, which crosses to the right edge
join 1 8 ; pin 1 8 [T t7] ; via 1 8 [T t7]
m2 8 [Y 1 [T t7]] $cs_o_y ; via_at [X 8] $cs_o_y
rect m1 [expr {[X 8] - 0.16}] [expr {$cs_o_y - 0.115}] 0 [expr {$cs_o_y + 0.115}]

# cs_b out on its line
join 1 12 ; pin 1 12 [T t2] ; m1_out 1 [T t2] 12

# ============================================================================
# Row 2: precharge drivers (vdd_pc)
# ============================================================================

# PC_ON and PRE, then PC in two PMOS fingers and one NMOS
mos 2 n 1 0.15 0.42 ; mos 2 p 1 0.15 0.42
mos 2 n 3 0.15 0.42 ; mos 2 p 3 0.15 0.84
mos 2 n 9 0.15 1.00 ; mos 2 p 9 0.15 1.00
                      mos 2 p 11 0.15 1.00

foreach {c rail} {0 0 2 1 4 0 8 1 10 0} { con 2 n $c $rail }
foreach {c rail} {0 0 2 1 4 0 8 1 10 0 12 1} { con 2 p $c $rail }
foreach {c pad} {1 l 3 u 9 u 11 u} { gate 2 $c $pad }

vss_rail 2 0 12
vdd_rail 2 0 12

# pre in
pin 2 3 $tu ; via 2 3 $tu
m2 3 $bottom [Y 2 $tu]

# pre_b
join 2 4 ; pin 2 4 $tl ; pin 2 1 $tl ; m1 2 $tl 1 4

# pc_on, on t6 past pre's via
join 2 0 ; pin 2 0 [T t6]
reach 2 9 $tu [T t6] ; pin 2 9 [T t6]
m1 2 [T t6] 0 9
pin 2 11 $tu ; m1 2 $tu 9 11 ; pin 2 9 $tu

# pc up to the top edge
join 2 10 ; pin 2 10 [T t7] ; via 2 10 [T t7]
m2 10 [Y 2 [T t7]] 0

# ============================================================================
# Row 3: sense enable drivers (vdd_sae)
# ============================================================================

# SAE_N, SAE_O in two fingers
mos 3 n 5 0.15 0.42 ; mos 3 p 5 0.15 0.84
mos 3 n 7 0.15 0.65 ; mos 3 p 7 0.15 1.30
mos 3 n 9 0.15 0.65 ; mos 3 p 9 0.15 1.30

foreach {c rail} {4 0 6 1 8 0 10 1} { con 3 n $c $rail }
foreach {c rail} {4 0 6 1 8 0 10 1} { con 3 p $c $rail }
foreach {c pad} {5 l 7 u 9 u} { gate 3 $c $pad }

vss_rail 3 0 10
vdd_rail 3 0 10

# sae in
pin 3 5 $tl ; via 3 5 $tl
m2 5 $bottom [Y 3 $tl]

# sae_n
join 3 4
foreach c {4 7 9} { pin 3 $c $tu }
m1 3 $tu 4 9

# sae_o out on its line
join 3 8 ; pin 3 8 [T t2] ; m1_out 3 [T t2] 8

# ============================================================================
# vss strap
# ============================================================================

foreach {row c} {1 14 2 12 3 10} {
    rect m1 [X $c] [Y $row 0] [expr {[X 19] + 0.16}] [Y $row 0.40]
    via $row 19 0.2
}
m2 19 [Y 3 0.2] [Y 1 0.2]

# ============================================================================
# Ports
# ============================================================================

proc port {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

set left  [expr {[X 0] - 0.2}]
set vdd_y [expr {$pt + 0.415}]
port vss     m1 $left [Y 1 0.2]
port vdd_cs  m1 $left [Y 1 $vdd_y]
port vdd_pc  m1 $left [Y 2 $vdd_y]
port vdd_sae m1 $left [Y 3 $vdd_y]
port cs_o    m1 -0.07 $cs_o_y
port cs_b    m1 -0.07 $cs_b_y
port sae_o   m1 -0.07 $sae_y
port pc      m2 [X 10] -0.07
foreach {name c} {cs 1 pre 3 sae 5} {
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
puts "control_driver_ref: $errors Magic DRC errors"
if {$errors != 0} {
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes]"
        foreach b [lrange $boxes 0 3] { puts "    [lmap v $b {expr {$v / 200.0}}]" }
    }
    exit 1
}
gds write build/layout/control_driver_ref.gds
quit -noprompt
