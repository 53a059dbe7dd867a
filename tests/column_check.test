package require tcltest 2.5
namespace import -force ::tcltest::*

# One column read on 0.5 V for every entry {bit split dl}, 2 us apart. SAE
# rises through 0.25 V at 1000 ns into its slot and falls at 1200 ns. The
# bitline split at the rise is split volts in the direction of bit, and DL
# shows dl from 20 ns after the rise until the next read. An entry {} leaves
# its slot without a SAE pulse.
proc column_run {name reads {names {time sae bl blb dl}}} {
    set sae {0 0}
    set bl {0 0.5}
    set blb {0 0.5}
    set dl {0 0}
    set slot 0
    foreach read $reads {
        set rise [expr {1000 + 2000 * $slot}]
        incr slot
        if {$read eq {}} {
            continue
        }
        lassign $read bit split value
        lappend sae [expr {$rise - 1}] 0 [expr {$rise + 1}] 0.5 \
            [expr {$rise + 199}] 0.5 [expr {$rise + 201}] 0
        set low [expr {0.5 - 1.2 * abs($split)}]
        set falling [list [expr {$rise - 500}] 0.5 [expr {$rise + 100}] $low \
            [expr {$rise + 300}] $low [expr {$rise + 400}] 0.5]
        set steady [list [expr {$rise - 500}] 0.5]
        if {($bit == 1) == ($split >= 0)} {
            lappend blb {*}$falling
            lappend bl {*}$steady
        } else {
            lappend bl {*}$falling
            lappend blb {*}$steady
        }
        lappend dl [expr {$rise + 19}] [lindex $dl end] [expr {$rise + 21}] [expr {0.5 * $value}]
    }
    set end [expr {2000 * $slot + 500}]
    foreach signal {sae bl blb dl} {
        lappend $signal $end [lindex [set $signal] end]
    }
    return [write_pwl $name $names [list $sae $bl $blb $dl]]
}

# KNOWN ANSWERS

test column-1.1 {two good reads, smaller split second} -body {
    set path [column_run column.dat {{0 0.080 0} {1 0.040 1}}]
    figures [measure column_check --data $path --expect "0 1" --vdd 0.5]
} -result {errors 0 split_mv 40.000}

test column-1.2 {two good reads, smaller split first} -body {
    set path [column_run column.dat {{1 0.035 1} {0 0.090 0}}]
    figures [measure column_check --data $path --expect "1 0" --vdd 0.5]
} -result {errors 0 split_mv 35.000}

test column-1.3 {split in the wrong direction is negative} -body {
    set path [column_run column.dat {{0 0.080 0} {1 -0.030 0}}]
    figures [measure column_check --data $path --expect "0 1" --vdd 0.5]
} -result {errors 1 split_mv -30.000}

test column-1.4 {a wrong DL bit is one error} -body {
    set path [column_run column.dat {{0 0.080 1} {1 0.060 1}}]
    figures [measure column_check --data $path --expect "0 1" --vdd 0.5]
} -result {errors 1 split_mv 60.000}

test column-1.5 {DL is taken when SAE falls, not later} -body {
    set path [column_run column.dat {{0 0.080 0} {1 0.060 1} {0 0.070 0}}]
    figures [measure column_check --data $path --expect "0 1 0" --vdd 0.5]
} -result {errors 0 split_mv 60.000}

test column-1.6 {names in the form v(node) and supply from SIGNOFF_VDD} -setup {
    set env(SIGNOFF_VDD) 0.5
} -body {
    set path [column_run column.dat {{0 0.080 0} {1 0.050 1}} {time v(sae) v(bl) v(blb) v(dl)}]
    figures [measure column_check --data $path --expect "0 1"]
} -cleanup {
    unset env(SIGNOFF_VDD)
} -result {errors 0 split_mv 50.000}

# MISSING READS

test column-2.1 {a read without a SAE pulse is an error and leaves no split} -body {
    set path [column_run column.dat {{0 0.080 0} {1 0.080 1} {}}]
    set result [measure column_check --data $path --expect "0 1 0" --vdd 0.5]
    list [figures $result] [string match *split_mv* [dict get $result stderr]]
} -result {{errors 1} 1}

test column-2.2 {a SAE pulse beyond the expected reads is an error} -body {
    set path [column_run column.dat {{0 0.080 0} {1 0.070 1} {1 0.070 1}}]
    figures [measure column_check --data $path --expect "0 1" --vdd 0.5]
} -result {errors 1 split_mv 70.000}

# BAD INPUT

test column-3.1 {no --expect} -body {
    refused [measure column_check --data [column_run column.dat {{0 0.080 0}}] --vdd 0.5]
} -result 1

test column-3.2 {no supply} -body {
    refused [measure column_check --data [column_run column.dat {{0 0.080 0}}] --expect 0]
} -result 1

test column-3.3 {missing file} -body {
    refused [measure column_check --data [file join [temporaryDirectory] absent.dat] --expect 0 --vdd 0.5]
} -result 1

test column-3.4 {missing column} -body {
    set path [column_run column.dat {{0 0.080 0}} {time sae bl bl_b dl}]
    refused [measure column_check --data $path --expect 0 --vdd 0.5]
} -result 1

test column-3.5 {non-numeric and truncated data} -body {
    set path [column_run column.dat {{0 0.080 0} {1 0.060 1}}]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set broken [write_file broken.dat [join [lreplace $lines 3 3 [lreplace [lindex $lines 3] 2 2 0x1f]] \n]]
    set short [write_file short.dat [join [lreplace $lines end end [lrange [lindex $lines end] 0 2]] \n]]
    lmap path [list $broken $short] {refused [measure column_check --data $path --expect "0 1" --vdd 0.5]}
} -result {1 1}
