package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join $::root scripts bench selftest.tcl]

proc refuses {script} {
    set caught [catch {uplevel 1 $script} message options]
    return [expr {$caught == 1 && [dict get $options -errorcode] eq {SELFTEST FAIL}}]
}

proc case_text {name} {
    return [selftest::read_file [case_file $name]]
}

proc bist_result {args} {
    set result [selftest::parse_bist [case_text bist_fail.out]]
    return [dict merge $result $args]
}

# SELF-TEST BENCH

test selftest-1.1 {a failing run read back} -body {
    selftest::parse_bist [case_text bist_fail.out]
} -result {verdict fail address 4 element 3 background 0 reads 160 writes 160 q_errors 0 pin_errors 0 cycles 321}

test selftest-1.2 {a run that timed out} -body {
    refuses {selftest::parse_bist [case_text bist_timeout.out]}
} -result 1

test selftest-1.3 {a result line cut short} -body {
    refuses {selftest::parse_bist [case_text bist_cut.out]}
} -result 1

test selftest-1.4 {no result line} -body {
    refuses {selftest::parse_bist "VCD info: dumpfile opened\n"}
} -result 1

test selftest-1.5 {an unknown address} -body {
    refuses {selftest::parse_bist [string map {address=4 address=x} [case_text bist_fail.out]]}
} -result 1

test selftest-1.6 {two result lines} -body {
    set text [case_text bist_fail.out]
    refuses {selftest::parse_bist $text$text}
} -result 1

test selftest-2.1 {the expected failure} -body {
    selftest::judge {verdict fail address 4 element 3 background 0} [bist_result]
} -result {}

test selftest-2.2 {a failure at another address} -body {
    selftest::judge {verdict fail address 12 element 3} [bist_result]
} -result {{address 4, expected 12}}

test selftest-2.3 {a fault that passes} -body {
    selftest::judge {verdict fail address 4} [bist_result verdict pass]
} -result {{verdict pass, expected fail}}

test selftest-2.4 {a good memory that fails} -body {
    selftest::judge {verdict pass} [bist_result]
} -result {{verdict fail, expected pass}}

test selftest-2.5 {the address of a pass is not judged} -body {
    selftest::judge {verdict pass} [bist_result verdict pass address 7]
} -result {}

test selftest-2.6 {an unknown verdict is wrong either way} -body {
    list [llength [selftest::judge {verdict pass} [bist_result verdict unknown]]] \
        [llength [selftest::judge {verdict fail} [bist_result verdict unknown]]]
} -result {1 1}

test selftest-2.7 {a missing write, a late read and a floating pin} -body {
    selftest::judge {verdict fail address 4} [bist_result writes 159 q_errors 2 pin_errors 1]
} -result {{159 writes, expected 160} {q_errors 2} {pin_errors 1}}

# RESET TEST

test selftest-3.1 {a clean reset} -body {
    selftest::parse_reset [case_text reset_clean.out]
} -result 0

test selftest-3.2 {a register without reset} -body {
    selftest::parse_reset [case_text reset_data.out]
} -result 2

test selftest-3.3 {no checks made} -body {
    refuses {selftest::parse_reset "reset unknown=0 checks=0\n"}
} -result 1

test selftest-3.4 {no reset line} -body {
    refuses {selftest::parse_reset "unknown output done with CLK stopped\n"}
} -result 1

# ROUTER

test selftest-4.1 {clean after the last iteration} -body {
    selftest::router_violations [case_text route_clean.out]
} -result 0

test selftest-4.2 {violations left by the last iteration} -body {
    selftest::router_violations [case_text route_open.out]
} -result 6

test selftest-4.3 {a log with no count} -body {
    refuses {selftest::router_violations [case_text route_none.out]}
} -result 1

# FLOW SETTINGS

test selftest-5.1 {corners and their libraries} -body {
    selftest::make_settings [case_text flow_settings.txt] {CORNERS SLOW_LIB_FILES FAST_LIB_FILES}
} -result {CORNERS {slow fast} SLOW_LIB_FILES /pdk/sky130_fd_sc_hd__ss_100C_1v60.lib FAST_LIB_FILES /pdk/sky130_fd_sc_hd__ff_n40C_1v95.lib}

test selftest-5.2 {a corner with no libraries} -body {
    refuses {selftest::make_settings [case_text flow_settings.txt] {CORNERS TYPICAL_LIB_FILES}}
} -result 1

test selftest-5.3 {a variable printed empty} -body {
    refuses {selftest::make_settings "CORNERS: \nSLOW_LIB_FILES: /pdk/slow.lib\n" {CORNERS}}
} -result 1

# SLACK

test selftest-6.1 {slow corner worse at both checks} -body {
    selftest::worst_slack [case_text slack_slow_worse.txt] {slow fast}
} -result {setup 3.4962 hold 0.0512}

test selftest-6.2 {fast corner worse at both checks} -body {
    selftest::worst_slack [case_text slack_fast_worse.txt] {slow fast}
} -result {setup -0.2500 hold 0.1115}

test selftest-6.3 {worst setup and hold at different corners} -body {
    set text [string map {"slow hold 0.4614" "slow hold 0.9000"} [case_text slack_fast_worse.txt]]
    selftest::worst_slack [string map {"fast setup -0.2500" "fast setup 5.2000"} $text] {slow fast}
} -result {setup 4.9310 hold 0.1115}

test selftest-6.4 {a corner that printed nothing} -body {
    refuses {selftest::worst_slack [case_text slack_no_fast.txt] {slow fast}}
} -result 1

test selftest-6.5 {a slack that is not a number} -body {
    refuses {selftest::worst_slack [case_text slack_unconstrained.txt] {slow fast}}
} -result 1

test selftest-6.6 {a corner that was not run} -body {
    refuses {selftest::worst_slack [case_text slack_slow_worse.txt] {slow fast typical}}
} -result 1

cleanupTests
