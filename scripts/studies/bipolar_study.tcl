#!/usr/bin/env tclsh
# Vertical bipolars of the forward-biased junctions at every corner, against
# a tenth of the standby current, outside signoff.
# Usage: tclsh scripts/studies/bipolar_study.tcl ?--jobs N?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts lib runs.tcl]
source [file join $root scripts lib standby_parts.tcl]
source [file join $root scripts lib bipolars.tcl]
source [file join $root scripts lib tables.tcl]

set jobs 2
if {[llength $argv] == 2 && [lindex $argv 0] eq "--jobs" && [lindex $argv 1] in {1 2}} {
    set jobs [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: bipolar_study.tcl ?--jobs 1|2?"
    exit 2
}

set labels [lmap {label process temperature vddl vddh} $runs::corners {set label}]
if {[catch {
    set splits [standby_parts::run_split $root $labels $jobs]
    set bipolars [bipolars::run_bipolar $root $splits $jobs]
} message]} {
    puts stderr "bipolar_study: $message"
    exit 1
}

# TABLE
set header {Corner {VB (mV)} {n+ emitters (um2, um)} {npn by area} {npn fitted}
    {VDDL - VB (mV)} {p+ emitters (um2, um)} {pnp by area} {pnp fitted} {Standby} {Tenth} {Larger share}}
set rows {}
foreach label $labels {
    lassign [runs::corner $label] process temperature vddl
    set split [dict get $splits $label]
    set bipolar [dict get $bipolars $label]
    set standby [lindex [runs::larger $split total_low_na total_high_na] 1]
    set shares [bipolars::bipolar_shares $bipolar $standby]
    set notes [lmap share $shares {
        lassign $share type estimate value percent above
        format "%s %.1f%%%s" $type $percent [expr {$above ? ", above a tenth" : ""}]
    }]
    lappend rows [list "$label $temperature C $vddl V" \
        [format %.1f [dict get $bipolar vbe_npn_mv]] \
        [format "%.0f, %.0f" [dict get $split area_n_um2] [dict get $split perim_n_um]] \
        [tables::nanoamps [dict get $bipolar npn_area_na]] [tables::nanoamps [dict get $bipolar npn_fit_na]] \
        [format %.1f [dict get $bipolar veb_pnp_mv]] \
        [format "%.0f, %.0f" [dict get $split area_p_um2] [dict get $split perim_p_um]] \
        [tables::nanoamps [dict get $bipolar pnp_area_na]] [tables::nanoamps [dict get $bipolar pnp_fit_na]] \
        [tables::nanoamps $standby] [tables::nanoamps [expr {$standby / 10.0}]] [join $notes {; }]]
}
puts "Collector currents and standby in nA"
puts [tables::table $header $rows]
