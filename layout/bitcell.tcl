# ============================================================================
# bitcell.tcl    6T cell of the array under logic rules
# ============================================================================
# The cell spans x 0 to 1.84 and y 0 to 3.24.  Rows mirror about y 0, where
# they share the bitline contacts, and about y 3.24, where they share the
# n-tap row.  Columns abut at x 0 and 1.84 and share the vss contact, the
# ptap and the wordline contact there.  Each cell draws those shapes whole,
# so neighbours overlap them exactly and the cell also checks on its own.

load bitcell

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

set pitch       1.84    ;# 2 x (0.14 + 0.15 + 0.075 + 0.42) + 0.27 (difftap.3)
set height      3.24
set ct          0.17    ;# licon and mcon
set via         0.26    ;# via1 as Magic draws it, enclosures included
set li_over     0.08    ;# li.5
set m1_end      0.145   ;# met1 past an edge mcon (0.085 + 0.06)
set well_over   0.18    ;# difftap.8 and difftap.10

# x, left half (the right half mirrors it)
set pd_x1       0.14    ;# licon.11 from the edge contact
set pd_x2       0.29    ;# pull-down L 0.15
set node_x1     0.345   ;# licon.11 from the pull-down
set pg_x1       0.365   ;# poly.4 from the pull-down end cap
set pg_x2       0.785   ;# pass gate W 0.42
set pu_x0       0.135   ;# pull-up strip, half of difftap.3 from the next column
set pu_x1       0.40    ;# licon.11 from the pull-up contact
set pu_x2       0.70    ;# pull-up L 0.30
set trunk_x1    0.255   ;# li.3 from the edge li
set gate_x1     0.675   ;# li.3 from the trunk, plus li.5
set wlpad_x     0.165   ;# wordline pad half width, licon.8a
set tap_x       0.21    ;# ptap half width, psd.10b area

# y, from the bitline contact row
set diff_y0    -0.145   ;# licon.5c past the bitline contact
set wl_y1       0.14    ;# licon.11 from the bitline contact
set wl_y2       0.29    ;# pass gate L 0.15
set wlct_y1     0.19
set wlpad_y2    0.41
set wlcon_y1    0.30    ;# mcon above the bitline via pad (met1.2)
set pd_y1       0.75    ;# end cap 0.13 plus poly.2 above the wordline pad
set pd_y2       1.39    ;# pull-down W 0.64
set node_y1     0.985
set jog_y1      1.465   ;# poly.4 below the pull-down strip
set jog_y2      1.615
set gatea_y1    1.58    ;# licon.14 below the pull-down strip
set tap_y1      1.67    ;# 0.055 below the jog (psd to poly)
set gateb_y1    2.06    ;# poly.2 between the two gate pads
set nwell_y1    2.285   ;# difftap.8 above the pull-up strip
set pu_y1       2.465   ;# 0.235 from the upper gate contact (licon.9, psdm.5a)
set pu_y2       2.885   ;# pull-up W 0.42
set puct_y1     2.59
set ntap_y1     3.155   ;# difftap.3 from the pull-up strip
set nwell_y2    3.505   ;# difftap.10 past the n-tap row

# metal 2 tracks (vss bl cvdd blb vdd), about a fifth of the pitch apart
set track       {0.185 0.55 0.92 1.29 1.655}
lassign $track vss_x bl_x cvdd_x blb_x vdd_x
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

# a rectangle about x 0, repeated about x pitch
proc edges {layer half y1 y2} {
    rect $layer -$half $y1 $half $y2
    rect $layer [expr {$::pitch - $half}] $y1 [expr {$::pitch + $half}] $y2
}

