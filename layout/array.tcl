drc off
snap internal

# SIZES
set rows 16
set columns 16
set replica_on 2        ;# replica rows on RWL; LVS fails unless scripts/generate/gen_array.tcl agrees

set W 6.44              ;# cell width
set H 1.7               ;# cell height
set XC [expr {$W / 2}]
set T 1.2               ;# strap row height
set HG 6.6              ;# generator row height
set strap_after {-1 7 15}

# PAINT

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc cut {layer x y} {
    rect $layer $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# A shape and its mirror image about the middle of the cell
proc twin {layer x0 y0 x1 y1} {
    global W
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$W - $x1}] $y0 [expr {$W - $x0}] $y1
}

proc twincut {layer x y} {
    twin $layer $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Vertical metal 2 lines of a column: VSS on both edges, BL, VDDA, BLB
proc column_lines {y0 y1} {
    global W XC
    twin m2 -0.14 $y0 0.14 $y1
    twin m2 1.57 $y0 1.85 $y1
    rect m2 [expr {$XC - 0.14}] $y0 [expr {$XC + 0.14}] $y1
}

# BITCELL
# The halves are mirror images except for the cross-couple: Q crosses to the
# right gate on local interconnect and QB to the left gate on metal 1.
# VSS and VDDA contacts lie on the bottom edge and the bitline contacts on the
# top edge, each shared with the mirrored row beside it.

load bitcell
twin ndiff 0.24 -0.125 1.92 0.14
twin nmoslvt 0.24 0.14 1.92 0.29                ;# PD, W 1.68
twin ndiff 0.24 0.29 1.92 0.54
twin ndiff 1.5 0.54 1.92 1.2
twin nmoslvt 1.5 1.2 1.92 1.35                  ;# PG, W 0.42
twin ndiff 1.5 1.35 1.92 [expr {$H + 0.125}]
twin pdiff 2.55 -0.125 2.97 0.14
twin pmoslvt 2.55 0.14 2.97 0.74                ;# PU, L 0.6
twin pdiff 2.55 0.74 2.97 1.005
rect nwell 2.37 0 [expr {$W - 2.37}] $H

twin poly 0.11 0.14 0.24 0.29
twin poly 1.92 0.14 2.06 0.29
twin poly 2.06 0.14 2.55 0.74
twin poly 2.97 0.14 3.1 0.74
twin poly 1.04 1.2 1.5 1.35
twin poly 1.04 1.14 1.37 1.41
twin poly 1.92 1.2 2.05 1.35

foreach x {0.36 0.76 1.16 1.56} {twincut ndc $x -0.085}
twincut ndc 1.625 0.795
twincut ndc 1.625 [expr {$H - 0.085}]
twincut pdc 2.675 -0.085
twincut pdc 2.675 0.795
twincut pc 2.14 0.3
twincut pc 1.12 1.19

twin li -0.085 -0.085 1.81 0.085
rect li 2.595 -0.085 [expr {$W - 2.595}] 0.085
twin li 1.625 [expr {$H - 0.17}] 1.795 [expr {$H + 0.17}]
twin li 1.12 1.1 1.29 1.45
twin li 2.14 0.22 2.31 0.55
rect li 1.545 0.795 [expr {$XC + 0.085}] 0.965
rect li [expr {$XC - 0.085}] 0.3 [expr {$XC + 0.085}] 0.965
rect li [expr {$XC - 0.085}] 0.3 [expr {$W - 2.14}] 0.47
rect li [expr {$W - 2.925}] 0.795 [expr {$W - 1.545}] 0.965

twincut mcon -0.085 -0.085
cut mcon [expr {$XC - 0.085}] -0.085
twincut mcon 1.625 [expr {$H - 0.085}]
twincut mcon 1.12 1.19
cut mcon 2.14 0.3
cut mcon [expr {$W - 2.31}] 0.795

twin m1 -0.165 -0.13 0.165 0.13
rect m1 [expr {$XC - 0.165}] -0.13 [expr {$XC + 0.165}] 0.13
twin m1 1.55 [expr {$H - 0.13}] 1.87 [expr {$H + 0.13}]
rect m1 1.06 1.16 [expr {$W - 1.06}] 1.39
rect m1 2.11 0.24 2.34 0.995
rect m1 2.11 0.765 [expr {$W - 2.08}] 0.995

twin via1 -0.13 -0.13 0.13 0.13
rect via1 [expr {$XC - 0.13}] -0.13 [expr {$XC + 0.13}] 0.13
twin via1 1.58 [expr {$H - 0.13}] 1.84 [expr {$H + 0.13}]
column_lines -0.16 [expr {$H + 0.16}]
save bitcell

# REPLICA CELL
# The bitcell with QB tied to VDDA, so that Q holds 0

load replica_cell
getcell bitcell child 0 0 parent 0 0
identify cell
rect m1 [expr {$XC - 0.07}] 0.13 [expr {$XC + 0.07}] 0.765
save replica_cell

# STRAP ROW
# P-well and n-well taps on one VB strap, between two VSS edges of bitcells

load tap
rect nwell 2.37 0 [expr {$W - 2.37}] $T
twin psd 0 0.455 1.9 0.745
rect nsd 2.6 0.455 [expr {$W - 2.6}] 0.745
foreach x {0.25 0.59 0.93 1.27 1.61} {twincut psc $x 0.515}
foreach x {2.72 3.135 3.55} {cut nsc $x 0.515}
rect li 0 0.515 $W 0.685
foreach x {0.59 1.61} {twincut mcon $x 0.515}
cut mcon 3.135 0.515
rect m1 0 0.4 $W 0.8
column_lines 0 $T
save tap

# GENERATOR
# NMOS of eight 5 um fingers with gate and source on VSS and drain on VB, and
# the PMOS with gate and source on VDDA, in a patch of the n-well ring below.

load fbb_gen
rect ndiff 0.72 2.4 5.72 6.09
rect poly 0.3 2.665 0.45 5.825
for {set k 0} {$k < 8} {incr k} {
    set y [expr {2.665 + 0.43 * $k}]
    rect nmoslvt 0.72 $y 5.72 [expr {$y + 0.15}]
    rect poly 0.45 $y 0.72 [expr {$y + 0.15}]
    rect poly 5.72 $y 5.85 [expr {$y + 0.15}]
}
for {set k 0} {$k <= 8} {incr k} {
    set y [expr {2.44 + 0.43 * $k}]
    for {set i 0} {$i < 14} {incr i} {
        cut ndc [expr {0.78 + 0.36 * $i}] $y
    }
    if {$k % 2} {
        rect li 0.7 $y 6.07 [expr {$y + 0.17}]
        cut mcon 5.9 $y
    } else {
        rect li 0.1 $y 5.71 [expr {$y + 0.17}]
    }
    if {$k in {2 4 6}} {
        rect poly 0.21 [expr {$y - 0.055}] 0.54 [expr {$y + 0.225}]
        cut pc 0.29 $y
    }
    if {$k in {0 4 8}} {
        cut mcon 0.1 $y
        rect m1 -0.16 [expr {$y - 0.045}] 0.33 [expr {$y + 0.215}]
        rect via1 -0.13 [expr {$y - 0.045}] 0.13 [expr {$y + 0.215}]
    }
}
rect li 0.1 2.44 0.27 6.05
rect li 5.9 0.6 6.07 6.05
rect m1 5.87 2.8 6.1 [expr {$HG + 0.8}]

rect nwell 2.6 0 3.84 1.78
rect pdiff 2.78 0.6 3.045 1.6
rect pmoslvt 3.045 0.6 3.395 1.6                ;# W 1, L 0.35
rect pdiff 3.395 0.6 3.66 1.6
rect poly 3.045 0.47 3.395 0.6
rect poly 3.045 1.6 3.395 2.15
cut pc 3.135 1.9
foreach y {0.66 1.015 1.37} {
    cut pdc 2.82 $y
    cut pdc 3.45 $y
}
rect li 2.82 0.58 2.99 2.07
rect li 2.82 1.82 3.305 2.07
rect li 3.135 1.82 3.305 2.15
rect li 3.45 0.58 3.62 1.62
rect li 3.45 0.6 6.07 0.77
cut mcon 2.82 1.1
rect m1 2.79 1.025 3.38 1.345
rect via1 [expr {$XC - 0.13}] 1.055 [expr {$XC + 0.13}] 1.315
twin m2 -0.14 0 0.14 $HG
rect m2 [expr {$XC - 0.14}] 0 [expr {$XC + 0.14}] $HG
save fbb_gen

# ARRAY

load array

# Column position 0 is the dummy column, 1 to 16 the data columns and 17 the
# replica column, so that the outer data columns see a cell on both sides as
# the inner ones do. Odd positions are mirrored left to right and odd rows top
# to bottom, so that every cell shares its edges with a mirror image.
proc column_x {position} {
    global W
    return [expr {$position * $W}]
}

proc row_y {row} {
    global H T HG
    return [expr {$HG + $T + $row * $H + ($row >= 8 ? $T : 0)}]
}

proc place {cell name position y flip_y} {
    global W H
    set x [column_x $position]
    set orientation [expr {$position % 2 ? ($flip_y ? "180" : "h") : ($flip_y ? "v" : "0")}]
    if {$position % 2} {set x [expr {$x + $W}]}
    if {$flip_y} {set y [expr {$y + $H}]}
    getcell $cell child 0 0 parent ${x}um ${y}um $orientation
    identify $name
}

# A shape given in the coordinates of the cell at position and row
proc local {layer position row x0 y0 x1 y1} {
    global W H
    set x [column_x $position]
    set y [row_y $row]
    if {$position % 2} {
        lassign [list [expr {$x + $W - $x1}] [expr {$x + $W - $x0}]] x0 x1
    } else {
        lassign [list [expr {$x + $x0}] [expr {$x + $x1}]] x0 x1
    }
    if {$row % 2} {
        lassign [list [expr {$y + $H - $y1}] [expr {$y + $H - $y0}]] y0 y1
    } else {
        lassign [list [expr {$y + $y0}] [expr {$y + $y1}]] y0 y1
    }
    rect $layer $x0 $y0 $x1 $y1
}

proc local_x {position x} {
    global W
    return [expr {[column_x $position] + ($position % 2 ? $W - $x : $x)}]
}

# Cells
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    place replica_cell xdummy$row 0 $y [expr {$row % 2}]
    for {set column 0} {$column < $columns} {incr column} {
        place bitcell xr${row}c$column [expr {$column + 1}] $y [expr {$row % 2}]
    }
    place replica_cell xrep$row [expr {$columns + 1}] $y [expr {$row % 2}]
}
set last [expr {$columns + 1}]
foreach after $strap_after {
    set y [expr {$after < 0 ? $HG : [row_y $after] + $H}]
    for {set position 0} {$position <= $last} {incr position} {
        place tap tap${after}_$position $position $y 0
    }
}
for {set column 0} {$column < $columns} {incr column} {
    getcell fbb_gen child 0 0 parent [column_x [expr {$column + 1}]]um 0um 0
    identify xgen$column
}

