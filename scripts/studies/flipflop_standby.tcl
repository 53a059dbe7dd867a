#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts lib files.tcl]
source [file join $root scripts lib netlist_reader.tcl]
source [file join $root scripts lib runs.tcl]
source [file join $root scripts lib tables.tcl]

namespace eval flipflops {
    variable cell sky130_fd_sc_hd__dfxtp_1
    variable currents {i0_low_na i1_low_na i0_high_na i1_high_na}
    variable levels {q0_low_v q1_low_v q0_high_v q1_high_v}
}

proc flipflops::fail {message} {
    return -code error -errorcode {FLIPFLOPS FAIL} $message
}

# NETLISTS

# Devices of one subcircuit as dicts of name, nodes (d g s b), model and
# params, with sizes in microns whatever their suffix
proc flipflops::devices {text cell} {
    if {[catch {netlist_reader::subckts $text} circuits]} {
        fail $circuits
    }
    set key [string tolower $cell]
    if {![dict exists $circuits $key]} {
        fail "no subcircuit $cell"
    }
    set result {}
    foreach line [dict get $circuits $key body] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {![string match -nocase x* $name] || [llength $words] < 6} {
            fail "$cell line '$line' is not a device instance"
        }
        set params [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> param value]} {
                fail "$cell device $name has a parameter '$word'"
            }
            dict set params [string tolower $param] [microns $value "$name $param"]
        }
        lappend result [dict create name $name nodes [lrange $words 1 4] \
            model [string tolower [lindex $words 5]] params $params]
    }
    if {[llength $result] == 0} {
        fail "$cell holds no devices"
    }
    return $result
}

# A size as the kit writes it (650000u) or as Magic does (0.65), in microns
proc flipflops::microns {value what} {
    if {[regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)u$} $value -> number]} {
        return [expr {$number * 1e-6}]
    }
    if {[string is double -strict $value]} {
        return [expr {double($value)}]
    }
    fail "$what is '$value', not a size"
}

# Identity of a device apart from its name and the order of drain and source
proc flipflops::signature {device} {
    lassign [dict get $device nodes] drain gate source body
    set params [dict get $device params]
    foreach param {w l} {
        if {![dict exists $params $param]} {
            fail "device [dict get $device name] has no $param"
        }
    }
    return [list [dict get $device model] $gate $body [lsort [list $drain $source]] \
        [format %.4f [dict get $params w]] [format %.4f [dict get $params l]]]
}

