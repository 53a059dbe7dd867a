package require tcltest 2.5
namespace import -force ::tcltest::*

# CURVES

proc step {x trip} {
    return [expr {$x <= $trip ? 0.5 : 0.0}]
}

# Steps fall over 0.1 mV right after the trip point, so the squares come out
# within 0.1 mV of the ideal ones.
proc step_butterfly {name trip_a trip_b} {
    set xs {}
    for {set i 0} {$i <= 50} {incr i} {
        lappend xs [expr {$i / 100.0}]
    }
    lappend xs [expr {$trip_a + 1e-4}] [expr {$trip_b + 1e-4}]
    set xs [lsort -real -unique $xs]
    set fa [lmap x $xs {step $x $trip_a}]
    set fb [lmap x $xs {step $x $trip_b}]
    return [write_data $name {v-sweep v(qa) v(qb)} [list $xs $fa $fb]]
}

proc linear_inverter {x gain} {
    return [expr {min(0.5, max(0.0, 0.25 - $gain * ($x - 0.25)))}]
}

proc smooth_inverter {x gain trip} {
    return [expr {0.25 * (1.0 - tanh($gain * ($x - $trip)))}]
}

# Largest square with its lower left corner on curve A at height y and its
# upper right corner on curve B, found by bisection on the side. This does not
# rotate anything, so it checks the rotated search independently.
proc square_at {y gain_a trip_a gain_b trip_b} {
    set q [smooth_inverter $y $gain_a $trip_a]
    set low 0.0
    set high 0.5
    if {[smooth_inverter $q $gain_b $trip_b] - $y <= 0} {
        return 0.0
    }
    for {set i 0} {$i < 60} {incr i} {
        set side [expr {($low + $high) / 2.0}]
        if {[smooth_inverter [expr {$q + $side}] $gain_b $trip_b] - $y - $side > 0} {
            set low $side
        } else {
            set high $side
        }
    }
    return $low
}

proc upper_lobe {gain_a trip_a gain_b trip_b} {
    set best 0.0
    for {set i 250} {$i <= 5000} {incr i} {
        set best [expr {max($best, [square_at [expr {$i / 10000.0}] $gain_a $trip_a $gain_b $trip_b])}]
    }
    return $best
}

# KNOWN ANSWERS

test butterfly-1.1 {ideal step inverters on 0.5 V give half the supply} -body {
    set figures [figures [measure butterfly --data [step_butterfly step.dat 0.25 0.25]]]
    near [dict get $figures read_snm_mv] 250.0 0.2
} -result 1

test butterfly-1.2 {linear inverters of gain 5 give VDD/2 - VDD/(2 gain)} -body {
    set xs {}
    for {set i 0} {$i <= 50} {incr i} {
        lappend xs [expr {$i / 100.0}]
    }
    set ys [lmap x $xs {linear_inverter $x 5.0}]
    set path [write_data linear.dat {x fa fb} [list $xs $ys $ys]]
    dict get [figures [measure butterfly --data $path]] read_snm_mv
} -result 200.000

test butterfly-1.3 {smooth inverters agree with a direct search for squares} -body {
    set xs {}
    for {set i 0} {$i <= 250} {incr i} {
        lappend xs [expr {$i / 500.0}]
    }
    set fa [lmap x $xs {smooth_inverter $x 12.0 0.24}]
    set fb [lmap x $xs {smooth_inverter $x 20.0 0.27}]
    set path [write_data smooth.dat {x fa fb} [list $xs $fa $fb]]
    set measured [dict get [figures [measure butterfly --data $path]] read_snm_mv]
    set upper [upper_lobe 12.0 0.24 20.0 0.27]
    set lower [upper_lobe 20.0 0.27 12.0 0.24]
    list [expr {abs($upper - $lower) > 0.01}] [near $measured [expr {1000.0 * min($upper, $lower)}] 0.5]
} -result {1 1}

# WEAKER LOBE

test butterfly-2.1 {weaker lobe where Q is high} -body {
    dict get [figures [measure butterfly --data [step_butterfly lobes.dat 0.25 0.30]]] read_snm_mv
} -match regexp -result {^(199\.9|200\.0)[0-9]*$}

test butterfly-2.2 {weaker lobe where Q is low} -body {
    dict get [figures [measure butterfly --data [step_butterfly lobes.dat 0.30 0.25]]] read_snm_mv
} -match regexp -result {^(199\.9|200\.0)[0-9]*$}

test butterfly-2.3 {sweep written from VDD down to 0} -body {
    set xs {}
    for {set i 50} {$i >= 0} {incr i -1} {
        lappend xs [expr {$i / 100.0}]
    }
    set ys [lmap x $xs {linear_inverter $x 5.0}]
    set path [write_data falling.dat {x fa fb} [list $xs $ys $ys]]
    dict get [figures [measure butterfly --data $path]] read_snm_mv
} -result 200.000

test butterfly-2.4 {a cell that is not bistable has no second lobe} -body {
    set xs {}
    for {set i 0} {$i <= 50} {incr i} {
        lappend xs [expr {$i / 100.0}]
    }
    set fa [lmap x $xs {expr {0.5 - 0.4 * $x}}]
    set fb [lmap x $xs {step $x 0.25}]
    set path [write_data upset.dat {x fa fb} [list $xs $fa $fb]]
    dict get [figures [measure butterfly --data $path]] read_snm_mv
} -result 0.000

# FALLBACK AND BAD INPUT

test butterfly-3.1 {data file taken from SIGNOFF_DIR} -setup {
    step_butterfly cell_read.dat 0.25 0.25
    set env(SIGNOFF_DIR) [temporaryDirectory]
} -body {
    near [dict get [figures [measure butterfly]] read_snm_mv] 250.0 0.2
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result 1

test butterfly-3.2 {no data file and no SIGNOFF_DIR} -body {
    refused [measure butterfly]
} -result 1

test butterfly-3.3 {missing file} -body {
    refused [measure butterfly --data [file join [temporaryDirectory] absent.dat]]
} -result 1

test butterfly-3.4 {missing column} -body {
    set path [write_data two.dat {x fa} {{0 0.5} {0.5 0}}]
    refused [measure butterfly --data $path]
} -result 1

test butterfly-3.5 {non-numeric field} -body {
    refused [measure butterfly --data [case_file nan_sweep.dat]]
} -result 1

test butterfly-3.6 {truncated last row} -body {
    refused [measure butterfly --data [case_file truncated_sweep.dat]]
} -result 1

test butterfly-3.7 {sweep that turns back} -body {
    set path [write_data turn.dat {x fa fb} {{0 0.2 0.1 0.5} {0.5 0.5 0.5 0} {0.5 0.5 0.5 0}}]
    refused [measure butterfly --data $path]
} -result 1

test butterfly-3.8 {unknown option} -body {
    refused [measure butterfly --data [step_butterfly step.dat 0.25 0.25] --vdd 0.5]
} -result 1