# Wordlines
set left [local_x 1 [expr {$W - 1.06}]]
set right [local_x $columns [expr {$W - 1.06}]]
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    set y0 [expr {$y + ($row % 2 ? $H - 1.39 : 1.16)}]
    rect m1 $left $y0 $right [expr {$y0 + 0.23}]
    pin WL$row m1 [expr {$left + 0.2}] [expr {$y0 + 0.115}]
}

# Dummy column and unused replica rows: wordline on the VSS line at the edge
for {set row 0} {$row < $rows} {incr row} {
    set positions 0
    if {$row >= $replica_on} {lappend positions $last}
    foreach position $positions {
        local m1 $position $row -0.165 1.145 1.06 1.405
        local via1 $position $row -0.13 1.145 0.13 1.405
    }
}

# Replica wordline, down the outer side of the replica column
set bottom_end -3.2
for {set row 0} {$row < $replica_on} {incr row} {
    local m1 $last $row 0.5 1.145 1.06 1.405
    local via1 $last $row 0.55 1.145 0.81 1.405
}
set row [expr {$replica_on - 1}]
set top_via [expr {[row_y $row] + ($row % 2 ? $H - 1.145 : 1.405) + 0.03}]
set x [local_x $last 0.68]
rect m2 [expr {$x - 0.14}] $bottom_end [expr {$x + 0.14}] $top_via
pin RWL m2 $x [expr {$bottom_end + 0.2}]

