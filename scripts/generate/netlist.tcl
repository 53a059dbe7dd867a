#!/usr/bin/env tclsh
# Netlist every xschem leaf cell into build/netlist, one subcircuit a file.
# Usage: tclsh scripts/generate/netlist.tcl ?CELL ...?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set out [file join $root build netlist]
file mkdir $out

# xschem exits 1 with no netlist when HOME has no .xschem
if {[info exists ::env(HOME)] && $::env(HOME) ne ""} {
    file mkdir [file join $::env(HOME) .xschem]
}

set cells $argv
if {[llength $cells] == 0} {
    foreach sch [lsort [glob -directory [file join $root xschem] *.sch]] {
        lappend cells [file rootname [file tail $sch]]
    }
}

set failed 0
foreach cell $cells {
    set sch [file join $root xschem $cell.sch]
    set netlist [file join $out $cell.spice]
    file delete $netlist
    if {[catch {exec xschem --rcfile [file join $root xschem xschemrc] -n -s -q -x \
            --tcl {set undo_type memory} -o $out -N $cell.spice $sch 2>@1} log]} {
        puts stderr "netlist: xschem failed on $cell\n$log"
    }
    if {![file exists $netlist] || [file size $netlist] == 0} {
        puts stderr "netlist: no netlist for $cell"
        incr failed
        continue
    }
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    if {![regexp -line "^\\.subckt $cell " $text]} {
        puts stderr "netlist: $cell.spice has no .subckt $cell"
        incr failed
    }
}
exit [expr {$failed > 0}]
