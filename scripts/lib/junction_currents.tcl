source [file join [file dirname [info script]] netlist_reader.tcl]

namespace eval junction_currents {
    # A junction counts as forward biased above this many volts. Zero-biased
    # junctions (generator drains on VB) sit within microvolts of zero, and
    # the smallest forward bias at the five corners is above 0.1 V.
    variable forward_volts 0.025
}

proc junction_currents::fail {message} {
    return -code error -errorcode {JUNCTION_CURRENTS FAIL} $message
}

# DEVICE INVENTORY

# Every MOSFET and kit diode under the top as {NAME TYPE GROUP}, named as
# ngspice knows it. Leaves maps each leaf to its group.
proc junction_currents::devices {circuits top prefix leaves} {
    set top [string tolower $top]
    if {![dict exists $circuits $top]} {
        fail "no subcircuit $top"
    }
    set result {}
    foreach line [dict get $circuits $top body] {
        set words [netlist_reader::words $line]
        set instance [string tolower [lindex $words 0]]
        set first [string index $instance 0]
        if {$first eq "c"} {
            continue
        }
        if {$first ne "x"} {
            fail "$top line '$line' is neither a subcircuit instance nor a capacitor"
        }
        set model [string tolower [lindex $words end]]
        if {[string match sky130_fd_pr__model__parasitic__diode* $model]} {
            lappend result [list d.$prefix.$instance.d$model diode well]
            continue
        }
        if {![dict exists $leaves $model]} {
            fail "instance $instance of $top is $model, which is neither a listed leaf nor a kit diode"
        }
        if {![dict exists $circuits $model]} {
            fail "no netlist of leaf $model"
        }
        set group [dict get $leaves $model]
        set leaf_body [dict get $circuits $model body]
        if {[llength $leaf_body] == 0} {
            fail "leaf $model holds no devices"
        }
        foreach device_line $leaf_body {
            set device_words [netlist_reader::words $device_line]
            set device [string tolower [lindex $device_words 0]]
            set kind [string tolower [lindex $device_words end]]
            if {[llength $device_words] != 6 || ![regexp {^sky130_fd_pr__([np])fet_} $kind -> type]} {
                fail "leaf $model line '$device_line' is not a kit MOSFET"
            }
            if {[string toupper [lindex $device_words 4]] ne "VB"} {
                fail "device $device of $model has its body on [lindex $device_words 4], not VB"
            }
            lappend result [list m.$prefix.$instance.$device.m$kind $type $group]
        }
    }
    if {[llength $result] == 0} {
        fail "no devices under $top"
    }
    return $result
}

# GENERATED CONTROL LINES

# Junction currents of every device, channels of the generators alone
proc junction_currents::probe_lines {devices} {
    set text ".control\n"
    foreach device $devices {
        lassign $device name type group
        if {$type eq "diode"} {
            append text "save @$name\[id\]\n"
            continue
        }
        append text "save @$name\[ibs\] @$name\[ibd\]"
        if {$group eq "generator"} {
            append text " @$name\[id\]"
        }
        append text \n
    }
    return "$text.endc\n"
}

# Vectors in amperes, each positive in its own direction. Into VB: pf_GROUP
# (forward p+), nr_GROUP (reverse n+) and ch_genp (generator PMOS channels).
# Out of VB: nf_GROUP, pr_GROUP, ch_genn and dnw. Scalars at the last point:
# the emitters of the vertical bipolars (area_n, perim_n, count_n and the
# same for p), and leak_n and leak_p, the channels of the array's off devices.
proc junction_currents::sum_lines {devices} {
    variable forward_volts
    set groups [lsort -unique [lmap device $devices {lindex $device 2}]]
    set text ".control\n"
    foreach group $groups {
        if {$group eq "well"} {
            continue
        }
        foreach vector {pf pr nf nr} {
            append text "let ${vector}_$group = 0 * time\n"
        }
    }
    foreach vector {ch_genp ch_genn dnw} {
        append text "let $vector = 0 * time\n"
    }
    foreach vector {area_n perim_n count_n area_p perim_p count_p leak_n leak_p} {
        append text "let $vector = 0\n"
    }

    foreach device $devices {
        lassign $device name type group
        if {$type eq "diode"} {
            append text "let dnw = dnw - @$name\[id\]\n"
            continue
        }
        set forward ${type}f_$group
        set reverse ${type}r_$group
        foreach junction {ibs ibd} {
            set current "@$name\[$junction\]"
            append text "let $forward = $forward + $current * ($current gt 0)\n"
            append text "let $reverse = $reverse - $current * ($current lt 0)\n"
        }
        if {$group eq "generator"} {
            append text "let ch_gen$type = ch_gen$type + @$name\[id\]\n"
        }
    }

    # Bias of each junction, positive when forward for either type
    foreach device $devices {
        lassign $device name type group
        if {$type eq "diode"} {
            continue
        }
        set source "(@$name\[vbs\] gt $forward_volts)"
        set drain "((@$name\[vbs\] - @$name\[vds\]) gt $forward_volts)"
        append text "let area_$type = area_$type + @$name\[as\] * $source + @$name\[ad\] * $drain\n"
        append text "let perim_$type = perim_$type + @$name\[ps\] * $source + @$name\[pd\] * $drain\n"
        append text "let count_$type = count_$type + $source + $drain\n"
        if {$group eq "array"} {
            append text "let leak_$type = leak_$type + abs(@$name\[id\]) * (@$name\[vgs\] lt 0.5 * vdd)\n"
        }
    }
    return "$text.endc\n"
}
