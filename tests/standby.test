package require tcltest 2.5
namespace import -force ::tcltest::*

# A standby run of 10 us on VDDH 1.8 V. Q holds 0xa5c3 and changes to 0x0f0f
# over 5000 to 5002 ns.
proc standby_run {name {drop {}} {end 10000}} {
    set names {time}
    set signals {}
    for {set b 0} {$b < 16} {incr b} {
        set before [expr {1.8 * ((0xa5c3 >> $b) & 1)}]
        set after [expr {1.8 * ((0x0f0f >> $b) & 1)}]
        lappend names q$b
        lappend signals [list 0 $before 5000 $before 5002 $after 10000 $after]
    }
    set keep [lmap column $names {expr {$column ni $drop}}]
    set names [lmap column $names flag $keep {if {$flag} {set column} continue}]
    set signals [lmap signal $signals flag [lrange $keep 1 end] {if {$flag} {set signal} continue}]
    return [write_pwl $name $names $signals $end]
}

proc standby {args} {
    return [figures [measure standby --data [standby_run standby.dat] --vddh 1.8 {*}$args]]
}

# KNOWN ANSWERS

test standby-1.4 {Q matches in both parked states} -body {
    standby --check "4000 0xa5c3" --check "9000 3855"
} -result {errors 0}

# 0xa5c3 and 0x0f0f differ in 8 bits.
test standby-1.5 {checks in the wrong order count every changed bit} -body {
    dict get [standby --check "4000 0x0f0f" --check "9000 0xA5C3"] errors
} -result 16

test standby-1.6 {a single wrong bit is one error} -body {
    dict get [standby --check "4000 0xa5c2"] errors
} -result 1

test standby-1.7 {Q is interpolated and read against VDDH/2} -body {
    dict get [standby --check "5000.5 0xa5c3" --check "5001.5 0x0f0f"] errors
} -result 0

test standby-1.8 {no check is refused} -body {
    refused [measure standby --data [standby_run standby.dat] --vddh 1.8]
} -result 1

test standby-1.9 {default file and VDDH from the environment} -setup {
    standby_run standby.dat
    set env(SIGNOFF_DIR) [temporaryDirectory]
    set env(SIGNOFF_VDDH) 1.8
} -body {
    figures [measure standby --check "9000 0x0f0f"]
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDDH)
} -result {errors 0}

# CHECKS

test standby-2.3 {checks outside the data or beyond 16 bits} -body {
    set path [standby_run standby.dat]
    lmap check {{10001 0} {4000 0x10000} {4000 65536} {4000 a5c3} {4000} {-1 0}} {
        refused [measure standby --data $path --vddh 1.8 --check $check]
    }
} -result {1 1 1 1 1 1}

test standby-2.4 {no VDDH} -body {
    refused [measure standby --data [standby_run standby.dat] --check "4000 0xa5c3"]
} -result 1

# BAD INPUT

test standby-3.1 {missing file and missing columns} -body {
    list [refused [measure standby --data [file join [temporaryDirectory] absent.dat] \
            --vddh 1.8 --check "4000 0xa5c3"]] \
        [refused [measure standby --data [standby_run standby.dat q7] --vddh 1.8 \
            --check "4000 0xa5c3"]]
} -result {1 1}

test standby-3.2 {non-numeric and ragged data} -body {
    set path [standby_run standby.dat]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set fields [lindex $lines 2]
    set broken [write_file broken.dat [join [lreplace $lines 2 2 [lreplace $fields 1 1 -nan]] \n]]
    set ragged [write_file ragged.dat [join [lreplace $lines 2 2 [lrange $fields 0 end-1]] \n]]
    lmap path [list $broken $ragged] {
        refused [measure standby --data $path --vddh 1.8 --check "4000 0xa5c3"]
    }
} -result {1 1}

cleanupTests
