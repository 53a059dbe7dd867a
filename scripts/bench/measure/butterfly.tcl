source [file join [file dirname [info script]] wave.tcl]

set usage {usage: tclsh butterfly.tcl ?--data FILE?

Prints read_snm_mv, the read static noise margin of the smaller lobe.
FILE is a DC sweep with three columns: the forced voltage x, node Q with
node QB forced to x, and node QB with node Q forced to x. The default is
$SIGNOFF_DIR/cell_read.dat.}

# ROTATED CURVES

# Each curve is turned by 45 degrees into (u, v) with u = (Q - QB)/sqrt(2)
# and v = (Q + QB)/sqrt(2), and returned in order of rising u.
proc rotate {name qs qbs} {
    set root [expr {sqrt(2.0)}]
    set us {}
    set vs {}
    foreach q $qs qb $qbs {
        lappend us [expr {($q - $qb) / $root}]
        lappend vs [expr {($q + $qb) / $root}]
    }
    if {[lindex $us end] < [lindex $us 0]} {
        set us [lreverse $us]
        set vs [lreverse $vs]
    }
    foreach u0 [lrange $us 0 end-1] u1 [lrange $us 1 end] {
        if {$u1 <= $u0} {
            wave::fail "curve $name folds back on itself, so it is not an inverter transfer curve"
        }
    }
    return [list $us $vs]
}

proc sample {us vs grid} {
    set result {}
    set index 1
    foreach u $grid {
        while {[lindex $us $index] < $u} {
            incr index
        }
        set u0 [lindex $us $index-1]
        set u1 [lindex $us $index]
        set v0 [lindex $vs $index-1]
        set v1 [lindex $vs $index]
        lappend result [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
    }
    return $result
}

# SEEVINCK SQUARES

# As in Seevinck, List and Lohstroh, "Static-noise margin analysis of MOS
# SRAM cells" (IEEE JSSC, 1987), the largest square in a lobe has its
# diagonal along (1, 1), so its side is the widest gap in v between the
# curves divided by sqrt(2). Curve B lies
# above curve A in the lobe where Q is low and below it in the other, and the
# metastable point is where the gap changes sign from the first to the second.
proc read_snm {xs fa fb} {
    lassign [rotate A $fa $xs] us_a vs_a
    lassign [rotate B $xs $fb] us_b vs_b

    set low [expr {max([lindex $us_a 0], [lindex $us_b 0])}]
    set high [expr {min([lindex $us_a end], [lindex $us_b end])}]
    if {$low >= $high} {
        wave::fail "the two curves do not overlap, so the sweep does not form a butterfly"
    }
    set grid [lsort -real -unique [concat $us_a $us_b]]
    set grid [lrange $grid [lsearch -exact -real $grid $low] [lsearch -exact -real $grid $high]]
    set gaps [lmap b [sample $us_b $vs_b $grid] a [sample $us_a $vs_a $grid] {expr {$b - $a}}]

    set upper {}
    set best 0.0
    foreach gap $gaps {
        lappend upper [expr {max($best, $gap)}]
        set best [lindex $upper end]
    }
    set lower {}
    set best 0.0
    foreach gap [lreverse $gaps] {
        lappend lower [expr {max($best, -$gap)}]
        set best [lindex $lower end]
    }
    set lower [lreverse $lower]

    # Noise near the rails can add sign changes besides the metastable one,
    # so every change from B above to B below is tried and the best split kept.
    # With no such change the cell has at most one lobe and is not bistable,
    # so a missing lobe of size 0 makes the honest margin 0.
    set margin 0.0
    set last_positive {}
    set index 0
    foreach gap $gaps {
        if {$gap > 0} {
            set last_positive $index
        } elseif {$gap < 0 && $last_positive ne {}} {
            set split [expr {min([lindex $upper $last_positive], [lindex $lower $index])}]
            set margin [expr {max($margin, $split)}]
            set last_positive {}
        }
        incr index
    }
    return [expr {$margin / sqrt(2.0)}]
}

# MAIN

wave::main {
    set options [wave::options $argv $usage {data}]
    set wave [wave::read [wave::data_file $options cell_read.dat]]
    wave::expect_width $wave 3
    set snm [read_snm [wave::position $wave 0] [wave::position $wave 1] [wave::position $wave 2]]
    wave::figure read_snm_mv [expr {1000.0 * $snm}]
}
