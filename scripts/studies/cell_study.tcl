#!/usr/bin/env tclsh
# One-column DC sizing study of the bitcell and generator, outside signoff.
# Prints read SNM, VB and the column's hold current for each size set and
# corner, and exits 1 when a point gives no figure.
# Usage: tclsh scripts/studies/cell_study.tcl ?--jobs N?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts lib files.tcl]
source [file join $root scripts lib runs.tcl]

if {[catch {runs::jobs_option $argv 4} jobs]} {
    puts stderr "usage: cell_study.tcl ?--jobs N? ($jobs)"
    exit 2
}
set work [file join $root build study]
file mkdir $work

# CORNERS, at 0.5 V and both temperature ends, and tt at its own supply
set corners {
    sf0  sf 0  0.5  1.62
    sf70 sf 70 0.5  1.62
    fs0  fs 0  0.5  1.98
    fs70 fs 70 0.5  1.98
    ss0  ss 0  0.5  1.62
    ss70 ss 70 0.5  1.62
    ff0  ff 0  0.5  1.98
    ff70 ff 70 0.5  1.98
    tt0  tt 0  0.5  1.8
    tt70 tt 70 0.5  1.8
    tt   tt 27 0.55 1.8
}

# SIZE SETS
# Well bias forced (rbias small, vbfix), left to the generator (rgen small,
# gnw and gpw its widths) or left to the junctions alone (both open).
set fixed {vbfix=0.25 rbias=1 rgen=1e15 gnw=40 gpw=1}
set open_gen {vbfix=0 rbias=1e15 rgen=1e-3}
set no_gen {vbfix=0 rbias=1e15 rgen=1e15 gnw=40 gpw=1}
set cells {pdw=1.68 pdl=0.15 pgw=0.42 pgl=0.15 puw=0.42}
set sets [list \
    pu_l0.35_vb0.25 "$cells pul=0.35 $fixed" \
    pu_l0.6_vb0.25  "$cells pul=0.6 $fixed" \
    pu_l1.0_vb0.25  "$cells pul=1.0 $fixed" \
    pu_l0.6_gen40   "$cells pul=0.6 $open_gen gnw=40 gpw=1" \
    pu_l0.6_gen100  "$cells pul=0.6 $open_gen gnw=100 gpw=2.5" \
    pu_l0.6_nogen   "$cells pul=0.6 $no_gen" \
]

proc run_point {name sizes corner} {
    global root work
    lassign $corner label process temp vdd vddh
    set dir [file join $work $name $label]
    file mkdir $dir
    file delete [file join $dir deck.log] [file join $dir cell_read.dat] [file join $dir cell_write.dat]
    exec [info nameofexecutable] [file join $root scripts lib header.tcl] $process $temp $vdd $vddh > [file join $dir hdr.spice]
    files::write_file [file join $dir sizes.spice] ".include hdr.spice\n.param [join $sizes]\n"
    file copy -force [file join $root benches study cell_sizing.sp] [file join $dir deck.sp]
    return $dir
}

# RUN, a few points at a time
set folders {}
foreach {name sizes} $sets {
    foreach {label process temp vdd vddh} $corners {
        lappend folders [run_point $name $sizes [list $label $process $temp $vdd $vddh]]
    }
}
set failed 0
if {[catch {runs::run_decks $folders $jobs} message]} {
    puts stderr "cell_study: $message"
    set failed 1
}

# TABLE
puts [format "%-18s %-5s %8s %8s %8s %10s" set corner snm_mv wm_mv vb_mv column_na]
foreach {name sizes} $sets {
    foreach {label process temp vdd vddh} $corners {
        set dir [file join $work $name $label]
        set snm [catch {exec [info nameofexecutable] [file join $root scripts bench measure butterfly.tcl] --data [file join $dir cell_read.dat]} out]
        set snm [expr {$snm ? "fail" : [lindex $out end]}]
        set wm [catch {exec [info nameofexecutable] [file join $root scripts bench measure write_margin.tcl] --vdd $vdd --data [file join $dir cell_write.dat]} out]
        set wm [expr {$wm ? "fail" : [lindex $out end]}]
        set log [expr {[file isfile [file join $dir deck.log]] ? [files::read_file [file join $dir deck.log]] : ""}]
        set vb [expr {[regexp {vb_mv = (\S+)} $log -> v] ? [format %.0f $v] : "-"}]
        set current [expr {[regexp {column_na = (\S+)} $log -> c] ? [format %.2f $c] : "-"}]
        if {"fail" in [list $snm $wm] || "-" in [list $vb $current]} {
            set failed 1
        }
        puts [format "%-18s %-5s %8s %8s %8s %10s" $name $label $snm $wm $vb $current]
    }
}
exit $failed