proc square {layer x y size} {
    set h [expr {$size / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

set h         [expr {$ct / 2}]
set vh        [expr {$via / 2}]
set centre    [expr {$pitch / 2}]
set node_y2   [expr {$node_y1 + $ct}]
set node_y    [expr {$node_y1 + $h}]
set puct_y2   [expr {$puct_y1 + $ct}]
set puct_y    [expr {$puct_y1 + $h}]
set ntap_y2   [expr {$ntap_y1 + $ct}]
set tap_y2    [expr {$tap_y1 + $ct}]
set gatea_y2  [expr {$gatea_y1 + $ct}]
set gateb_y2  [expr {$gateb_y1 + $ct}]
set gate_x2   [expr {$gate_x1 + $ct}]
set trunk_x2  [expr {$trunk_x1 + $ct}]
set puct_x1   [expr {$pu_x0 + 0.04}]
set ntaps     [list $trunk_x1 [expr {$centre - $h}] [expr {$pitch - $trunk_x2}]]

# ----------------------------------------------------------------------------
# Diffusion and wells
# ----------------------------------------------------------------------------

pair  ndiff -$pd_x1 $pd_y1 $pg_x2 $pd_y2
pair  ndiff $pg_x1 $diff_y0 $pg_x2 $pd_y1
rect  pdiff $pu_x0 $pu_y1 [expr {$pitch - $pu_x0}] $pu_y2
edges psd   $tap_x $tap_y1 $tap_y2
rect  nsd   0 $ntap_y1 $pitch $ntap_y2
rect  nwell -$well_over $nwell_y1 [expr {$pitch + $well_over}] $nwell_y2

# ----------------------------------------------------------------------------
# Poly
# ----------------------------------------------------------------------------

rect  poly -$wlpad_x $wl_y1 [expr {$pitch + $wlpad_x}] $wl_y2
edges poly $wlpad_x $wl_y1 $wlpad_y2

# inverter gates run from pull-down to pull-up through a jog
pair poly $pd_x1 [expr {$pd_y1 - 0.13}] $pd_x2 $jog_y2
pair poly $pd_x1 $jog_y1 $pu_x2 $jog_y2
pair poly $pu_x1 $jog_y1 $pu_x2 [expr {$pu_y2 + 0.13}]

# gate pads, the left gate (qb) in the upper row and the right (q) in the lower
rect poly [expr {$gate_x1 - 0.08}] [expr {$gateb_y1 - 0.05}] \
          [expr {$gate_x2 + 0.08}] [expr {$gateb_y2 + 0.05}]
rect poly [expr {$pitch - $gate_x2 - 0.08}] [expr {$gatea_y1 - 0.05}] \
          [expr {$pitch - $gate_x1 + 0.08}] [expr {$gatea_y2 + 0.05}]

# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

edges pc  $h $wlct_y1 [expr {$wlct_y1 + $ct}]
rect  pc  $gate_x1 $gateb_y1 $gate_x2 $gateb_y2
rect  pc  [expr {$pitch - $gate_x2}] $gatea_y1 [expr {$pitch - $gate_x1}] $gatea_y2

edges ndc $h $node_y1 $node_y2
pair  ndc $node_x1 $node_y1 [expr {$node_x1 + $ct}] $node_y2
square ndc $bl_x 0 $ct
square ndc $blb_x 0 $ct

pair  pdc $puct_x1 $puct_y1 [expr {$puct_x1 + $ct}] $puct_y2
square pdc $centre $puct_y $ct

edges psc $h $tap_y1 $tap_y2
foreach x $ntaps { rect nsc $x $ntap_y1 [expr {$x + $ct}] $ntap_y2 }

# ----------------------------------------------------------------------------
# Local interconnect
# ----------------------------------------------------------------------------

edges li $h [expr {$wlct_y1 - $li_over}] [expr {$wlcon_y1 + $ct}]
edges li $h [expr {$node_y1 - $li_over}] [expr {$tap_y2 + $li_over}]
foreach x [list $bl_x $blb_x] {
    rect li [expr {$x - $h}] [expr {-$h - $li_over}] [expr {$x + $h}] [expr {$h + $li_over}]
}

# storage nodes, from pull-down contact to pull-up contact
pair li $node_x1 [expr {$node_y1 - $li_over}] [expr {$node_x1 + $ct}] [expr {$node_y2 + $li_over}]
pair li $trunk_x1 [expr {$node_y1 - $li_over}] $trunk_x2 [expr {$puct_y2 + $li_over}]
pair li $puct_x1 [expr {$puct_y1 - $li_over}] $trunk_x2 [expr {$puct_y2 + $li_over}]

# q to the right gate, qb to the left gate
rect li $trunk_x1 $gatea_y1 [expr {$pitch - $gate_x1 + $li_over}] $gatea_y2
rect li [expr {$gate_x1 - $li_over}] $gateb_y1 [expr {$pitch - $trunk_x1}] $gateb_y2

rect li [expr {$centre - $h}] [expr {$puct_y1 - $li_over}] [expr {$centre + $h}] [expr {$puct_y2 + $li_over}]
rect li 0 $ntap_y1 $pitch $ntap_y2

# ----------------------------------------------------------------------------
# Metal 1 rows and via pads
# ----------------------------------------------------------------------------

edges mcon $h $wlcon_y1 [expr {$wlcon_y1 + $ct}]
edges mcon $h $node_y1 $node_y2
square mcon $bl_x 0 $ct
square mcon $blb_x 0 $ct
square mcon $centre $puct_y $ct
foreach x $ntaps { rect mcon $x $ntap_y1 [expr {$x + $ct}] $ntap_y2 }

rect m1 -$m1_end [expr {$wlcon_y1 - 0.03}] [expr {$pitch + $m1_end}] [expr {$wlcon_y1 + $ct + 0.03}]
rect m1 -$m1_end [expr {$node_y - $vh}] [expr {$pitch + $m1_end}] [expr {$node_y + $vh}]
rect m1 0 [expr {$height - $vh}] $pitch [expr {$height + $vh}]
foreach {x y} [list $bl_x 0 $blb_x 0 $centre $puct_y] {
    rect m1 [expr {$x - $vh - 0.03}] [expr {$y - $vh}] [expr {$x + $vh + 0.03}] [expr {$y + $vh}]
}

# ----------------------------------------------------------------------------
# Via 1 and metal 2
# ----------------------------------------------------------------------------

foreach {x y} [list $bl_x 0 $blb_x 0 $vss_x $node_y $cvdd_x $puct_y $vdd_x $height] {
    square v1 $x $y $via
    rect m2 [expr {$x - $vh}] [expr {$y - $vh - 0.03}] [expr {$x + $vh}] [expr {$y + $vh + 0.03}]
}
foreach x $track {
    rect m2 [expr {$x - $m2_w / 2}] 0 [expr {$x + $m2_w / 2}] $height
}

# ----------------------------------------------------------------------------
# Labels, check and output
# ----------------------------------------------------------------------------

foreach name {vss bl cvdd blb vdd} x $track {
    box ${x}um [expr {$height / 2}]um ${x}um [expr {$height / 2}]um
    label $name c m2
}
box ${centre}um [expr {$wlcon_y1 + $h}]um ${centre}um [expr {$wlcon_y1 + $h}]um
label wl c m1

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "bitcell: $errors Magic DRC errors"
if {$errors != 0} { exit 1 }
gds write build/layout/bitcell.gds
quit -noprompt
