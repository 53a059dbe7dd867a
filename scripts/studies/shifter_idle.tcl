#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts lib files.tcl]
source [file join $root scripts lib netlist_reader.tcl]
source [file join $root scripts lib runs.tcl]
source [file join $root scripts lib tables.tcl]

namespace eval shifter_idle {
    variable states {zero one}
    variable figures {idle_zero_na idle_one_na rise_ns fall_ns level_zero_v level_one_v
        pull_zero_v pull_one_v mirror_zero_v mirror_one_v q_zero_v q_one_v}
}

proc shifter_idle::fail {message} {
    return -code error -errorcode {SHIFTER_IDLE FAIL} $message
}

# Name and model of every device of the level shifter, from its netlist
proc shifter_idle::devices {root} {
    set circuits [netlist_reader::subckts [files::read_file [file join $root build netlist level_shifter.spice]]]
    set result {}
    foreach line [dict get $circuits level_shifter body] {
        set words [netlist_reader::words $line]
        if {![string match -nocase xm* [lindex $words 0]] || [llength $words] != 6} {
            fail "level_shifter line '$line' is not a transistor"
        }
        lappend result [string tolower [lindex $words 0]] [string tolower [lindex $words 5]]
    }
    return $result
}

# Probes and window means of the drain currents, in nA out of the drain
proc shifter_idle::device_lines {devices} {
    variable states
    set probes ".control\n"
    set means ".control\n"
    foreach state $states {
        foreach {name model} $devices {
            set vector "@m.x$state.$name.m$model\[id\]"
            append probes "save $vector\n"
            append means "let ${state}_${name}_id = $vector\n"
            append means "meas tran ${state}_$name avg ${state}_${name}_id from=10u to=20u\n"
            append means "let ${state}_${name}_na = -1e9 * ${state}_$name\n"
            append means "print ${state}_${name}_na\n"
        }
    }
    return [list "$probes.endc\n" "$means.endc\n"]
}

proc shifter_idle::run {root labels} {
    variable states
    variable figures
    set devices [devices $root]
    lassign [device_lines $devices] probes means
    set names $figures
    foreach state $states {
        foreach {name model} $devices {
            lappend names ${state}_${name}_na
        }
    }

    set folders {}
    foreach label $labels {
        lassign [runs::corner $label] process temperature vddl vddh
        set folder [file join $root build study shifter $label]
        file mkdir $folder
        exec [info nameofexecutable] [file join $root scripts lib header.tcl] $process $temperature $vddl $vddh \
            > [file join $folder hdr.spice]
        files::write_file [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
        files::write_file [file join $folder design.spice] [runs::leaf_design $root scripts/studies/shifter_idle.tcl]
        files::write_file [file join $folder probes.spice] $probes
        files::write_file [file join $folder devices.spice] $means
        file copy -force [file join $root benches study shifter_idle.sp] [file join $folder deck.sp]
        file delete [file join $folder deck.log]
        lappend folders $folder
    }
    runs::run_decks $folders 1

    set result [dict create]
    foreach label $labels folder $folders {
        lassign [runs::corner $label] process temperature vddl vddh
        set values [runs::figures [files::read_file [file join $folder deck.log]] $names]
        if {abs([dict get $values q_zero_v]) > 0.1 * $vddh || abs([dict get $values q_one_v] - $vddh) > 0.1 * $vddh} {
            fail "$label: a held shifter lost its state"
        }
        dict set result $label $values
    }
    return [list $devices $result]
}

# MAIN

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set labels $argv
    if {[llength $labels] == 0} {
        set labels {tt ff ss}
    }
    if {[catch {shifter_idle::run $root $labels} outcome]} {
        puts stderr "shifter_idle: $outcome"
        exit 1
    }
    lassign $outcome devices results

    set header {Figure}
    foreach label $labels {
        lassign [runs::corner $label] process temperature vddl vddh
        lappend header "$label $temperature C, $vddl / $vddh V"
    }
    set rows {}
    foreach {title figure} {
        "VDDH, Q held at 0 (nA)" idle_zero_na
        "VDDH, Q held at 1 (nA)" idle_one_na
        "16 columns, 8 of each (nA)" sixteen
        "DL/DLB to Q, Q rising (ns)" rise_ns
        "DL/DLB to Q, Q falling (ns)" fall_ns
        "LEVEL, Q at 1 (V)" level_one_v
        "MIRROR, Q at 1 (V)" mirror_one_v
        "PULL, Q at 0 (V)" pull_zero_v
        "MIRROR, Q at 0 (V)" mirror_zero_v
    } {
        set row [list $title]
        foreach label $labels {
            set values [dict get $results $label]
            if {$figure eq "sixteen"} {
                lappend row [tables::nanoamps [expr {8 * ([dict get $values idle_zero_na] + [dict get $values idle_one_na])}]]
            } elseif {[string match *_na $figure]} {
                lappend row [tables::nanoamps [dict get $values $figure]]
            } else {
                lappend row [format %.3f [dict get $values $figure]]
            }
        }
        lappend rows $row
    }
    puts [tables::table $header $rows]

    puts "Drain currents in nA, positive out of the drain"
    set header {Device Model}
    foreach label $labels {
        lappend header "$label, Q at 0" "$label, Q at 1"
    }
    set rows {}
    foreach {name model} $devices {
        set row [list [string range $name 1 end] [string map {sky130_fd_pr__ {}} $model]]
        foreach label $labels {
            foreach state $shifter_idle::states {
                lappend row [tables::nanoamps [dict get $results $label ${state}_${name}_na]]
            }
        }
        lappend rows $row
    }
    puts [tables::table $header $rows]
}
