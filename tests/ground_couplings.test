package require tcltest 2.5
namespace import -force ::tcltest::*

# Runs scripts/generate/ground_couplings.tcl on IN with the given options and returns
# a dict of status, stdout, stderr and, when it wrote one, the netlist.
proc ground {in args} {
    set dir [temporaryDirectory]
    set out [file join $dir grounded.spice]
    set stdout [file join $dir ground_stdout.txt]
    set stderr [file join $dir ground_stderr.txt]
    file delete $out
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts generate ground_couplings.tcl] \
            {*}$args $in $out >$stdout 2>$stderr} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status [lindex $code 2]
    }
    set result [dict create status $status netlist ""]
    foreach {key path} [list stdout $stdout stderr $stderr] {
        dict set result $key [string trim [text_of $path]]
    }
    if {[file exists $out]} {
        dict set result netlist [text_of $out]
    }
    return $result
}

proc text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The capacitors of a written netlist as {NET NET fF} with the two nets in
# sorted order, sorted, with values rounded to 0.001 fF.
proc capacitors {result} {
    if {[dict get $result status] != 0} {
        return -code error "exit status [dict get $result status]: [dict get $result stderr]"
    }
    set caps {}
    foreach line [split [dict get $result netlist] \n] {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> a b value]} {
            lappend caps [list {*}[lsort [list $a $b]] [format %.3f [expr {$value * 1e15}]]]
        }
    }
    return [lsort $caps]
}

proc lines_not_capacitors {text} {
    return [lsearch -all -inline -not -regexp [split $text \n] {^[Cc]|^\*}]
}

# A garbled copy of the small netlist, with FROM replaced by TO.
proc garbled {from to} {
    set text [text_of [case_file ground_small.spice]]
    if {[string first $from $text] < 0} {
        error "garbled: '$from' is not in the case"
    }
    return [write_file garbled.spice [string map [list $from $to] $text]]
}

# KNOWN ANSWERS
# By hand: A has 1 + 0.5 fF to VSS, B 3 fF, VDD 1.5 fF; A-B couple by 0.2 fF
# and B-VDD by 4 fF. Before: 6.0 fF to VSS and 4.2 fF of couplings, 10.2 fF.

test ground-1.1 {every coupling goes to VSS on both nets, each net lumped into one} -body {
    capacitors [ground [case_file ground_small.spice] --keep Inf]
} -result {{A VSS 1.700} {B VSS 7.200} {VDD VSS 5.500}}

test ground-1.2 {totals before and after, the couplings counted twice after} -body {
    dict get [ground [case_file ground_small.spice] --keep Inf] stdout
} -result {capacitance before: 10.20 fF in 6 capacitors (6.00 fF to VSS, 4.20 fF of couplings)
capacitance after: 14.40 fF in 3 capacitors (0 couplings of Inf fF or more kept, 0.00 fF)}

test ground-1.3 {by default a coupling of 0.25 fF or more stays, a smaller one goes to ground} -body {
    capacitors [ground [case_file ground_small.spice]]
} -result {{A VSS 1.700} {B VDD 4.000} {B VSS 3.200} {VDD VSS 1.500}}

test ground-1.4 {the default threshold's totals} -body {
    lindex [split [dict get [ground [case_file ground_small.spice]] stdout] \n] 1
} -result {capacitance after: 10.40 fF in 4 capacitors (1 couplings of 0.25 fF or more kept, 4.00 fF)}

test ground-1.5 {a coupling at the threshold stays, and with both kept nothing moves} -body {
    list [capacitors [ground [case_file ground_small.spice] --keep 4]] \
        [capacitors [ground [case_file ground_small.spice] --keep 0.2]]
} -result {{{A VSS 1.700} {B VDD 4.000} {B VSS 3.200} {VDD VSS 1.500}} {{A B 0.200} {A VSS 1.500} {B VDD 4.000} {B VSS 3.000} {VDD VSS 1.500}}}