# The kit's netlist of the cell, each device given the junction areas of its
# match in the extraction of the kit's layout. Both must hold the same devices.
proc flipflops::with_areas {kit layout cell} {
    set extracted [dict create]
    foreach device [devices $layout $cell] {
        set params [dict get $device params]
        foreach param {ad as pd ps} {
            if {![dict exists $params $param] || [dict get $params $param] <= 0} {
                fail "extracted device [dict get $device name] has no $param"
            }
        }
        dict lappend extracted [signature $device] $device
    }

    set lines {}
    set kit_devices [devices $kit $cell]
    foreach device $kit_devices {
        set signature [signature $device]
        if {![dict exists $extracted $signature] || [llength [dict get $extracted $signature]] == 0} {
            fail "kit device [dict get $device name] ([join $signature { }]) is not in the layout"
        }
        set matches [lassign [dict get $extracted $signature] match]
        dict set extracted $signature $matches
        lassign [dict get $device nodes] drain
        set areas [dict get $match params]
        if {[lindex [dict get $match nodes] 0] ne $drain} {
            set areas [dict create ad [dict get $areas as] as [dict get $areas ad] \
                pd [dict get $areas ps] ps [dict get $areas pd]]
        }
        set params [dict get $device params]
        lappend lines [format "%s %s %s w=%.4f l=%.4f ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            [dict get $device name] [join [dict get $device nodes]] [dict get $device model] \
            [dict get $params w] [dict get $params l] \
            [dict get $areas ad] [dict get $areas as] [dict get $areas pd] [dict get $areas ps]]
    }
    set left 0
    dict for {signature matches} $extracted {
        incr left [llength $matches]
    }
    if {$left > 0} {
        fail "the layout of $cell has $left devices more than its netlist"
    }

    set ports [dict get [dict get [netlist_reader::subckts $kit] [string tolower $cell]] ports]
    return ".subckt $cell [join $ports]\n[join $lines \n]\n.ends $cell\n"
}

# FIGURES

# Standby of count flip-flops in nA for each clock level, as the mean of the
# two stored values, and the worse level as {CLOCK NA}
proc flipflops::standby {figures {count 256}} {
    set result [dict create]
    foreach clock {low high} {
        foreach value {0 1} {
            set current [dict get $figures i${value}_${clock}_na]
            if {$current <= 0} {
                fail [format "a flip-flop holding %s with CLK %s draws %.4g nA" $value $clock $current]
            }
        }
        dict set result $clock [expr {$count * ([dict get $figures i0_${clock}_na] \
            + [dict get $figures i1_${clock}_na]) / 2.0}]
    }
    set worst [expr {[dict get $result high] > [dict get $result low] ? "high" : "low"}]
    dict set result worst [list $worst [dict get $result $worst]]
    return $result
}

# Q of every flip-flop within a tenth of VDDH of the value it holds
proc flipflops::check_states {figures vddh} {
    foreach clock {low high} {
        foreach value {0 1} {
            set level [dict get $figures q${value}_${clock}_v]
            if {abs($level - $value * $vddh) > 0.1 * $vddh} {
                fail [format "Q of the flip-flop holding %s with CLK %s is at %.3f V" $value $clock $level]
            }
        }
    }
}

# RUN

proc flipflops::extract {folder} {
    variable cell
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    file mkdir $folder
    files::write_file [file join $folder extract.tcl] [join [list \
        "load $cell" "extract all" "ext2spice lvs" "ext2spice format ngspice" \
        "ext2spice scale off" "ext2spice -o layout.spice" "quit -noprompt"] \n]\n
    set magic [expr {[info exists ::env(MAGIC)] ? $::env(MAGIC) : "magic"}]
    if {[catch {exec sh -c "cd '$folder' && exec $magic -dnull -noconsole -rcfile '$magicrc' extract.tcl < /dev/null > extract.log 2>&1"}]
            || ![file exists [file join $folder layout.spice]]} {
        fail "Magic did not extract $cell (see [file join $folder extract.log])"
    }
    return [files::read_file [file join $folder layout.spice]]
}

proc flipflops::run {root labels jobs} {
    variable cell
    variable currents
    variable levels
    set work [file join $root build study flipflop]
    set kit [files::read_file [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set netlist "* Written by scripts/studies/flipflop_standby.tcl\n[with_areas $kit [extract [file join $work extract]] $cell]"
    set deck [files::read_file [file join $root benches study flipflop_standby.sp]]

    set folders {}
    foreach label $labels {
        lassign [runs::corner $label] process temperature vddl vddh
        set folder [file join $work $label]
        file mkdir $folder
        exec [info nameofexecutable] [file join $root scripts lib header.tcl] $process $temperature $vddl $vddh \
            > [file join $folder hdr.spice]
        files::write_file [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
        files::write_file [file join $folder flipflop.spice] $netlist
        files::write_file [file join $folder deck.sp] $deck
        file delete [file join $folder deck.log]
        lappend folders $folder
    }
    runs::run_decks $folders $jobs

    set result [dict create]
    foreach label $labels folder $folders {
        lassign [runs::corner $label] process temperature vddl vddh
        set figures [runs::figures [files::read_file [file join $folder deck.log]] [concat $currents $levels]]
        check_states $figures $vddh
        dict set result $label [dict merge $figures [standby $figures]]
    }
    return $result
}

# MAIN

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set labels [lmap {label process temperature vddl vddh} $runs::corners {set label}]
    if {[catch {
        set jobs [runs::jobs_option $argv 4]
        set results [flipflops::run $root $labels $jobs]
    } message]} {
        puts stderr "flipflop_standby: $message"
        exit 1
    }

    set header {Corner {VDDH (V)} {Hold 0, CLK low} {Hold 1, CLK low} {Hold 0, CLK high} {Hold 1, CLK high}
        {256, CLK low} {256, CLK high} {256, worse level}}
    set rows {}
    set data "# corner flipflops_na clock low_na high_na, from scripts/studies/flipflop_standby.tcl\n"
    foreach label $labels {
        lassign [runs::corner $label] process temperature vddl vddh
        set figures [dict get $results $label]
        lassign [dict get $figures worst] clock worst
        set row [list "$label $temperature C" $vddh]
        foreach name $flipflops::currents {
            lappend row [format %.4g [dict get $figures $name]]
        }
        lappend row [format %.4g [dict get $figures low]] [format %.4g [dict get $figures high]] \
            [format "%.4g (CLK %s)" $worst $clock]
        lappend rows $row
        append data [format "%s %.6g %s %.6g %.6g\n" $label $worst $clock \
            [dict get $figures low] [dict get $figures high]]
    }
    files::write_file [file join $root build study flipflop standby.dat] $data
    puts "Currents in nA, one flip-flop, then 256 as the mean of the two stored values"
    puts [tables::table $header $rows]
}
