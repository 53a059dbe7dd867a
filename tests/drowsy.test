package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join $::root scripts bench selftest.tcl]

proc refuses {script} {
    set caught [catch {uplevel 1 $script} message options]
    return [expr {$caught == 1 && [dict get $options -errorcode] eq {SELFTEST FAIL}}]
}

set result_text "drowsy_tb.memory: DROWSY changed in an access at 27100.0 ns, word 12 unknown
drowsy stored=a5c3 held=a5c3 early=xxxx late=a5c3 woken=3c96 misused=xxxx
benches/bist/drowsy_tb.sv:97: \$finish called at 32000000 (1ps)
"

# Known answers of the bench at VRET = 0.4 V
set kept {stored a5c3 held a5c3 early xxxx late a5c3 woken 3c96 misused xxxx misuse_reports 1 vret_reports 0}

# The bench compiled with the model and run in Icarus, its output read back.
# A simulator that is missing or stops fails the test.
proc drowsy_run {args} {
    set binary [file join [temporaryDirectory] drowsy_tb.vvp]
    selftest::run iverilog -g2012 -Wall -Wno-timescale -s drowsy_tb {*}$args -o $binary \
        [file join $::root model woonap.sv] [file join $::root benches bist drowsy_tb.sv]
    return [selftest::parse_drowsy [selftest::run vvp -n $binary]]
}

# READING THE RESULT

test drowsy-1.1 {a whole result read back, with its report} -body {
    selftest::parse_drowsy $result_text
} -result $kept

test drowsy-1.2 {no output at all} -body {
    refuses {selftest::parse_drowsy ""}
} -result 1

test drowsy-1.3 {no result line} -body {
    refuses {selftest::parse_drowsy [regsub -line {^drowsy .*$} $result_text {}]}
} -result 1

test drowsy-1.4 {a result line cut short} -body {
    refuses {selftest::parse_drowsy [string map {" misused=xxxx" ""} $result_text]}
} -result 1

test drowsy-1.5 {a word that is not four hexadecimal digits} -body {
    list [refuses {selftest::parse_drowsy [string map {woken=3c96 woken=3g96} $result_text]}] \
        [refuses {selftest::parse_drowsy [string map {woken=3c96 woken=3c9} $result_text]}]
} -result {1 1}

test drowsy-1.6 {two result lines} -body {
    refuses {selftest::parse_drowsy $result_text$result_text}
} -result 1

test drowsy-1.7 {a word printed twice and another missing} -body {
    refuses {selftest::parse_drowsy [string map {early=xxxx late=xxxx} $result_text]}
} -result 1

test drowsy-1.8 {reports of drowsy mode below the lowest VRET counted} -body {
    set line "drowsy_tb.memory: drowsy mode at 10000.0 ns with VRET 0.350 V below 0.400 V, memory unknown\n"
    dict get [selftest::parse_drowsy $line$line$result_text] vret_reports
} -result 2

# THE MODEL IN ICARUS

test drowsy-2.1 {data kept, accesses in drowsy mode blocked, a read 1 us after DROWSY falls unknown and one 2 us after right} -body {
    drowsy_run
} -result $kept

test drowsy-2.2 {drowsy mode below the lowest VRET loses every word, and Q holds} -body {
    drowsy_run -Pdrowsy_tb.VRET=0.35
} -result {stored a5c3 held a5c3 early xxxx late xxxx woken xxxx misused xxxx misuse_reports 1 vret_reports 3}

cleanupTests
