#!/usr/bin/env tclsh
# Usage: tclsh scripts/generate/ground_couplings.tcl [--keep FF] IN OUT
# Couplings under FF fF (default keep_fF) become their value to VSS on both
# nets, and each net's capacitors to VSS are lumped into one.

# Couplings of at least 0.25 fF stay couplings. With every coupling grounded
# the replica wordline's 0.35 fF kick on RBL halved and SAE fired early
# (access 4.7% short at sf 70 C, 10% at ff), and grounding the 0.28 fF
# wordline to QB couplings shortened write_ns by 11 to 15%. 0.25 fF lies in
# the gap between the drawn array's 0.22 and 0.28 fF groups.
set keep_fF 0.25

set ground VSS

proc fail {message} {
    puts stderr "ground_couplings: $message"
    exit 1
}

# A SPICE number with an optional scale factor, in farads. Empty if the text
# is not one.
proc spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> number scale]} {
        return ""
    }
    set value [expr {double($number)}]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# Logical lines of a netlist: {number text} with continuations joined, and
# blank lines dropped.
proc logical_lines {path} {
    if {![file isfile $path]} {
        fail "no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1]\n$line"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# Reads a flat netlist of one subcircuit. Returns a dict: head (lines up to
# and with .subckt), devices (lines inside), tail (.ends and after), ports,
# caps (list of {name net net farads}).
proc read_netlist {path} {
    global ground
    set head {}
    set devices {}
    set tail {}
    set caps {}
    set ports {}
    set state before
    foreach entry [logical_lines $path] {
        lassign $entry number line
        set where "$path:$number"
        set fields [regexp -all -inline {\S+} [string map {\n+ " "} $line]]
        set first [string tolower [lindex $fields 0]]
        set letter [string index $first 0]
        if {$letter eq "*"} {
            switch -- $state {
                before {lappend head $line}
                inside {lappend devices $line}
                after {lappend tail $line}
            }
            continue
        }
        switch -glob -- $state/$first {
            before/.subckt {
                set ports [lrange $fields 2 end]
                lappend head $line
                set state inside
            }
            inside/.ends {
                lappend tail $line
                set state after
            }
            */.subckt {
                fail "$where: a second .subckt; the netlist must be one flat subcircuit"
            }
            inside/c* {
                if {[llength $fields] != 4} {
                    fail "$where: cannot read capacitor '$line' (want NAME NET NET VALUE)"
                }
                lassign $fields name a b text
                set value [spice_value $text]
                if {$value eq ""} {
                    fail "$where: cannot read the value '$text' of $name"
                }
                if {$value < 0} {
                    fail "$where: $name is negative ($text), so the capacitance cannot add up"
                }
                if {[string equal -nocase $a $b]} {
                    fail "$where: $name joins $a to itself"
                }
                lappend caps [list $name $a $b $value]
            }
            inside/[xmdqr]* {
                lappend devices $line
            }
            default {
                fail "$where: cannot read '$line'"
            }
        }
    }
    if {$state eq "before"} {
        fail "$path: no .subckt"
    }
    if {$state eq "inside"} {
        fail "$path: .subckt has no .ends"
    }
    if {[lsearch -exact -nocase $ports $ground] < 0} {
        fail "$path: $ground is not a port of the subcircuit"
    }
    if {[llength $caps] == 0} {
        fail "$path: no capacitor to merge"
    }
    return [dict create head $head devices $devices tail $tail ports $ports caps $caps]
}

# Capacitance seen by each net (lower-case name -> farads), ground left out.
proc net_totals {caps} {
    global ground
    set totals [dict create]
    foreach cap $caps {
        lassign $cap name a b value
        foreach net [list $a $b] {
            set key [string tolower $net]
            if {![string equal -nocase $net $ground]} {
                set sum [expr {[dict exists $totals $key] ? [dict get $totals $key] : 0.0}]
                dict set totals $key [expr {$sum + $value}]
            }
        }
    }
    return $totals
}

proc total {caps} {
    set sum 0.0
    foreach cap $caps {
        set sum [expr {$sum + [lindex $cap 3]}]
    }
    return $sum
}

proc fF {farads} {
    return [format %.2f [expr {$farads * 1e15}]]
}

# ARGUMENTS

set files {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    if {$arg eq "--keep"} {
        incr i
        set keep_fF [lindex $argv $i]
        if {![string is double -strict $keep_fF] || $keep_fF < 0} {
            fail "--keep wants a number of fF, not '$keep_fF'"
        }
    } else {
        lappend files $arg
    }
}
if {[llength $files] != 2} {
    puts stderr "usage: ground_couplings.tcl \[--keep FF\] IN OUT"
    exit 2
}
lassign $files in out
if {[file normalize $in] eq [file normalize $out]} {
    fail "IN and OUT are the same file $in"
}
# A failed run leaves no netlist from an earlier one behind.
file delete $out
# A value written at the threshold itself counts as at it, whatever its rounding.
set keep [expr {$keep_fF * 1e-15 * (1 - 1e-9)}]

# MERGING

set netlist [read_netlist $in]
set caps [dict get $netlist caps]

# Each net's capacitance to ground under its first spelling, and the kept
# couplings.
set to_ground [dict create]
set spelling [dict create]
set kept {}
foreach cap $caps {
    lassign $cap name a b value
    foreach net [list $a $b] {
        if {![dict exists $spelling [string tolower $net]]} {
            dict set spelling [string tolower $net] $net
        }
    }
    set a_ground [string equal -nocase $a $ground]
    set b_ground [string equal -nocase $b $ground]
    if {$a_ground || $b_ground} {
        set nets [list [expr {$a_ground ? $b : $a}]]
    } elseif {$value >= $keep} {
        lappend kept $cap
        continue
    } else {
        set nets [list $a $b]
    }
    foreach net $nets {
        set key [string tolower $net]
        if {![dict exists $to_ground $key]} {
            dict set to_ground $key 0.0
        }
        dict set to_ground $key [expr {[dict get $to_ground $key] + $value}]
    }
}

set written {}
set lines {}
set count 0
foreach cap [lsort -index 3 -real -decreasing $kept] {
    lassign $cap - a b value
    set name Ck[incr count]
    lappend lines [format "%s %s %s %.9e" $name $a $b $value]
    lappend written [list $name $a $b $value]
}
set count 0
foreach key [lsort -dictionary [dict keys $to_ground]] {
    set value [dict get $to_ground $key]
    if {$value == 0} {
        continue
    }
    set name Cg[incr count]
    set net [dict get $spelling $key]
    lappend lines [format "%s %s %s %.9e" $name $net $ground $value]
    lappend written [list $name $net $ground $value]
}

# Written beside OUT and renamed only once the checks pass, so that a failed
# run leaves no netlist for signoff to pick up.
set partial $out.partial
set channel [open $partial w]
foreach line [dict get $netlist head] {
    if {[string match -nocase .subckt* $line]} {
        set which [expr {$keep_fF == Inf ? "Every coupling" : "Every coupling under $keep_fF fF"}]
        puts $channel "* $which merged to $ground on both its nets, and each net's capacitors"
        puts $channel "* to $ground lumped into one, by scripts/generate/ground_couplings.tcl from $in"
    }
    puts $channel $line
}
foreach line [dict get $netlist devices] {
    puts $channel $line
}
foreach line $lines {
    puts $channel $line
}
foreach line [dict get $netlist tail] {
    puts $channel $line
}
close $channel

# CHECKS on the file as written: the same devices, every net the same
# capacitance, and the total grown by exactly the couplings moved to ground.

proc fail_written {message} {
    global partial
    file delete $partial
    fail $message
}

set again [read_netlist $partial]
if {[dict get $again devices] ne [dict get $netlist devices] || [dict get $again ports] ne [dict get $netlist ports]} {
    fail_written "$out: the ports or devices differ from $in"
}
set before [net_totals $caps]
set after [net_totals [dict get $again caps]]
if {[lsort [dict keys $before]] ne [lsort [dict keys $after]]} {
    fail_written "$out: the nets with capacitance differ from $in"
}
dict for {net value} $before {
    set other [dict get $after $net]
    if {abs($other - $value) > 1e-6 * $value + 1e-21} {
        fail_written "$out: net [dict get $spelling $net] has [fF $other] fF against [fF $value] fF in $in"
    }
}
set total_before [total $caps]
set total_after [total [dict get $again caps]]
set grounded 0.0
set in_ground 0.0
foreach cap $caps {
    lassign $cap name a b value
    if {[string equal -nocase $a $ground] || [string equal -nocase $b $ground]} {
        set in_ground [expr {$in_ground + $value}]
    } elseif {$value < $keep} {
        set grounded [expr {$grounded + $value}]
    }
}
set expected [expr {$total_before + $grounded}]
if {abs($total_after - $expected) > 1e-6 * $expected} {
    fail_written "$out: total [fF $total_after] fF, expected [fF $expected] fF"
}

file rename -force $partial $out

puts "capacitance before: [fF $total_before] fF in [llength $caps] capacitors ([fF $in_ground] fF to $ground, [fF [expr {$total_before - $in_ground}]] fF of couplings)"
puts "capacitance after: [fF $total_after] fF in [llength $written] capacitors ([llength $kept] couplings of $keep_fF fF or more kept, [fF [total $kept]] fF)"
