#!/usr/bin/env tclsh
# Each block's shortest bench once at every crossing corner of
# benches/crossings/crossings.toml, at that corner's own supply and
# temperature. Writes build/crossings/table.md with what each run printed.
# Usage: tclsh scripts/studies/crossings.tcl ?BENCH ...?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set config benches/crossings/crossings.toml
set work [file join $root build crossings]
file mkdir $work
cd $root

# Retention holds at 0.4 V whatever the corner's supply, so only its
# temperature follows the corner. The cell and column benches run without
# mismatch.
set benches {
    cell      {--samples 0}
    column    {--samples 0}
    startup   {}
    retention {}
    macro     {}
}
if {[llength $argv]} {
    set benches [dict filter $benches script {name options} {expr {$name in $argv}}]
}

# CORNERS
set channel [open $config]
set lines [split [read $channel] \n]
close $channel
set corners {}
foreach line [concat $lines {{[end]}}] {
    set line [string trim [regsub {#.*$} $line ""]]
    if {[string match {\[*} $line]} {
        if {[info exists corner]} {
            lappend corners $corner
            unset corner
        }
        if {$line eq {[[corner]]}} {
            set corner [dict create]
        }
    } elseif {[info exists corner] && [regexp {^(name|vdd|temp|process|res)\s*=\s*"?([^"]+)"?$} $line -> key value]} {
        dict set corner $key $value
    }
}
if {[llength $corners] == 0} {
    puts stderr "crossings: no corners in $config"
    exit 1
}

# RUNS
set rows {}
set failed 0
foreach corner $corners {
    set name [dict get $corner name]
    foreach {bench options} $benches {
        set at [list --at temp=[dict get $corner temp]]
        if {$bench ne "retention"} {
            lappend at --at vdd=[dict get $corner vdd]
        }
        set log [file join $work $name.$bench.log]
        set status [catch {exec signoff sim $config $bench --corner $name {*}$options {*}$at > $log 2>@1}]
        set channel [open $log]
        set printed [split [string trim [read $channel]] \n]
        close $channel
        set figures [lsearch -all -inline -regexp $printed "^$bench $name"]
        set verdicts [lsearch -all -inline -regexp $printed {^row }]
        if {$status || [llength $figures] == 0} {
            incr failed
            lappend figures "run failed, see build/crossings/$name.$bench.log"
        }
        lappend rows [list $name $bench [join $figures "<br>"] [join $verdicts "<br>"]]
        puts "$name $bench: [join $figures {; }]"
    }
}

# TABLE
set channel [open [file join $work table.md] w]
puts $channel "| Crossing | Bench | Printed | Rows |"
puts $channel "|---|---|---|---|"
foreach row $rows {
    puts $channel "| [join $row { | }] |"
}
close $channel
exit [expr {$failed > 0}]
