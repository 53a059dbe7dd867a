package require tcltest 2.5
namespace import -force ::tcltest::*

# VB relaxes from its start voltage to its operating point with the time
# constant tau, sampled every 0.1 us for 20 us.
proc startup {name start target tau} {
    set times {}
    set vb {}
    for {set i 0} {$i <= 200} {incr i} {
        set t [expr {$i * 1e-7}]
        lappend times $t
        lappend vb [expr {$target + ($start - $target) * exp(-$t / $tau)}]
    }
    return [write_data $name {time v(vb)} [list $times $vb]]
}

proc operating_point {name vb} {
    return [write_data $name {v-sweep vb} [list 0 $vb]]
}

# Time for an exponential to come within 10 mV of its end.
proc expected_us {start target tau} {
    return [format %.3f [expr {1e6 * $tau * log(abs($start - $target) / 0.010)}]]
}

# KNOWN ANSWERS

test settle-1.1 {slower run given first} -body {
    set figures [figures [measure settle \
        --data [startup startup_low.dat 0.0 0.27 2e-6] \
        --data [startup startup_high.dat 0.5 0.27 1e-6] \
        --target [operating_point startup_op.dat 0.27]]]
    list [near [dict get $figures settle_us] [expected_us 0.0 0.27 2e-6] 0.005] \
        [dict get $figures vb_mv] [dict keys $figures]
} -result {1 270.000 {settle_us vb_mv vb_end_low_mv vb_end_high_mv}}

test settle-1.2 {slower run given last} -body {
    set figures [figures [measure settle \
        --data [startup startup_low.dat 0.0 0.27 1e-6] \
        --data [startup startup_high.dat 0.5 0.27 2e-6] \
        --target [operating_point startup_op.dat 0.27]]]
    near [dict get $figures settle_us] [expected_us 0.5 0.27 2e-6] 0.005
} -result 1

test settle-1.3 {end voltages of the low and high runs} -body {
    set figures [figures [measure settle \
        --data [startup startup_high.dat 0.5 0.27 1e-6] \
        --data [startup startup_low.dat 0.2 0.27 1e-6] \
        --target [operating_point startup_op.dat 0.265]]]
    list [near [dict get $figures vb_end_low_mv] 270.0 0.01] \
        [near [dict get $figures vb_end_high_mv] 270.0 0.01] [dict get $figures vb_mv]
} -result {1 1 265.000}

test settle-1.4 {a run that starts within 10 mV settles at 0} -body {
    set figures [figures [measure settle \
        --data [startup near_a.dat 0.275 0.27 1e-6] \
        --target [operating_point startup_op.dat 0.27]]]
    list [dict get $figures settle_us] [dict keys $figures]
} -result {0.000 {settle_us vb_mv}}

test settle-1.5 {a late excursion sets the settling time} -body {
    set times {}
    set vb {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 1e-7}]
        lappend vb [expr {$i == 60 ? 0.30 : 0.27}]
    }
    set path [write_data glitch.dat {time vb} [list $times $vb]]
    dict get [figures [measure settle --data $path --target [operating_point op.dat 0.27]]] settle_us
} -result 6.067

test settle-1.6 {default files in SIGNOFF_DIR} -setup {
    startup startup_low.dat 0.0 0.27 2e-6
    startup startup_high.dat 0.5 0.27 1e-6
    operating_point startup_op.dat 0.27
    set env(SIGNOFF_DIR) [temporaryDirectory]
} -body {
    near [dict get [figures [measure settle]] settle_us] [expected_us 0.0 0.27 2e-6] 0.005
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result 1

# UNSETTLED AND BAD INPUT

test settle-2.1 {a run that ends outside the band has not settled} -body {
    refused [measure settle \
        --data [startup startup_low.dat 0.0 0.27 10e-6] \
        --data [startup startup_high.dat 0.5 0.27 1e-6] \
        --target [operating_point startup_op.dat 0.27]]
} -result 1

test settle-2.2 {operating point with two rows} -body {
    set target [write_data op2.dat {x vb} {{0 1} {0.27 0.28}}]
    refused [measure settle --data [startup startup_low.dat 0.0 0.27 1e-6] --target $target]
} -result 1

test settle-2.3 {missing run file} -body {
    refused [measure settle --data [startup startup_low.dat 0.0 0.27 1e-6] \
        --data [file join [temporaryDirectory] absent.dat] \
        --target [operating_point startup_op.dat 0.27]]
} -result 1

test settle-2.4 {missing target and no SIGNOFF_DIR} -body {
    refused [measure settle --data [startup startup_low.dat 0.0 0.27 1e-6]]
} -result 1

test settle-2.5 {run without its VB column} -body {
    set path [write_data bare.dat {time} {{0 1e-6}}]
    refused [measure settle --data $path --target [operating_point startup_op.dat 0.27]]
} -result 1

test settle-2.6 {non-numeric, truncated and backward data} -body {
    set path [startup startup_low.dat 0.0 0.27 1e-6]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set broken [write_file broken.dat [join [lreplace $lines 50 50 "5.0e-06 -nan"] \n]]
    set short [write_file short.dat [join [lreplace $lines end end "2.0e-05"] \n]]
    set backward [write_file backward.dat [join [lreplace $lines 50 50 "1.0e-06 0.25"] \n]]
    set target [operating_point startup_op.dat 0.27]
    lmap path [list $broken $short $backward] {refused [measure settle --data $path --target $target]}
} -result {1 1 1}
