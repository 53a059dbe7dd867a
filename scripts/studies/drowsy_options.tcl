#!/usr/bin/env tclsh
# Drowsy mode options at every corner: one column on VRET with its generator
# kept or cut and its bitlines held by precharge or floating, outside signoff.
# Usage: tclsh scripts/studies/drowsy_options.tcl ?--jobs N? ?--vret V?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts lib runs.tcl]
source [file join $root scripts lib tables.tcl]

set jobs 2
set vret 0.4
foreach {flag value} $argv {
    switch -- $flag {
        --jobs {set jobs $value}
        --vret {set vret $value}
        default {
            puts stderr "usage: drowsy_options.tcl ?--jobs N? ?--vret V?"
            exit 2
        }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1 || ![string is double -strict $vret]} {
    puts stderr "usage: drowsy_options.tcl ?--jobs N? ?--vret V?"
    exit 2
}

set options {
    kept_held   1 1
    kept_float  1 0
    cut_held    0 1
    cut_float   0 0
}
set names {vb_mv bl_mv vret_na vddl_na power_nw margin_mv}
set base [file join $root build studies drowsy_options]
file delete -force $base
set labels [lmap {label process temperature vddl vddh} $runs::corners {set label}]

if {[catch {
    set design [runs::leaf_design $root drowsy_options.tcl]
    set body [read [set channel [open [file join $root benches study drowsy_options.sp]]]]
    close $channel
    set folders {}
    foreach label $labels {
        lassign [runs::corner $label] process temperature vddl vddh
        set header [exec [info nameofexecutable] [file join $root scripts lib header.tcl] $process $temperature $vddl $vddh]
        foreach {option gen_on bl_held} $options {
            set folder [file join $base $label $option]
            file mkdir $folder
            set deck [open [file join $folder deck.sp] w]
            puts $deck "drowsy options, $label, $option"
            puts $deck $header
            puts $deck $design
            puts $deck ".param vret=$vret gen_on=$gen_on bl_held=$bl_held"
            puts $deck $body
            close $deck
            lappend folders $folder
        }
    }
    runs::run_decks $folders $jobs
    set results [dict create]
    foreach label $labels {
        foreach {option gen_on bl_held} $options {
            set log [read [set channel [open [file join $base $label $option deck.log]]]]
            close $channel
            dict set results $label $option [runs::figures $log $names]
        }
    }
} message]} {
    puts stderr "drowsy_options: $message"
    exit 1
}

# TABLE
set header {Corner Option {VB (mV)} {BL (mV)} {VRET (nA)} {VDDL (nA)} {Power (nW)} {Smallest cell split (mV)}}
set rows {}
foreach label $labels {
    lassign [runs::corner $label] process temperature vddl
    foreach {option gen_on bl_held} $options {
        set figures [dict get $results $label $option]
        lappend rows [list "$label $temperature C" [string map {_ ", "} $option] \
            [format %.1f [dict get $figures vb_mv]] [format %.1f [dict get $figures bl_mv]] \
            [format %.3g [dict get $figures vret_na]] [format %.3g [dict get $figures vddl_na]] \
            [format %.3g [dict get $figures power_nw]] [format %.1f [dict get $figures margin_mv]]]
    }
}
puts "One column of 16 cells at VRET = $vret V, VDDL at the corner's supply"
puts [tables::table $header $rows]
