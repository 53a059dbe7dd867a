package require tcltest 2.5
namespace import -force ::tcltest::*

# Q - QB follows the BL voltage down through zero at the flip voltage, with
# 10 mV steps, so the flip lies between samples and must be interpolated.
proc write_sweep {name flip {swing 0.25}} {
    set bitline {}
    set q {}
    set qb {}
    for {set i 50} {$i >= 0} {incr i -1} {
        set v [expr {$i / 100.0}]
        set difference [expr {max(-$swing, min($swing, $v - $flip))}]
        lappend bitline $v
        lappend q [expr {0.25 + $difference}]
        lappend qb [expr {0.25 - $difference}]
    }
    return [list $bitline $q $qb]
}

# KNOWN ANSWERS

test write_margin-1.1 {flip between two samples} -body {
    set path [write_data cell_write.dat {v-sweep q qb} [write_sweep cell_write.dat 0.1137]]
    dict get [figures [measure write_margin --data $path --vdd 0.5]] write_margin_mv
} -result 113.700

test write_margin-1.2 {sharp flip as in a DC sweep of a latch} -body {
    lassign [write_sweep x 0.0 0.5] bitline
    set q [lmap v $bitline {expr {$v > 0.205 ? 0.5 : 0.0}}]
    set qb [lmap v $bitline {expr {$v > 0.205 ? 0.0 : 0.5}}]
    set path [write_data sharp.dat {v-sweep q qb} [list $bitline $q $qb]]
    dict get [figures [measure write_margin --data $path --vdd 0.5]] write_margin_mv
} -result 205.000

test write_margin-1.3 {first flip in the order of the file} -body {
    lassign [write_sweep x 0.0 0.5] bitline
    set q [lmap v $bitline {expr {($v > 0.305 || ($v < 0.255 && $v > 0.105)) ? 0.5 : 0.0}}]
    set qb [lmap v $q {expr {0.5 - $v}}]
    set path [write_data twice.dat {v-sweep q qb} [list $bitline $q $qb]]
    dict get [figures [measure write_margin --data $path --vdd 0.5]] write_margin_mv
} -result 305.000

test write_margin-1.4 {data file taken from SIGNOFF_DIR} -setup {
    write_data cell_write.dat {v-sweep q qb} [write_sweep x 0.1137]
    set env(SIGNOFF_DIR) [temporaryDirectory]
    set env(SIGNOFF_VDD) 0.5
} -body {
    dict get [figures [measure write_margin]] write_margin_mv
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
} -result 113.700

# FAILED WRITES AND BAD INPUT

test write_margin-2.1 {a cell that never flips has no margin} -body {
    set path [write_data stuck.dat {v-sweep q qb} [write_sweep x -0.1]]
    set result [measure write_margin --data $path --vdd 0.5]
    list [refused $result] [string match *written* [dict get $result stderr]]
} -result {1 1}

test write_margin-2.2 {Q and QB swapped so the cell starts at 0} -body {
    lassign [write_sweep x 0.1137] bitline q qb
    set path [write_data swapped.dat {v-sweep q qb} [list $bitline $qb $q]]
    refused [measure write_margin --data $path --vdd 0.5]
} -result 1

test write_margin-2.3 {nodes that follow the bitlines flip at once} -body {
    lassign [write_sweep x 0.0 0.5] bitline
    set q [lmap v $bitline {expr {$v - 0.005}}]
    set qb [lmap v $bitline {expr {0.495 + 0.005 * (0.5 - $v)}}]
    set path [write_data follow.dat {v-sweep q qb} [list $bitline $q $qb]]
    dict get [figures [measure write_margin --vdd 0.5 --data $path]] write_margin_mv
} -result 500.000

test write_margin-2.4 {nodes that follow the bitlines, Q a hair above QB at first} -body {
    lassign [write_sweep x 0.0 0.5] bitline
    set q [lmap v $bitline {expr {$v - 0.005}}]
    set qb [lmap v $bitline {expr {0.495 + 0.005 * (0.5 - $v)}}]
    lset q 0 [expr {[lindex $qb 0] + 0.001}]
    set path [write_data follow2.dat {v-sweep q qb} [list $bitline $q $qb]]
    dict get [figures [measure write_margin --vdd 0.5 --data $path]] write_margin_mv
} -result 499.095

test write_margin-2.5 {no VDDL} -body {
    refused [measure write_margin --data [write_data cell_write.dat {v-sweep q qb} [write_sweep x 0.1137]]]
} -result 1

test write_margin-2.6 {missing file} -body {
    refused [measure write_margin --vdd 0.5 --data [file join [temporaryDirectory] absent.dat]]
} -result 1

test write_margin-2.7 {missing column} -body {
    lassign [write_sweep x 0.1137] bitline q
    refused [measure write_margin --vdd 0.5 --data [write_data two.dat {v-sweep q} [list $bitline $q]]]
} -result 1

test write_margin-2.8 {non-numeric and truncated rows} -body {
    list [refused [measure write_margin --vdd 0.5 --data [case_file nan_sweep.dat]]] \
        [refused [measure write_margin --vdd 0.5 --data [case_file truncated_sweep.dat]]]
} -result {1 1}

test write_margin-2.9 {sweep with a repeated BL voltage} -body {
    lassign [write_sweep x 0.1137] bitline q qb
    lset bitline 20 [lindex $bitline 19]
    refused [measure write_margin --vdd 0.5 --data [write_data repeat.dat {v-sweep q qb} [list $bitline $q $qb]]]
} -result 1
