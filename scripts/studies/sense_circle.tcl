#!/usr/bin/env tclsh
# The column bench at five points of the joint 4 sigma circle, without
# mismatch, at ss 0 C, tt 27 C and fs 70 C on 0.5 V: the read cell's pass gate
# weak by pg sigma (its wordline 21.7 mV a sigma low) and the sense
# amplifier's offset against the read by os of its sigmas (the bitline that
# must stay high precharged that much low). Every point must read.
# Usage: tclsh scripts/studies/sense_circle.tcl ?--jobs N?
# Writes build/study/sense_circle/table.md and prints it; exits 1 when a point
# fails to read or a run fails.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts lib files.tcl]
source [file join $root scripts lib runs.tcl]

if {[catch {runs::jobs_option $argv 4} jobs]} {
    puts stderr "usage: sense_circle.tcl ?--jobs N? ($jobs)"
    exit 2
}

set conditions {ss 0 0.5 1.62 tt 27 0.5 1.8 fs 70 0.5 1.98}
set points {{4 0} {3.5 1.9} {3 2.6} {2 3.5} {0 4}}
set pass_gate_sigma_mv 21.7
# Offset sigma of the sense amplifier, the largest of the three conditions in
# the run of scripts/studies/sense_offset.tcl recorded in doc/design_notes.md
set offset_sigma_mv 10.97

set deck [files::read_file [file join $root benches column.sp]]
set pattern {(?n)^\.param wl_weak_mv=\S+ offset_mv=\S+$}
if {[llength [regexp -all -inline $pattern $deck]] != 1} {
    puts stderr "sense_circle: benches/column.sp has no single '.param wl_weak_mv=... offset_mv=...' line"
    exit 1
}
if {[catch {runs::leaf_design $root scripts/studies/sense_circle.tcl} design]} {
    puts stderr "sense_circle: $design"
    exit 1
}

set base [file join $root build study sense_circle]
file delete -force $base
set runs {}
foreach {process temperature vddl vddh} $conditions {
    foreach point $points {
        lassign $point pg os
        set wl_mv [format %.1f [expr {$pg * $pass_gate_sigma_mv}]]
        set os_mv [format %.1f [expr {$os * $offset_sigma_mv}]]
        set folder [file join $base ${process}_${temperature}_pg${pg}_os$os]
        file mkdir $folder
        set header [exec [info nameofexecutable] [file join $root scripts lib header.tcl] $process $temperature $vddl $vddh]
        files::write_file [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\n"
        files::write_file [file join $folder design.spice] $design
        set text [regsub $pattern $deck ".param wl_weak_mv=$wl_mv offset_mv=$os_mv"]
        # The deck runs from its own folder here, so its includes are made absolute.
        set text [regsub -all -line {^\.include (\S+)$} $text ".include [file join $root benches]/\\1"]
        # The bench's title line stays first; models and cells follow it.
        set first [string first \n $text]
        files::write_file [file join $folder deck.sp] \
            "[string range $text 0 $first]$header\n.include design.spice\n[string range $text [expr {$first + 1}] end]"
        lappend runs [list $process $temperature $vddl $pg $os $wl_mv $os_mv $folder]
    }
}
if {[catch {runs::run_decks [lmap run $runs {lindex $run end}] $jobs} message]} {
    puts stderr "sense_circle: $message"
    exit 1
}

set lines [list "Column bench at the joint 4 sigma circle without mismatch, pass gate sigma $pass_gate_sigma_mv mV, offset sigma $offset_sigma_mv mV (scripts/studies/sense_circle.tcl, schematic)" ""]
lappend lines "| Condition | Pass gate (sigma) | Offset (sigma) | Wordline low (mV) | Offset (mV) | Errors | Smallest split at SAE (mV) |" \
    "|---|---|---|---|---|---|---|"
set failed 0
foreach run $runs {
    lassign $run process temperature vddl pg os wl_mv os_mv folder
    set errors ?
    set split ?
    if {[catch {exec [info nameofexecutable] [file join $root scripts bench measure column_check.tcl] \
            --expect {1 0 1 0} --data [file join $folder column.dat] --vdd $vddl} output]} {
        puts stderr "sense_circle: $folder: $output"
        set failed 1
    } else {
        regexp -line {^errors = (\S+)$} $output - errors
        regexp -line {^split_mv = (\S+)$} $output - split
        if {$errors ne "0"} {
            set failed 1
        }
    }
    lappend lines "| $process $temperature C $vddl V | $pg | $os | $wl_mv | $os_mv | $errors | $split |"
}
set table [join $lines \n]
files::write_file [file join $base table.md] "$table\n"
puts $table
exit $failed
