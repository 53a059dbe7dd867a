#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts bench selftest.tcl]

# READ TIMINGS
# T_SAE_NS of the model. 216.9, its default from the ss corner, gives a read
# access of about 502 ns, and 680 about 965 ns, just inside the 1 us limit.
set timings {216.9 680}

# MEMORY CASES
# name, plusargs of benches/bist/bist_tb.sv, expected outcome. Words are
# preset to {4{W}} ^ 0x5A5A before reset, and the solid background runs
# first, so the expected first failure follows from the March C- order.
# Only a descending element catches rise_sets_lower (at M3), and only the
# checkerboard catches neighbour_state.
set cases {
    good {} {verdict pass}
    stuck_at_0 {+fault=stuck +word=0 +bit=0 +value=0}
        {verdict fail address 0 element 2 background 0}
    stuck_at_1 {+fault=stuck +word=15 +bit=15 +value=1}
        {verdict fail address 15 element 1 background 0}
    no_rise {+fault=transition +word=5 +bit=9 +value=1}
        {verdict fail address 5 element 2 background 0}
    no_fall {+fault=transition +word=11 +bit=0 +value=0}
        {verdict fail address 11 element 1 background 0}
    two_addresses_one_word {+fault=alias +word=6 +other_word=13}
        {verdict fail address 13 element 1 background 0}
    address_without_word {+fault=no_word +word=9}
        {verdict fail address 9 element 1 background 0}
    rise_inverts_upper {+fault=invert +word=9 +bit=0 +other_word=3 +other_bit=0 +trigger=1}
        {verdict fail address 9 element 1 background 0}
    fall_inverts_lower {+fault=invert +word=1 +bit=3 +other_word=14 +other_bit=3 +trigger=0}
        {verdict fail address 1 element 3 background 0}
    rise_sets_lower {+fault=force +word=4 +bit=7 +other_word=12 +other_bit=7 +trigger=1 +value=1}
        {verdict fail address 4 element 3 background 0}
    fall_clears_upper {+fault=force +word=10 +bit=15 +other_word=2 +other_bit=15 +trigger=0 +value=0}
        {verdict fail address 10 element 2 background 0}
    neighbour_state {+fault=state +word=6 +bit=3 +other_word=6 +other_bit=2 +trigger=1 +value=1}
        {verdict fail address 6 element 1 background 1}
}

# RUN FOLDER
set work [selftest::work_folder $root bist]

set sources [list \
    [file join $root model woonap.sv] \
    [file join $root rtl woonap_bist.sv] \
    [file join $root benches bist bist_tb.sv]]

if {[catch {
    foreach timing $timings {
        selftest::run iverilog -g2012 -Wall -Wno-timescale -s bist_tb \
            -P bist_tb.T_SAE_NS=$timing -o [file join $work bist_$timing.vvp] {*}$sources
    }

    set failures 0
    foreach timing $timings {
        foreach {name plusargs expected} $cases {
            set output [selftest::run vvp -n [file join $work bist_$timing.vvp] {*}$plusargs]
            files::write_file [file join $work $name.$timing.log] $output\n

            set result [selftest::parse_bist $output]
            set reasons [selftest::judge $expected $result]
            if {[llength $reasons] > 0} {
                incr failures
                set status "WRONG: [join $reasons {, }]"
            } else {
                set status right
            }
            puts [format "%-24s %4s ns  %-4s at %2d element %d background %d  %s" $name $timing \
                [dict get $result verdict] [dict get $result address] [dict get $result element] \
                [dict get $result background] $status]
        }
    }
} message]} {
    puts stderr "bist_bench: $message"
    exit 1
}

puts "failures = $failures"
