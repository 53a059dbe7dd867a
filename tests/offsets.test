package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join $::root scripts lib offsets.tcl]

# A decision list that turns between the fourth and fifth of nine splits
set splits {-8 -6 -4 -2 0 2 4 6 8}

test offsets-1.1 {a clean turn gives the midpoint between the last 0 and the first 1} -body {
    offsets::from_decisions $splits {0 0 0 0 1 1 1 1 1}
} -result -1.0

test offsets-1.2 {a turn high in the staircase gives a positive offset, not its mirror} -body {
    offsets::from_decisions $splits {0 0 0 0 0 0 0 1 1}
} -result 5.0

test offsets-1.3 {a noisy turn counts its 0s} -body {
    offsets::from_decisions $splits {0 0 0 1 0 1 1 1 1}
} -result -1.0

test offsets-1.4 {the step size scales the offset} -body {
    offsets::from_decisions {-4 -3 -2 -1 0 1 2 3 4} {0 0 0 0 1 1 1 1 1}
} -result -0.5

test offsets-2.1 {decisions upside down fail} -body {
    offsets::from_decisions $splits {1 1 1 1 0 0 0 0 0}
} -returnCodes error -match glob -result {*no turn inside the staircase*}

test offsets-2.2 {a site that never turns fails} -body {
    offsets::from_decisions $splits {0 0 0 0 0 0 0 0 0}
} -returnCodes error -match glob -result {*no turn*}

test offsets-2.3 {fewer decisions than splits fail} -body {
    offsets::from_decisions $splits {0 0 1 1}
} -returnCodes error -match glob -result {*4 decisions for 9 steps*}

test offsets-2.4 {a garbled decision fails} -body {
    offsets::from_decisions $splits {0 0 0 0 x 1 1 1 1}
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test offsets-2.5 {unequal steps fail} -body {
    offsets::from_decisions {-8 -6 -4 0 2} {0 0 1 1 1}
} -returnCodes error -match glob -result {*not equally spaced*}

test offsets-3.1 {decisions are read against half of vdd} -body {
    offsets::read_decisions "d0_0 = 1.0e-03\nd0_1                =  4.9e-01\nd1_0 = 2.4e-01\nd1_1 = 2.6e-01\n" 2 2 0.5
} -result {{0 1} {0 1}}

test offsets-3.2 {a missing decision fails and names the site and step} -body {
    offsets::read_decisions "d0_0 = 0\nd0_1 = 0.5\nd1_0 = 0\n" 2 2 0.5
} -returnCodes error -match glob -result {*site 1 at step 1*}

test offsets-3.3 {a garbled value fails} -body {
    offsets::read_decisions "d0_0 = 0\nd0_1 = nan(x)\n" 1 2 0.5
} -returnCodes error -match glob -result {*unreadable value*}

test offsets-4.1 {statistics of a known list} -body {
    set s [offsets::statistics {1 2 3 4}]
    list [dict get $s n] [dict get $s mean] [format %.4f [dict get $s sigma]] [dict get $s min] [dict get $s max]
} -result {4 2.5 1.2910 1 4}

test offsets-4.2 {lowest and highest in both orders} -body {
    list [dict get [offsets::statistics {-3 5}] min] [dict get [offsets::statistics {5 -3}] min] \
        [dict get [offsets::statistics {-3 5}] max] [dict get [offsets::statistics {5 -3}] max]
} -result {-3 -3 5 5}

test offsets-4.3 {one sample is too few} -body {
    offsets::statistics {2}
} -returnCodes error -match glob -result {*at least 2*}

cleanupTests