test ground-1.6 {the subcircuit line and devices are kept as they were, continuation and all} -body {
    set before [lines_not_capacitors [text_of [case_file ground_small.spice]]]
    set after [lines_not_capacitors [dict get [ground [case_file ground_small.spice]] netlist]]
    expr {$before eq $after && [llength $after] == 6}
} -result 1

test ground-1.7 {a written netlist grounds to itself} -body {
    set first [ground [case_file ground_small.spice] --keep Inf]
    set again [ground [write_file first.spice [dict get $first netlist]] --keep Inf]
    expr {[capacitors $again] eq [capacitors $first]}
} -result 1

test ground-1.8 {the written header names the script by its own path} -body {
    set header [lsearch -inline -regexp [split [dict get [ground [case_file ground_small.spice]] netlist] \n] {^\*.* by \S+\.tcl}]
    regexp {by (\S+\.tcl)} $header -> script
    file exists [file join $::root $script]
} -result 1

test ground-1.9 {a net and the ground spelled in another case are the same nets} -body {
    capacitors [ground [garbled "C3 VSS B 3e-15" "C3 vss b 3e-15"] --keep Inf]
} -result {{A VSS 1.700} {B VSS 7.200} {VDD VSS 5.500}}

# REFUSED INPUT

proc refused_by {result pattern} {
    return [expr {[dict get $result status] != 0 && [dict get $result stdout] eq ""
        && [string match $pattern [dict get $result stderr]] && [dict get $result netlist] eq ""}]
}

test ground-2.1 {a missing file fails} -body {
    refused_by [ground [file join [temporaryDirectory] none.spice]] {ground_couplings: no netlist *none.spice}
} -result 1

test ground-2.2 {a capacitor without a value fails} -body {
    refused_by [ground [garbled "C3 VSS B 3e-15" "C3 VSS B"]] {ground_couplings: *garbled.spice:10: cannot read capacitor*}
} -result 1

test ground-2.3 {a value that is no SPICE number fails} -body {
    refused_by [ground [garbled "C4 B VDD 4f" "C4 B VDD 4fx"]] {ground_couplings: *:11: cannot read the value '4fx' of C4}
} -result 1

test ground-2.4 {a line that is no device, capacitor or card fails} -body {
    refused_by [ground [garbled "C5 VDD" "%%5 VDD"]] {ground_couplings: *:12: cannot read '%%5 VDD*}
} -result 1

test ground-2.5 {a negative capacitor cannot add up} -body {
    refused_by [ground [garbled "C1 A VSS 1e-15" "C1 A VSS -1e-15"]] {ground_couplings: *:8: C1 is negative*}
} -result 1

test ground-2.6 {a netlist with no .ends fails} -body {
    refused_by [ground [garbled ".ends small" ""]] {ground_couplings: *: .subckt has no .ends}
} -result 1

test ground-2.7 {a netlist without the ground net as a port fails} -body {
    refused_by [ground [garbled "B VDD VSS\n" "B VDD GND\n"]] {ground_couplings: *: VSS is not a port of the subcircuit}
} -result 1

test ground-2.8 {a threshold that is no number fails} -body {
    refused_by [ground [case_file ground_small.spice] --keep big] {ground_couplings: --keep wants a number*}
} -result 1

test ground-2.9 {a failed run leaves no netlist of an earlier run} -body {
    set out [file join [temporaryDirectory] grounded.spice]
    set earlier [ground [case_file ground_small.spice]]
    set channel [open $out w]
    puts $channel [dict get $earlier netlist]
    close $channel
    exec [info nameofexecutable] [file join $::root scripts generate ground_couplings.tcl] \
        [garbled "C3 VSS B 3e-15" "C3 VSS B"] $out 2>@1
} -returnCodes error -match glob -result {ground_couplings: *cannot read capacitor*}

test ground-2.10 {and the netlist is gone} -body {
    file exists [file join [temporaryDirectory] grounded.spice]
} -result 0

foreach name {grounded.spice ground_stdout.txt ground_stderr.txt garbled.spice first.spice} {
    file delete [file join [temporaryDirectory] $name]
}
cleanupTests
