source [file join [file dirname [info script]] wave.tcl]

set usage {usage: tclsh energy.tcl --from NS --to NS --reads N ?--data FILE? ?--vdd VOLTS? ?--vddh VOLTS?

Prints read_pj, the energy per read drawn from VDDL and VDDH together, and
read_vddl_pj and read_vddh_pj, the share of each rail. FILE is a transient
with the columns time, i_vddl and i_vddh (found by name), the currents drawn
by the macro from each rail, by default $SIGNOFF_DIR/energy.dat. The charge
from each rail is integrated from --from to --to, which must lie inside the
data, and its energy is divided by the N reads in that window. VDDL is --vdd
or $SIGNOFF_VDD, and VDDH is --vddh or $SIGNOFF_VDDH.}

proc read_count {options} {
    if {![dict exists $options reads]} {
        wave::fail "no --reads given, so the energy cannot be shared out"
    }
    set text [dict get $options reads]
    if {![regexp {^[0-9]+$} $text] || [scan $text %d] == 0} {
        wave::fail "--reads is '$text', not a positive whole number"
    }
    return [scan $text %d]
}

proc window_time {options name} {
    if {![dict exists $options $name]} {
        wave::fail "no --$name given"
    }
    return [wave::nanoseconds [dict get $options $name] --$name]
}

# MAIN

wave::main {
    set options [wave::options $argv $usage {data from to reads vdd vddh}]
    set start [window_time $options from]
    set stop [window_time $options to]
    if {$start >= $stop} {
        wave::fail "--from must come before --to"
    }
    set reads [read_count $options]
    set vdd [wave::voltage $options vdd SIGNOFF_VDD]
    set vddh [wave::voltage $options vddh SIGNOFF_VDDH]
    set wave [wave::read [wave::data_file $options energy.dat]]
    set times [wave::time $wave]

    set low [expr {$vdd * [wave::integral $times [wave::column $wave i_vddl] $start $stop] / $reads}]
    set high [expr {$vddh * [wave::integral $times [wave::column $wave i_vddh] $start $stop] / $reads}]

    # A bench that forgets to negate the source currents gives a negative
    # energy, which would pass any upper limit, so it is refused.
    if {$low + $high < 0} {
        wave::fail [format "energy per read is %.3f pJ, so the currents have the wrong sign" \
            [expr {1e12 * ($low + $high)}]]
    }
    wave::figure read_pj [expr {1e12 * ($low + $high)}]
    wave::figure read_vddl_pj [expr {1e12 * $low}]
    wave::figure read_vddh_pj [expr {1e12 * $high}]
}
