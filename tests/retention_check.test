package require tcltest 2.5
namespace import -force ::tcltest::*

# A hold of 10 us sampled every 1 us. Each cell is {name q0 qb0 q1 qb1}, its
# nodes moving in a straight line from the first pair of volts to the last.
proc retention_run {file cells {extra {}}} {
    set times {}
    for {set i 0} {$i <= 10} {incr i} {
        lappend times [expr {$i * 1e-6}]
    }
    set names {time}
    set columns [list $times]
    foreach cell $cells {
        lassign $cell name q0 qb0 q1 qb1
        foreach node [list q$name qb$name] start [list $q0 $qb0] stop [list $q1 $qb1] {
            lappend names $node
            lappend columns [lmap t $times {expr {$start + ($stop - $start) * $t / 1e-5}}]
        }
    }
    foreach name $extra {
        lappend names $name
        lappend columns [lrepeat 11 0.25]
    }
    return [write_data $file $names $columns]
}

# Two cells holding 1 and two holding 0, all drooping by 20 mV at 0.4 V.
set held {
    {0_0 0.40 0.00 0.38 0.02}
    {0_1 0.00 0.40 0.02 0.38}
    {1_0 0.00 0.40 0.02 0.38}
    {1_1 0.40 0.00 0.38 0.02}
}

proc retention {cells args} {
    return [figures [measure retention_check --data [retention_run retention.dat $cells {*}$args]]]
}

# KNOWN ANSWERS

test retention-1.1 {every cell holds} -body {
    retention $held
} -result {errors 0 cells 4}

test retention-1.2 {a cell that flips from 1 is one error} -body {
    retention [lreplace $held 1 1 {0_1 0.40 0.00 0.00 0.40}]
} -result {errors 1 cells 4}

test retention-1.3 {a cell that flips from 0 is one error} -body {
    retention [lreplace $held 2 2 {1_0 0.00 0.40 0.40 0.00}]
} -result {errors 1 cells 4}

test retention-1.4 {two flips in opposite directions} -body {
    retention [lreplace $held 0 1 {0_0 0.40 0.00 0.00 0.40} {0_1 0.00 0.40 0.40 0.00}]
} -result {errors 2 cells 4}

# The split starts at 400 mV, so the line is at 40 mV.
test retention-1.5 {a split that collapses below a tenth} -body {
    list [retention [lreplace $held 0 0 {0_0 0.40 0.00 0.22 0.19}]] \
        [retention [lreplace $held 0 0 {0_0 0.40 0.00 0.23 0.18}]] \
        [retention [lreplace $held 3 3 {1_1 0.00 0.40 0.19 0.22}]] \
        [retention [lreplace $held 3 3 {1_1 0.00 0.40 0.18 0.23}]]
} -result {{errors 1 cells 4} {errors 0 cells 4} {errors 1 cells 4} {errors 0 cells 4}}

test retention-1.6 {a cell with no split at the start} -body {
    retention [lreplace $held 0 0 {0_0 0.20 0.20 0.40 0.00}]
} -result {errors 1 cells 4}

test retention-1.7 {names in the form v(xarray.q0_0), in any order, among other columns} -body {
    set cells {
        {2_15 0.40 0.00 0.00 0.40}
        {0_0 0.00 0.40 0.01 0.39}
        {10_3 0.40 0.00 0.39 0.01}
    }
    set path [retention_run wrapped.dat $cells {vb qx0_0}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text [regsub -all {\m(qb?[0-9]+_[0-9]+)\M} $text {v(xarray.\1)}]
    set text [regsub {v\(xarray.q2_15\)  v\(xarray.qb2_15\)} $text {V(XARRAY.QB2_15)  xarray.q2_15}]
    figures [measure retention_check --data [write_file wrapped.dat $text]]
} -result {errors 1 cells 3}

test retention-1.8 {default file in SIGNOFF_DIR} -setup {
    retention_run retention.dat [lreplace $held 1 1 {0_1 0.40 0.00 0.00 0.40}]
    set env(SIGNOFF_DIR) [temporaryDirectory]
} -body {
    figures [measure retention_check]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {errors 1 cells 4}

# BAD INPUT

test retention-2.1 {a node without its partner} -body {
    set lone [retention_run lone.dat $held {q2_0}]
    set other [retention_run other.dat $held {qb2_0}]
    list [refused [measure retention_check --data $lone]] [refused [measure retention_check --data $other]]
} -result {1 1}

test retention-2.2 {no cells, or one cell twice} -body {
    set none [write_data none.dat {time vb} {{0 1e-5} {0.25 0.25}}]
    set twice [write_data twice.dat {time xa.q0_0 xa.qb0_0 xb.q0_0 xb.qb0_0} \
        {{0 1e-5} {0.4 0.4} {0 0} {0.4 0.4} {0 0}}]
    list [refused [measure retention_check --data $none]] [refused [measure retention_check --data $twice]]
} -result {1 1}

test retention-2.3 {missing file, non-numeric, ragged and single-sample data} -body {
    set path [retention_run retention.dat $held]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set fields [lindex $lines 5]
    set broken [write_file broken.dat [join [lreplace $lines 5 5 [lreplace $fields 2 2 nan]] \n]]
    set ragged [write_file ragged.dat [join [lreplace $lines 5 5 [lrange $fields 0 end-1]] \n]]
    set single [write_file single.dat [join [lrange $lines 0 1] \n]]
    lmap path [list [file join [temporaryDirectory] absent.dat] $broken $ragged $single] {
        refused [measure retention_check --data $path]
    }
} -result {1 1 1 1}
