source [file join [file dirname [info script]] wave.tcl]

set usage {usage: tclsh column_check.tcl --expect "BIT ..." ?--data FILE? ?--vdd VOLTS?

Prints errors and split_mv for a column read. FILE is a transient with the
columns time, sae, bl, blb and dl (found by name), by default
$SIGNOFF_DIR/column.dat. Each rise of sae through VDDL/2 is one read, checked
in order against the bits of --expect. VDDL is --vdd or $SIGNOFF_VDD.

errors counts every read whose dl, taken at the next fall of sae, differs
from its bit, every expected read without a sae pulse and every sae pulse
beyond the expected reads. split_mv is the smallest bitline split at the
rise of sae, positive in the direction of the expected bit, and is printed
only when every expected read had its pulse.}

proc expected_bits {options} {
    if {![dict exists $options expect]} {
        wave::fail "no --expect given, so the bits read are unknown"
    }
    set bits [dict get $options expect]
    if {[llength $bits] == 0 || [lsearch -all -inline -not -regexp $bits {^[01]$}] ne {}} {
        wave::fail "--expect must be a list of bits 0 and 1, not '$bits'"
    }
    return $bits
}

# MAIN

wave::main {
    set options [wave::options $argv $usage {data expect vdd}]
    set bits [expected_bits $options]
    set vdd [wave::voltage $options vdd SIGNOFF_VDD]
    set wave [wave::read [wave::data_file $options column.dat]]
    set times [wave::time $wave]
    set sae [wave::column $wave sae]
    set bl [wave::column $wave bl]
    set blb [wave::column $wave blb]
    set dl [wave::column $wave dl]
    set half [expr {$vdd / 2.0}]

    set reads [wave::crossings $times $sae $half rise]
    set errors 0
    set splits {}
    foreach bit $bits start $reads {
        if {$bit eq {}} {
            wave::note "sae fires at [format %g $start] s with no read expected"
            incr errors
            continue
        }
        if {$start eq {}} {
            incr errors
            continue
        }
        set split [expr {[wave::at $times $bl $start] - [wave::at $times $blb $start]}]
        lappend splits [expr {$bit ? $split : -$split}]

        set end [wave::first_crossing $times $sae $half fall $start]
        if {$end eq {}} {
            set end [lindex $times end]
        }
        set read [expr {[wave::at $times $dl $end] > $half}]
        if {$read != $bit} {
            incr errors
        }
    }

    if {[llength $reads] < [llength $bits]} {
        wave::note "[llength $bits] reads expected and sae fires [llength $reads] times, so split_mv is not measured"
    }
    wave::figure errors $errors %d
    if {[llength $reads] >= [llength $bits]} {
        wave::figure split_mv [expr {1000.0 * [tcl::mathfunc::min {*}$splits]}]
    }
}
