# ============================================================================
# cell_array.tcl    sixteen bitcells of one column
# ============================================================================
# Row 0 sits at the bottom.  Even rows are flipped, so rows 2k and 2k+1 share
# their bitline contacts and rows 2k+1 and 2k+2 their n-tap row.  Both ends of
# the column are n-tap rows.

set pitch   1.84
set height  3.24
set margin  0.265      ;# n-well past the n-tap row centre at either end
set rows    16
set wl_y    0.385      ;# wordline centre in the cell
set wl_half 0.115      ;# half the wordline's met1 width
set wl_end  0.145      ;# wordline met1 past each column edge
set tracks  {vss 0.185 bl 0.55 cvdd 0.92 blb 1.29 vdd 1.655}  ;# bitcell's met2

# ----------------------------------------------------------------------------
# Bitcell
# ----------------------------------------------------------------------------
# Its labels are erased, because sixteen copies of "wl" would give sixteen
# nets one name in the flattened extraction.

gds read build/layout/bitcell.gds
load bitcell
select top cell
erase labels

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

load cell_array
box 0 0 0 0
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2 == 0} {
        set y [expr {$margin + ($row + 1) * $height}]
        getcell bitcell v child 0 0 parent 0 ${y}um
        set wl [expr {$y - $wl_y}]
    } else {
        set y [expr {$margin + $row * $height}]
        getcell bitcell child 0 0 parent 0 ${y}um
        set wl [expr {$y + $wl_y}]
    }
    foreach x [list 0 $pitch] {
        box [expr {$x - $wl_end}]um [expr {$wl - $wl_half}]um [expr {$x + $wl_end}]um [expr {$wl + $wl_half}]um
        paint m1
        label wl$row c m1
    }
}

# ----------------------------------------------------------------------------
# Metal 2 tracks to both ends, labelled at the bottom
# ----------------------------------------------------------------------------

set top [expr {$margin + $rows * $height}]
foreach {name x} $tracks {
    foreach {y1 y2} [list 0 $margin $top [expr {$top + $margin}]] {
        box [expr {$x - 0.07}]um ${y1}um [expr {$x + 0.07}]um ${y2}um
        paint m2
    }
    box ${x}um 0.1um ${x}um 0.1um
    label $name c m2
}

# ----------------------------------------------------------------------------
# Check and output
# ----------------------------------------------------------------------------

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "cell_array: $errors Magic DRC errors"
if {$errors != 0} { exit 1 }
gds write build/layout/cell_array.gds
quit -noprompt
