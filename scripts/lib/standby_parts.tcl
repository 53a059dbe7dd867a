source [file join [file dirname [info script]] files.tcl]
source [file join [file dirname [info script]] netlist_reader.tcl]
source [file join [file dirname [info script]] runs.tcl]
source [file join [file dirname [info script]] rail_split.tcl]
source [file join [file dirname [info script]] junction_currents.tcl]

namespace eval standby_parts {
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
        columns_vddl columns_vddh shifters_vddl shifters_vddh control_vddl control_vddh decoder_vddl
        decoder_vddh data_vddh array_n gen_n reverse dnw}
    variable emitter_figures {area_n_um2 perim_n_um junctions_n area_p_um2 perim_p_um junctions_p
        channels_off_n_na channels_off_p_na}
}

proc standby_parts::fail {message} {
    return -code error -errorcode {STANDBY_PARTS FAIL} $message
}

# CHECKS

# The parts must add up to the total, VB must balance, and the channels found
# by difference must match their direct sum, each within tolerance percent.
proc standby_parts::check_split {figures window {tolerance 1.0}} {
    set parts {junctions generators channels columns_vddl columns_vddh shifters_vddl shifters_vddh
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

# Every split rail of the subcircuit must land on the node of its own name
proc standby_parts::check_instance {deck instance ports} {
    set found {}
    foreach line [netlist_reader::lines $deck] {
        if {[string equal -nocase [lindex [netlist_reader::words $line] 0] $instance]} {
            lappend found [lrange [netlist_reader::words $line] 1 end-1]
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

proc standby_parts::window_names {} {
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

# RUN

# Figures of each corner, checked in both windows
proc standby_parts::run_split {root labels jobs} {
    variable split_spec
    variable array_leaves
    variable emitter_figures

    set design [runs::leaf_design $root scripts/studies/standby_split.tcl]
    set split [rail_split::split_rails "[files::read_file [file join $root spice column.spice]]\n[files::read_file [file join $root spice woonap.spice]]" $split_spec]
    set deck [files::read_file [file join $root benches study standby_split.sp]]
    check_instance $deck xdut [dict get $split ports woonap_split]

    set circuits [netlist_reader::subckts [files::read_file [file join $root spice array.spice]]]
    foreach name [dict keys $array_leaves] {
        set circuits [dict merge $circuits [netlist_reader::subckts [files::read_file [file join $root build netlist $name.spice]]]]
    }
    set devices [junction_currents::devices $circuits array xdut.xarray $array_leaves]
    set circuits [dict merge $circuits [netlist_reader::subckts [files::read_file [file join $root spice well_junction.spice]]]]
    lappend devices {*}[junction_currents::devices $circuits well_junction xdut.xwell $array_leaves]

    foreach path {spice/control.spice spice/row_decoder.spice spice/array.spice
            spice/well_junction.spice benches/harness.spice} {
        append design ".include [file join $root $path]\n"
    }
    append design ".include stimulus.spice\n"

    set folders {}
    foreach label $labels {
        lassign [runs::corner $label] process temperature vddl vddh
        set folder [file join $root build study wells $label]
        file mkdir $folder
        exec [info nameofexecutable] [file join $root scripts lib header.tcl] $process $temperature $vddl $vddh \
            > [file join $folder hdr.spice]
        files::write_file [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
        files::write_file [file join $folder design.spice] $design
        # The split simulates the schematic array, so its start values take
        # the schematic's node names even once the array is drawn.
        exec [info nameofexecutable] [file join $root scripts generate gen_stimulus.tcl] --view schematic \
            [file join $root benches standby.pattern] > [file join $folder stimulus.spice]
        files::write_file [file join $folder split.spice] "* Written by scripts/studies/standby_split.tcl\n[dict get $split text]"
        files::write_file [file join $folder probes.spice] [junction_currents::probe_lines $devices]
        files::write_file [file join $folder sums.spice] [junction_currents::sum_lines $devices]
        files::write_file [file join $folder deck.sp] $deck
        lappend folders $folder
    }
    runs::run_decks $folders $jobs

    set result [dict create]
    foreach label $labels folder $folders {
        set figures [runs::figures [files::read_file [file join $folder deck.log]] [concat [window_names] $emitter_figures]]
        foreach window {low high} {
            check_split $figures $window
        }
        dict set result $label $figures
    }
    return $result
}
