source [file join [file dirname [info script]] wave.tcl]

set usage {usage: tclsh standby.tcl --check "T_NS VALUE" ... ?--data FILE? ?--vddh VOLTS?

Prints errors, the wrong bits of Q over every --check. Each --check reads Q
at T_NS, a bit being 1 above VDDH/2, and compares it with VALUE (decimal or
0x hexadecimal). FILE is a transient with the columns time and q0 to q15
(found by name), by default $SIGNOFF_DIR/standby.dat. VDDH is --vddh or
$SIGNOFF_VDDH. The standby current itself is measured inside the deck.}

set bits 16

proc checks {options} {
    global bits
    set checks {}
    if {![dict exists $options check]} {
        wave::fail "no --check given"
    }
    foreach text [dict get $options check] {
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] != 2} {
            wave::fail "--check '$text' is not 'T_NS VALUE'"
        }
        lassign $fields time word
        set value [wave::integer $word]
        if {$value eq ""} {
            wave::fail "--check value '$word' is not a decimal or 0x number"
        }
        if {$value >= (1 << $bits)} {
            wave::fail "--check value $word does not fit in $bits bits"
        }
        lappend checks [list [wave::nanoseconds $time "--check time"] $value]
    }
    return $checks
}

# MAIN

wave::main {
    set options [wave::options $argv $usage {data vddh} {check}]
    set checks [checks $options]
    set vddh [wave::voltage $options vddh SIGNOFF_VDDH]
    set wave [wave::read [wave::data_file $options standby.dat]]
    set times [wave::time $wave]
    for {set b 0} {$b < $bits} {incr b} {
        set q($b) [wave::column $wave q$b]
    }

    set errors 0
    foreach check $checks {
        lassign $check t expected
        set word 0
        for {set b 0} {$b < $bits} {incr b} {
            if {[wave::at $times $q($b) $t] > $vddh / 2.0} {
                set word [expr {$word | (1 << $b)}]
            }
        }
        set wrong [expr {$word ^ $expected}]
        if {$wrong != 0} {
            wave::note [format "Q at %g ns is 0x%04x, not 0x%04x" [expr {1e9 * $t}] $word $expected]
        }
        for {set b 0} {$b < $bits} {incr b} {
            incr errors [expr {($wrong >> $b) & 1}]
        }
    }
    wave::figure errors $errors %d
}