# WELLS AND RINGS
# The n-well ring overlaps the deep n-well edge, 1.03 um inside and 0.57 um
# outside. Its inner edge is the generator row's bottom edge, where the
# generator PMOS patches join it.
set array_left 0
set array_right [column_x [expr {$last + 1}]]
set array_top [expr {[row_y [expr {$rows - 1}]] + $H + $T}]
set inner [list [expr {$array_left - 0.4}] 0 [expr {$array_right + 0.4}] [expr {$array_top + 0.4}]]

# A band between two rectangles grown from the inner edge of the n-well ring
proc band {layer from to} {
    global inner
    lassign $inner x0 y0 x1 y1
    set a [list [expr {$x0 - $to}] [expr {$y0 - $to}] [expr {$x1 + $to}] [expr {$y1 + $to}]]
    set b [list [expr {$x0 - $from}] [expr {$y0 - $from}] [expr {$x1 + $from}] [expr {$y1 + $from}]]
    rect $layer [lindex $a 0] [lindex $a 1] [lindex $a 2] [lindex $b 1]
    rect $layer [lindex $a 0] [lindex $b 3] [lindex $a 2] [lindex $a 3]
    rect $layer [lindex $a 0] [lindex $a 1] [lindex $b 0] [lindex $a 3]
    rect $layer [lindex $b 2] [lindex $a 1] [lindex $a 2] [lindex $a 3]
}

