source [file join [file dirname [info script]] wave.tcl]

set usage {usage: tclsh standby.tcl --window "FROM_NS TO_NS" ... ?--check "T_NS VALUE" ...? ?--data FILE? ?--vddh VOLTS?

Prints idd_ua, the largest standby current drawn from VDDL and VDDH together,
and idd_window1_ua, idd_window2_ua and so on for each --window in the order
given. The current of a window is the average of i_vddl + i_vddh from FROM_NS
to TO_NS. FILE is a transient with the columns time, i_vddl, i_vddh and q0 to
q15 (found by name), by default $SIGNOFF_DIR/standby.dat. VDDH is --vddh or
$SIGNOFF_VDDH.

Each --check reads Q at T_NS, a bit being 1 above VDDH/2, and compares it
with VALUE (decimal or 0x hexadecimal). errors counts the wrong bits over all
checks, and is left out, with a note on stderr, when no check is given.}

set bits 16

proc windows {options} {
    if {![dict exists $options window]} {
        wave::fail "no --window given"
    }
    set windows {}
    foreach text [dict get $options window] {
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] != 2} {
            wave::fail "--window '$text' is not 'FROM_NS TO_NS'"
        }
        lassign $fields from to
        set start [wave::nanoseconds $from "--window start"]
        set stop [wave::nanoseconds $to "--window end"]
        if {$start >= $stop} {
            wave::fail "--window '$text' does not end after it starts"
        }
        lappend windows [list $start $stop]
    }
    return $windows
}

proc checks {options} {
    global bits
    set checks {}
    if {![dict exists $options check]} {
        return $checks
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
    set options [wave::options $argv $usage {data vddh} {window check}]
    set windows [windows $options]
    set checks [checks $options]
    set vddh [wave::voltage $options vddh SIGNOFF_VDDH]
    set wave [wave::read [wave::data_file $options standby.dat]]
    set times [wave::time $wave]

    # Supply current
    set total [lmap low [wave::column $wave i_vddl] high [wave::column $wave i_vddh] {
        expr {$low + $high}
    }]
    set averages {}
    set k 0
    foreach window $windows {
        incr k
        set average [wave::average $times $total {*}$window]
        if {$average < 0} {
            wave::fail [format "window %d draws %.3f uA, so the currents have the wrong sign" \
                $k [expr {1e6 * $average}]]
        }
        lappend averages $average
    }

    # Outputs
    if {[llength $checks] > 0} {
        for {set b 0} {$b < $bits} {incr b} {
            set q($b) [wave::column $wave q$b]
        }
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

    wave::figure idd_ua [expr {1e6 * [tcl::mathfunc::max {*}$averages]}]
    set k 0
    foreach average $averages {
        incr k
        wave::figure idd_window${k}_ua [expr {1e6 * $average}]
    }
    if {[llength $checks] > 0} {
        wave::figure errors $errors %d
    } else {
        wave::note "no --check given, so errors is not measured"
    }
}
