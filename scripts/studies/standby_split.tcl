#!/usr/bin/env tclsh
# Standby current of the idle macro split into its parts, outside signoff.
# Usage: tclsh scripts/studies/standby_split.tcl ?--jobs N? ?CORNER ...?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts lib standby_parts.tcl]
source [file join $root scripts lib tables.tcl]

set jobs 2
set labels {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    if {$word eq "--jobs"} {
        set argv [lassign $argv jobs]
        if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 2} {
            puts stderr "standby_split: --jobs takes 1 or 2"
            exit 2
        }
    } else {
        lappend labels $word
    }
}
if {[llength $labels] == 0} {
    set labels {ff tt}
}

if {[catch {standby_parts::run_split $root $labels $jobs} results]} {
    puts stderr "standby_split: $results"
    exit 1
}

# TABLE
set rows {
    junctions     VDDL "well junctions, array p+ into the n-well"
    generators    VDDL "generators"
    gen_channel   VDDL "of which PMOS channels"
    channels      VDDL "array channels (cell leakage)"
    off_p         VDDL "of which off pull-ups, at 50 us"
    off_n         VDDL "of which off NMOS, at 50 us"
    bitlines      VDDL "of which fed through the bit lines"
    columns_vddl  VDDL "columns (precharge, sense node return, output latch)"
    columns_vddh  VDDH "columns (sense latch)"
    shifters_vddl VDDL "level shifters"
    shifters_vddh VDDH "level shifters"
    control_vddl  VDDL "control (SAE gate)"
    control_vddh  VDDH "control"
    decoder_vddl  VDDL "decoder (VWL switch, wordline drivers)"
    decoder_vddh  VDDH "decoder"
    data_vddh     VDDH "data input latches"
    vddl          VDDL "total VDDL"
    vddh          VDDH "total VDDH"
    total         both "total"
    array_n       VB   "out of VB: array n+ junctions"
    gen_n         VB   "out of VB: generator NMOS"
    reverse       VB   "out of VB: reverse p+ junctions"
    dnw           VB   "out of VB: deep n-well diode"
}
set header {Part Rail}
foreach label $labels {
    lappend header "$label, CLK low" "$label, CLK high"
}
set table {}
foreach {figure rail title} $rows {
    set row [list $title $rail]
    foreach label $labels {
        foreach window {low high} {
            if {[string match off_* $figure]} {
                # Summed over the devices at the last point, which lies in the second window
                set name channels_${figure}_na
                lappend row [expr {$window eq "high" ? [tables::nanoamps [dict get $results $label $name]] : ""}]
            } else {
                lappend row [tables::nanoamps [dict get $results $label ${figure}_${window}_na]]
            }
        }
    }
    lappend table $row
}
set row [list "VB (mV)" ""]
foreach label $labels {
    foreach window {low high} {
        lappend row [format %.1f [dict get $results $label vb_${window}_mv]]
    }
}
lappend table $row
puts "Currents in nA"
puts [tables::table $header $table]
