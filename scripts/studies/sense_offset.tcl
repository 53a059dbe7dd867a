#!/usr/bin/env tclsh
# Offset sigma of the sense amplifier under mismatch, outside signoff: 16 sites
# and 4 fixed seeds, 64 samples, at each condition of the column bench's row.
# Usage: tclsh scripts/studies/sense_offset.tcl ?--jobs N?
# Writes build/study/sense_offset/table.md and prints it.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts lib files.tcl]
source [file join $root scripts lib runs.tcl]
source [file join $root scripts lib offsets.tcl]

if {[catch {runs::jobs_option $argv 4} jobs]} {
    puts stderr "usage: sense_offset.tcl ?--jobs N? ($jobs)"
    exit 2
}

# Conditions of the sense_mismatch row: its corners at their temperatures, 0.5 V
set conditions {ss 0 0.5 1.62 tt 27 0.5 1.8 fs 70 0.5 1.98}
set seeds {1 2 3 4}
set sites 16
set splits {}
for {set split -40} {$split <= 40} {incr split 2} {
    lappend splits $split
}
# Each step precharges for 1000 ns, as long as the low clock phase of the
# macro bench. RDEN then rises, and RBL falls 10 ns later, so that the sense
# enable gate fires the 16 amplifiers as in a read.
set period 1200
set precharge 1000
set common_mv 30

proc pwl {points} {
    return "pwl([join $points { }])"
}

# STAIRCASE
set bl [list 0 {{vdd}}]
set blb [list 0 {{vdd}}]
set pch {0 0}
set rden {0 0}
set rbl [list 0 {{vdd}}]
set samples {}
set index 0
foreach split $splits {
    set start [expr {$index * $period}]
    incr index
    set bl_level "{vdd - [expr {($common_mv - $split / 2.0) / 1000.0}]}"
    set blb_level "{vdd - [expr {($common_mv + $split / 2.0) / 1000.0}]}"
    lappend bl [expr {$start + 1}]n $bl_level [expr {$start + $period}]n $bl_level
    lappend blb [expr {$start + 1}]n $blb_level [expr {$start + $period}]n $blb_level
    lappend pch [expr {$start + $precharge}]n 0 [expr {$start + $precharge + 1}]n {{vddh}} \
        [expr {$start + $period - 1}]n {{vddh}} [expr {$start + $period}]n 0
    lappend rden [expr {$start + $precharge + 10}]n 0 [expr {$start + $precharge + 11}]n {{vddh}} \
        [expr {$start + $period - 20}]n {{vddh}} [expr {$start + $period - 19}]n 0
    lappend rbl [expr {$start + $precharge + 20}]n {{vdd}} [expr {$start + $precharge + 25}]n 0 \
        [expr {$start + $period - 10}]n 0 [expr {$start + $period - 9}]n {{vdd}}
    lappend samples [expr {$start + $period - 30}]
}
set stop [expr {[llength $splits] * $period}]
set steps "* Written by scripts/studies/sense_offset.tcl: splits [lindex $splits 0] to [lindex $splits end] mV, $period ns a step\n"
append steps "vbl bl_level 0 [pwl $bl]\n"
append steps "vblb blb_level 0 [pwl $blb]\n"
append steps "vpch pch_src 0 [pwl $pch]\n"
append steps "vrden rden_src 0 [pwl $rden]\n"
append steps "vrbl rbl 0 [pwl $rbl]\n"

set measures "* Written by scripts/studies/sense_offset.tcl\n.control\nset num_threads=1\n"
set saved {}
for {set site 0} {$site < $sites} {incr site} {
    lappend saved v(x$site.dl)
}
append measures "save [join $saved { }]\n"
append measures "tran 1n ${stop}n 0 5n\n"
for {set site 0} {$site < $sites} {incr site} {
    set index 0
    foreach sample $samples {
        append measures "meas tran d${site}_$index find v(x$site.dl) at=${sample}n\n"
        incr index
    }
}
append measures ".endc\n"

if {[catch {runs::leaf_design $root scripts/studies/sense_offset.tcl} design]} {
    puts stderr "sense_offset: $design"
    exit 1
}
set deck [files::read_file [file join $root benches study sense_offset.sp]]

set base [file join $root build study sense_offset]
file delete -force $base
set folders {}
foreach {process temperature vddl vddh} $conditions {
    foreach seed $seeds {
        set folder [file join $base ${process}_${temperature}_s$seed]
        file mkdir $folder
        exec [info nameofexecutable] [file join $root scripts lib header.tcl] $process $temperature $vddl $vddh 1 $seed \
            > [file join $folder hdr.spice]
        files::write_file [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\n"
        files::write_file [file join $folder design.spice] $design
        files::write_file [file join $folder steps.spice] $steps
        files::write_file [file join $folder measures.spice] $measures
        files::write_file [file join $folder deck.sp] $deck
        lappend folders $folder
    }
}
if {[catch {runs::run_decks $folders $jobs} message]} {
    puts stderr "sense_offset: $message"
    exit 1
}

# TABLE
set lines [list "Sense amplifier offset under mismatch, $sites sites x [llength $seeds] seeds, splits [lindex $splits 0] to [lindex $splits end] mV in steps of 2 mV (scripts/studies/sense_offset.tcl, schematic)" ""]
lappend lines "| Condition | Samples | Mean (mV) | Sigma (mV) | Lowest (mV) | Highest (mV) |" "|---|---|---|---|---|---|"
set failed 0
foreach {process temperature vddl vddh} $conditions {
    set values {}
    foreach seed $seeds {
        set folder [file join $base ${process}_${temperature}_s$seed]
        if {[catch {
            set decisions [offsets::read_decisions [files::read_file [file join $folder deck.log]] \
                $sites [llength $splits] $vddl]
            foreach row $decisions {
                lappend values [offsets::from_decisions $splits $row]
            }
        } message]} {
            puts stderr "sense_offset: $folder: $message"
            set failed 1
        }
    }
    if {[llength $values] < 2} {
        set failed 1
        continue
    }
    set s [offsets::statistics $values]
    lappend lines [format "| %s %s C %s V | %d | %.2f | %.2f | %.1f | %.1f |" $process $temperature $vddl \
        [dict get $s n] [dict get $s mean] [dict get $s sigma] [dict get $s min] [dict get $s max]]
}
set table [join $lines \n]
files::write_file [file join $base table.md] "$table\n"
puts $table
exit $failed