# Contacts along the middle of a band, about every 0.5 um
proc band_cuts {layer middle} {
    global inner
    lassign $inner x0 y0 x1 y1
    set x0 [expr {$x0 - $middle - 0.085}]
    set y0 [expr {$y0 - $middle - 0.085}]
    set x1 [expr {$x1 + $middle - 0.085}]
    set y1 [expr {$y1 + $middle - 0.085}]
    set count [expr {int(($x1 - $x0) / 0.5)}]
    set step [expr {round(($x1 - $x0) / $count * 200) / 200.0}]
    for {set i 1} {$i < $count} {incr i} {
        set x [expr {min($x0 + $i * $step, $x1)}]
        cut $layer $x $y0
        cut $layer $x $y1
    }
    set count [expr {int(($y1 - $y0) / 0.5)}]
    set step [expr {round(($y1 - $y0) / $count * 200) / 200.0}]
    for {set i 1} {$i < $count} {incr i} {
        set y [expr {min($y0 + $i * $step, $y1)}]
        cut $layer $x0 $y
        cut $layer $x1 $y
    }
}

band nwell 0 1.6
lassign $inner x0 y0 x1 y1
rect dnwell [expr {$x0 - 1.03}] [expr {$y0 - 1.03}] [expr {$x1 + 1.03}] [expr {$y1 + 1.03}]
band nsd 0.6 1.0
band_cuts nsc 0.8
band li 0.6 1.0
band_cuts mcon 0.8
band m1 0.55 1.05

band psd 2.1 2.5
band_cuts psc 2.3
band li 2.1 2.5
band_cuts mcon 2.3
band m1 2.05 2.55

# n-well strips of the columns run on into the ring
for {set position 0} {$position <= $last} {incr position} {
    rect nwell [local_x $position 2.37] [expr {$array_top - 0.01}] [local_x $position [expr {$W - 2.37}]] [expr {$array_top + 0.4}]
}

# VB straps of the strap rows into the ring
foreach after $strap_after {
    set y [expr {$after < 0 ? $HG : [row_y $after] + $H}]
    rect m1 [expr {$array_left - 0.95}] [expr {$y + 0.4}] $array_left [expr {$y + 0.8}]
    rect m1 $array_right [expr {$y + 0.4}] [expr {$array_right + 0.95}] [expr {$y + 0.8}]
}

# METAL 2 ENDS AND BUSES
# VSS lines end on the substrate ring at both ends, VDDA lines and the dummy
# bitlines on the VDDA bus at the top, the other bitlines above it.
set vss_ring_top [expr {$array_top + 0.4 + 2.3}]
set vss_ring_bottom -2.3
set bus_bottom [expr {$array_top + 3.4}]
set bus_top [expr {$bus_bottom + 0.6}]
set top_end [expr {$bus_top + 0.6}]

proc line_end {x y0 y1} {
    rect m2 [expr {$x - 0.14}] $y0 [expr {$x + 0.14}] $y1
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

set bus_middle [expr {($bus_bottom + $bus_top) / 2}]
for {set position 0} {$position <= $last + 1} {incr position} {
    set x [column_x $position]
    line_end $x $array_top [expr {$vss_ring_top + 0.16}]
    via1_at $x $vss_ring_top
    set from [expr {$position == 0 || $position >= $last ? $HG : 0}]
    line_end $x [expr {$vss_ring_bottom - 0.16}] $from
    via1_at $x $vss_ring_bottom
}
rect m3 [expr {$array_left - 2.5}] $bus_bottom [expr {$array_right + 2.5}] $bus_top
for {set position 0} {$position <= $last} {incr position} {
    set x [local_x $position $XC]
    line_end $x $array_top [expr {$bus_middle + 0.185}]
    via2_at $x $bus_middle
    foreach local_line [list 1.71 [expr {$W - 1.71}]] {
        set x [local_x $position $local_line]
        if {$position == 0} {
            line_end $x $array_top [expr {$bus_middle + 0.185}]
            via2_at $x $bus_middle
        } else {
            line_end $x $array_top $top_end
        }
    }
}

# LABELS
for {set column 0} {$column < $columns} {incr column} {
    set position [expr {$column + 1}]
    pin BL$column m2 [local_x $position 1.71] [expr {$top_end - 0.2}]
    pin BLB$column m2 [local_x $position [expr {$W - 1.71}]] [expr {$top_end - 0.2}]
}
pin RBL m2 [local_x $last 1.71] [expr {$top_end - 0.2}]
pin RBLB m2 [local_x $last [expr {$W - 1.71}]] [expr {$top_end - 0.2}]
pin VDDA m3 [expr {$array_left - 2}] $bus_middle
pin VSS m1 [expr {$array_left - 2.5}] 10
pin VB m1 [expr {$array_left - 1.0}] 10

save array
gds write array
quit -noprompt
