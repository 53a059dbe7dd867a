namespace eval wells {
    variable supplies {VDDL VDDH}

    # label process temperature VDDL VDDH
    variable corners {
        tt   tt 27 0.55 1.8
        ss   ss 0  0.5  1.62
        ff   ff 70 0.6  1.98
        sf   sf 0  0.5  1.62
        fs   fs 70 0.5  1.98
    }

    # A junction counts as forward biased above this many volts. Zero-biased
    # junctions (generator drains on VB) sit within microvolts of zero, and
    # the smallest forward bias at the five corners is above 0.1 V.
    variable forward_volts 0.025
}

# ERRORS

proc wells::fail {message} {
    return -code error -errorcode {WELLS FAIL} $message
}

# NETLIST READING

# Continuations joined, comments dropped
proc wells::lines {text} {
    set result {}
    foreach line [split [string map {\r {}} $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                fail "continuation line with no line before it"
            }
            lset result end "[lindex $result end] [string trim [string range $line 1 end]]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Words up to the first parameter. Nothing after the first '=' is split,
# because quoted parameter expressions hold spaces.
proc wells::words {line} {
    set equals [string first = $line]
    if {$equals < 0} {
        return [regexp -all -inline {\S+} $line]
    }
    return [lrange [regexp -all -inline {\S+} [string range $line 0 $equals-1]] 0 end-1]
}

proc wells::subckts {text} {
    set result [dict create]
    set name ""
    foreach line [lines $text] {
        set keyword [string tolower [lindex [words $line] 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                fail ".subckt $name has no .ends"
            }
            set words [words $line]
            set name [string tolower [lindex $words 1]]
            if {$name eq ""} {
                fail "a .subckt line has no name"
            }
            if {[dict exists $result $name]} {
                fail "subcircuit $name is defined twice"
            }
            dict set result $name [dict create ports [lrange $words 2 end] body {}]
        } elseif {$keyword eq ".ends"} {
            if {$name eq ""} {
                fail ".ends outside a subcircuit"
            }
            set name ""
        } elseif {$name ne ""} {
            dict update result $name circuit {
                dict lappend circuit body $line
            }
        }
    }
    if {$name ne ""} {
        fail ".subckt $name has no .ends"
    }
    if {[dict size $result] == 0} {
        fail "no subcircuit found"
    }
    return $result
}

proc wells::read_file {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# RAIL SPLIT

# Copies of subcircuits in which each group of instances has supplies of its
# own (VDDL_ARRAY, VDDH_SHIFTERS), so that one source measures one group. The
# spec holds OLD NEW RULES, children first, and each rule PATTERN GROUP EXTRA,
# where EXTRA lists further nets that the group gets a copy of. New rails are
# appended to the ports in sorted order and unused supply ports are dropped.
proc wells::split_rails {text spec} {
    variable supplies
    set circuits [subckts $text]
    set split [dict create]
    set held {}
    set output ""
    foreach {old new rules} $spec {
        set key [string tolower $old]
        if {![dict exists $circuits $key]} {
            fail "no subcircuit $old to split"
        }
        if {$key in $held} {
            fail "$old is split after a subcircuit that holds it"
        }
        set ports [dict get $circuits $key ports]
        set renamed $supplies
        set body {}
        set rails {}
        set nets {}
        foreach line [dict get $circuits $key body] {
            if {[string first = $line] >= 0} {
                fail "$old line '$line' has parameters, which the split does not carry"
            }
            set words [words $line]
            set instance [lindex $words 0]
            if {![string match -nocase x* $instance] || [llength $words] < 3} {
                fail "$old line '$line' is not a subcircuit instance"
            }
            set matches {}
            foreach {pattern group extra} $rules {
                if {[string match -nocase $pattern $instance]} {
                    lappend matches [list $group $extra]
                }
            }
            if {[llength $matches] != 1} {
                fail "instance $instance of $old matches [llength $matches] groups, not one"
            }
            lassign [lindex $matches 0] group extra
            set child [string tolower [lindex $words end]]
            set nodes [lrange $words 1 end-1]

            if {[dict exists $split $child]} {
                set inner [dict get $split $child]
                set inner_ports [dict get $inner old_ports]
                if {[llength $nodes] != [llength $inner_ports]} {
                    fail "instance $instance has [llength $nodes] nodes and $child has [llength $inner_ports] ports"
                }
                set kept {}
                foreach node $nodes port $inner_ports {
                    if {$port ni [dict get $inner dropped]} {
                        lappend kept $node
                    }
                }
                set own [dict get $inner rails]
                set nodes [concat $kept $own]
                set subcircuit [dict get $inner name]
            } else {
                set own {}
                set copied [concat $supplies [string toupper $extra]]
                lappend renamed {*}[string toupper $extra]
                set nodes [lmap node $nodes {
                    if {[string toupper $node] in $copied} {
                        set node [string toupper $node]_[string toupper $group]
                        lappend own $node
                    }
                    set node
                }]
                set subcircuit [lindex $words end]
                lappend held $child
            }
            lappend rails {*}$own
            lappend nets {*}[lmap node $nodes {string toupper $node}]
            lappend body "$instance [join $nodes] $subcircuit"
        }

        set rails [lsort -unique $rails]
        set dropped {}
        set kept {}
        foreach port $ports {
            if {[string toupper $port] in $renamed && [string toupper $port] ni $nets} {
                lappend dropped $port
            } else {
                lappend kept $port
            }
        }
        set new_ports [concat $kept $rails]
        dict set split $key [dict create name $new old_ports $ports dropped $dropped \
            rails $rails ports $new_ports]
        append output ".subckt $new [join $new_ports]\n[join $body \n]\n.ends $new\n\n"
    }
    set result [dict create text $output]
    dict for {key inner} $split {
        dict set result ports [dict get $inner name] [dict get $inner ports]
    }
    return $result
}

# DEVICE INVENTORY

# Every MOSFET and kit diode under the top as {NAME TYPE GROUP}, named as
# ngspice knows it. Leaves maps each leaf to its group.
proc wells::devices {circuits top prefix leaves} {
    set top [string tolower $top]
    if {![dict exists $circuits $top]} {
        fail "no subcircuit $top"
    }
    set result {}
    foreach line [dict get $circuits $top body] {
        set words [words $line]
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
            set device_words [words $device_line]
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
proc wells::probe_lines {devices} {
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
proc wells::sum_lines {devices} {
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

# FIGURES

# Figures printed as 'name = value' by print or meas, each exactly once
proc wells::figures {text names} {
    set found [dict create]
    foreach line [split [string map {\r {}} $text] \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            fail "figure $name is printed more than once"
        }
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
            fail "figure $name is '$value', not a number"
        }
        dict set found $name [scan $value %e]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "figure $name is missing"
        }
    }
    return [dict create {*}[concat {*}[lmap name $names {list $name [dict get $found $name]}]]]
}

# Name and value of the larger of two named figures
proc wells::larger {figures first second} {
    set a [dict get $figures $first]
    set b [dict get $figures $second]
    return [expr {$b > $a ? [list $second $b] : [list $first $a]}]
}

# The parts must add up to the total, VB must balance, and the channels found
# by difference must match their direct sum, each within tolerance percent.
proc wells::check_split {figures window {tolerance 1.0}} {
    set parts {junctions generators channels columns_vddl shifters_vddl shifters_vddh
        control_vddl control_vddh decoder_vddl decoder_vddh data_vddh}
    set total [dict get $figures total_${window}_na]
    if {$total <= 0} {
        fail [format "window %s draws %.4g nA in all" $window $total]
    }
    set sum 0.0
    foreach part $parts {
        set sum [expr {$sum + [dict get $figures ${part}_${window}_na]}]
    }
    if {abs($sum - $total) > $tolerance / 100.0 * $total} {
        fail [format "window %s parts add up to %.4g nA, and the rails draw %.4g nA" $window $sum $total]
    }
    set into [expr {[dict get $figures junctions_${window}_na] + [dict get $figures generators_${window}_na]}]
    set out 0.0
    foreach part {array_n gen_n reverse dnw} {
        set out [expr {$out + [dict get $figures ${part}_${window}_na]}]
    }
    if {$into <= 0 || abs($into - $out) > $tolerance / 100.0 * $into} {
        fail [format "window %s: %.4g nA flow into VB and %.4g nA out of it" $window $into $out]
    }
    if {$window eq "high"} {
        set channels [dict get $figures channels_high_na]
        set direct [expr {[dict get $figures channels_off_n_na] + [dict get $figures channels_off_p_na]}]
        if {$channels <= 0 || abs($channels - $direct) > $tolerance / 100.0 * $channels} {
            fail [format "array channels are %.4g nA by difference and %.4g nA summed over the off devices" \
                $channels $direct]
        }
    }
    return [list $sum $into $out]
}

# RUNS

proc wells::corner {label} {
    variable corners
    foreach {name process temperature vddl vddh} $corners {
        if {$name eq $label} {
            return [list $process $temperature $vddl $vddh]
        }
    }
    set known [lmap {name process temperature vddl vddh} $corners {set name}]
    fail "unknown corner '$label' (known: [join $known {, }])"
}

proc wells::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The number of parallel runs from a study script's arguments: none gives
# the default, '--jobs N' with N of 1 or more gives N, anything else fails.
proc wells::jobs_option {arguments default} {
    if {[llength $arguments] == 0} {
        return $default
    }
    lassign $arguments flag value
    if {[llength $arguments] != 2 || $flag ne "--jobs" || ![string is integer -strict $value] || $value < 1} {
        fail "expected no arguments or '--jobs N' with N of 1 or more, not '$arguments'"
    }
    return $value
}

# A design file that includes every leaf netlist of build/netlist and the
# kit's standard cells, headed by the script that writes it
proc wells::leaf_design {root writer} {
    set netlists [lsort [glob -nocomplain -directory [file join $root build netlist] *.spice]]
    if {[llength $netlists] == 0} {
        fail "no leaf netlists in build/netlist (make netlist)"
    }
    set design "* Written by $writer\n"
    foreach path $netlists {
        append design ".include $path\n"
    }
    append design ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
    return $design
}

# deck.sp in each folder, at most jobs at a time, each leaving deck.log
proc wells::run_decks {folders jobs} {
    set pending $folders
    set running [dict create]
    set failures {}
    while {[llength $pending] || [dict size $running]} {
        while {[dict size $running] < $jobs && [llength $pending]} {
            set pending [lassign $pending folder]
            set channel [open "|sh -c {cd '$folder' && exec ngspice -b deck.sp > deck.log 2>&1}" r]
            dict set running $channel $folder
        }
        set channel [lindex [dict keys $running] 0]
        read $channel
        if {[catch {close $channel}]} {
            lappend failures [dict get $running $channel]
        }
        dict unset running $channel
    }
    if {[llength $failures]} {
        fail "ngspice failed in [join $failures {, }] (see deck.log)"
    }
}

# STANDBY SPLIT

namespace eval wells {
    # Blocks of the macro and of a column, each on rails of its own
    variable split_spec {
        column column_split {
            xprecharge columns {}
            xwrite     columns {}
            xsense     columns {}
            xshift     shifters {}
        }
        woonap woonap_split {
            xcontrol           control {}
            xdecoder           decoder {}
            xarray             array VSS
            xwell              array VSS
            xreplica_precharge columns {}
            xdata*             data {}
            xcolumn*           columns {}
        }
    }

    # Leaves of the array and the part of the split each belongs to
    variable array_leaves {bitcell array replica_cell array fbb_gen generator}

    variable window_figures {total vddl vddh junctions generators gen_channel channels bitlines
        columns_vddl shifters_vddl shifters_vddh control_vddl control_vddh decoder_vddl
        decoder_vddh data_vddh array_n gen_n reverse dnw}
    variable emitter_figures {area_n_um2 perim_n_um junctions_n area_p_um2 perim_p_um junctions_p
        channels_off_n_na channels_off_p_na}
}

# Every split rail of the subcircuit must land on the node of its own name
proc wells::check_instance {deck instance ports} {
    set found {}
    foreach line [lines $deck] {
        if {[string equal -nocase [lindex [words $line] 0] $instance]} {
            lappend found [lrange [words $line] 1 end-1]
        }
    }
    if {[llength $found] != 1} {
        fail "the deck has [llength $found] lines for $instance, not one"
    }
    set nodes [lindex $found 0]
    if {[llength $nodes] != [llength $ports]} {
        fail "$instance has [llength $nodes] nodes and its subcircuit [llength $ports] ports"
    }
    foreach node $nodes port $ports {
        if {[regexp -nocase {^(VDDL|VDDH|VSS)_} $port] && ![string equal -nocase $node $port]} {
            fail "$instance connects rail $port to $node"
        }
    }
}

proc wells::window_names {} {
    variable window_figures
    set names {}
    foreach window {low high} {
        foreach figure $window_figures {
            lappend names ${figure}_${window}_na
        }
        lappend names vb_${window}_mv
    }
    return $names
}

# Figures of each corner, checked in both windows
proc wells::run_split {root labels jobs} {
    variable split_spec
    variable array_leaves
    variable emitter_figures

    set netlists [glob -nocomplain -directory [file join $root build netlist] *.spice]
    if {[llength $netlists] == 0} {
        fail "no leaf netlists in build/netlist (make netlist)"
    }
    set split [split_rails "[read_file [file join $root spice column.spice]]\n[read_file [file join $root spice woonap.spice]]" $split_spec]
    set deck [read_file [file join $root benches study standby_split.sp]]
    check_instance $deck xdut [dict get $split ports woonap_split]

    set circuits [subckts [read_file [file join $root spice array.spice]]]
    foreach name [dict keys $array_leaves] {
        set circuits [dict merge $circuits [subckts [read_file [file join $root build netlist $name.spice]]]]
    }
    set devices [devices $circuits array xdut.xarray $array_leaves]
    set circuits [dict merge $circuits [subckts [read_file [file join $root spice well_junction.spice]]]]
    lappend devices {*}[devices $circuits well_junction xdut.xwell $array_leaves]

    set design "* Written by scripts/standby_split.tcl\n"
    foreach path [lsort $netlists] {
        append design ".include $path\n"
    }
    foreach path {spice/control.spice spice/row_decoder.spice spice/array.spice
            spice/well_junction.spice benches/harness.spice} {
        append design ".include [file join $root $path]\n"
    }
    append design ".include stimulus.spice\n"
    append design ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"

    set folders {}
    foreach label $labels {
        lassign [corner $label] process temperature vddl vddh
        set folder [file join $root build study wells $label]
        file mkdir $folder
        exec [info nameofexecutable] [file join $root scripts header.tcl] $process $temperature $vddl $vddh \
            > [file join $folder hdr.spice]
        write_file [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
        write_file [file join $folder design.spice] $design
        # The split simulates the schematic array, so its start values take
        # the schematic's node names even once the array is drawn.
        exec [info nameofexecutable] [file join $root scripts gen_stimulus.tcl] --view schematic \
            [file join $root benches standby.pattern] > [file join $folder stimulus.spice]
        write_file [file join $folder split.spice] "* Written by scripts/standby_split.tcl\n[dict get $split text]"
        write_file [file join $folder probes.spice] [probe_lines $devices]
        write_file [file join $folder sums.spice] [sum_lines $devices]
        write_file [file join $folder deck.sp] $deck
        lappend folders $folder
    }
    run_decks $folders $jobs

    set result [dict create]
    foreach label $labels folder $folders {
        set figures [figures [read_file [file join $folder deck.log]] [concat [window_names] $emitter_figures]]
        foreach window {low high} {
            check_split $figures $window
        }
        dict set result $label $figures
    }
    return $result
}

# TABLES

proc wells::nanoamps {value} {
    set size [expr {abs($value)}]
    if {$size == 0} {
        return 0
    }
    set format [expr {$size >= 100 ? "%.0f" : $size >= 10 ? "%.1f" : $size >= 1 ? "%.2f"
        : $size >= 0.001 ? "%.3f" : "%.1e"}]
    return [format $format $value]
}

proc wells::table {header rows} {
    set text "| [join $header { | }] |\n|[string repeat {---|} [llength $header]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

# BIPOLARS

namespace eval wells {
    variable bipolar_figures {vbe_npn_mv veb_pnp_mv npn_small_pa pnp_small_pa
        npn_area_na npn_fit_na pnp_area_na pnp_fit_na}
}

# Larger estimate of each type as {TYPE ESTIMATE NA PERCENT ABOVE_A_TENTH}
proc wells::bipolar_shares {figures standby} {
    if {$standby <= 0} {
        fail [format "standby current of %.4g nA" $standby]
    }
    set result {}
    foreach type {npn pnp} {
        lassign [larger $figures ${type}_area_na ${type}_fit_na] name value
        if {$value < 0} {
            fail [format "%s collector current of %.4g nA flows the wrong way" $type $value]
        }
        set estimate [lindex [split $name _] 1]
        lappend result [list $type $estimate $value [expr {100.0 * $value / $standby}] \
            [expr {$value > $standby / 10.0}]]
    }
    return $result
}

# VB and emitters of each corner from its split
proc wells::run_bipolar {root splits jobs} {
    variable bipolar_figures
    set deck [read_file [file join $root benches study bipolar.sp]]
    set folders {}
    dict for {label figures} $splits {
        set corner_folder [file join $root build study wells $label]
        set folder [file join $corner_folder bipolar]
        file mkdir $folder
        file copy -force [file join $corner_folder hdr.spice] [file join $folder hdr.spice]
        write_file [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
        write_file [file join $folder bias.spice] [format \
            "* Written by scripts/bipolar_study.tcl\n.param vb=%.6g area_n=%.6g perim_n=%.6g area_p=%.6g perim_p=%.6g\n" \
            [expr {[dict get $figures vb_high_mv] / 1e3}] \
            [dict get $figures area_n_um2] [dict get $figures perim_n_um] \
            [dict get $figures area_p_um2] [dict get $figures perim_p_um]]
        write_file [file join $folder deck.sp] $deck
        lappend folders $folder
    }
    run_decks $folders $jobs
    set result [dict create]
    foreach label [dict keys $splits] folder $folders {
        dict set result $label [figures [read_file [file join $folder deck.log]] $bipolar_figures]
    }
    return $result
}
