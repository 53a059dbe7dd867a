package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join $::root scripts wells.tcl]

proc refuses {script} {
    set caught [catch {uplevel 1 $script} message options]
    return [expr {$caught == 1 && [dict get $options -errorcode] eq {WELLS FAIL}}]
}

proc macro_text {} {
    return [wells::read_file [case_file wells_macro.spice]]
}

proc array_circuits {} {
    return [wells::subckts [wells::read_file [case_file wells_array.spice]]]
}

set macro_spec {
    col col_split {xpre col {} xshift shift {}}
    top top_split {xctl ctl {} xmem mem VSS xcol* col {}}
}

# RAIL SPLIT

test wells-1.1 {each group gets its own rails and a split child takes them} -body {
    dict get [wells::split_rails [macro_text] $macro_spec] text
} -result {.subckt col_split BL PCH Q VSS VDDH_SHIFT VDDL_COL VDDL_SHIFT
Xpre BL PCH VDDL_COL pre
Xshift BL Q VDDL_SHIFT VDDH_SHIFT VSS shifter
.ends col_split

.subckt top_split CLK Q0 Q1 VSS VDDH_CTL VDDH_SHIFT VDDL_COL VDDL_CTL VDDL_MEM VDDL_SHIFT VSS_MEM
xctl CLK PCH VDDL_CTL VDDH_CTL VSS ctl
xmem BL0 BL1 VDDL_MEM VSS_MEM mem
xcol0 BL0 PCH Q0 VSS VDDH_SHIFT VDDL_COL VDDL_SHIFT col_split
xcol1 BL1 PCH Q1 VSS VDDH_SHIFT VDDL_COL VDDL_SHIFT col_split
.ends top_split

}

test wells-1.2 {ports of the split subcircuits} -body {
    dict get [wells::split_rails [macro_text] $macro_spec] ports top_split
} -result {CLK Q0 Q1 VSS VDDH_CTL VDDH_SHIFT VDDL_COL VDDL_CTL VDDL_MEM VDDL_SHIFT VSS_MEM}

test wells-1.3 {an instance in no group} -body {
    refuses {wells::split_rails [macro_text] {col col_split {xpre col {} xshift shift {}}
        top top_split {xmem mem VSS xcol* col {}}}}
} -result 1

test wells-1.4 {an instance in two groups} -body {
    refuses {wells::split_rails [macro_text] {col col_split {xpre col {} xshift shift {} x* col {}}}}
} -result 1

test wells-1.5 {a subcircuit that is not there} -body {
    refuses {wells::split_rails [macro_text] {core core_split {x* core {}}}}
} -result 1

test wells-1.6 {a parent split before its child} -body {
    refuses {wells::split_rails [macro_text] [lreverse [lrange $macro_spec 0 end]]}
} -result 1

test wells-1.7 {a split child called with a node missing} -body {
    set text [string map {"xcol1 BL1 PCH Q1" "xcol1 BL1 Q1"} [macro_text]]
    refuses {wells::split_rails $text $macro_spec}
} -result 1

test wells-1.8 {a subcircuit with no .ends} -body {
    set text [string map {".ends top" ""} [macro_text]]
    refuses {wells::split_rails $text $macro_spec}
} -result 1

# DEVICE INVENTORY

test wells-2.1 {every MOSFET and the diode, named as ngspice knows them} -body {
    wells::devices [array_circuits] arr xdut.xarr {cell array gen generator}
} -result {{m.xdut.xarr.xc0.xmpu.msky130_fd_pr__pfet_01v8_lvt p array} {m.xdut.xarr.xc0.xmpd.msky130_fd_pr__nfet_01v8_lvt n array} {m.xdut.xarr.xc1.xmpu.msky130_fd_pr__pfet_01v8_lvt p array} {m.xdut.xarr.xc1.xmpd.msky130_fd_pr__nfet_01v8_lvt n array} {m.xdut.xarr.xgen.xmgn.msky130_fd_pr__nfet_01v8_lvt n generator} {m.xdut.xarr.xgen.xmgp.msky130_fd_pr__pfet_01v8_lvt p generator} {d.xdut.xarr.xdnw.dsky130_fd_pr__model__parasitic__diode_ps2dn diode well}}

test wells-2.2 {a leaf that is not listed} -body {
    refuses {wells::devices [array_circuits] arr xdut.xarr {cell array}}
} -result 1

test wells-2.3 {a device whose body is not on VB} -body {
    refuses {wells::devices [array_circuits] arr_tied xdut.xarr {cell_tied array}}
} -result 1

test wells-2.4 {a leaf holding something other than a MOSFET} -body {
    refuses {wells::devices [array_circuits] arr_resistor xdut.xarr {cell_resistor array}}
} -result 1

test wells-2.5 {a listed leaf with no netlist} -body {
    refuses {wells::devices [array_circuits] arr_unknown xdut.xarr {cell array rom array}}
} -result 1

test wells-2.6 {a top that is not there} -body {
    refuses {wells::devices [array_circuits] core xdut.xcore {cell array}}
} -result 1

# GENERATED CONTROL LINES

set pmos m.x.xc.xmpu.msky130_fd_pr__pfet_01v8_lvt
set nmos m.x.xg.xmgn.msky130_fd_pr__nfet_01v8_lvt
set diode d.x.xdnw.dsky130_fd_pr__model__parasitic__diode_ps2dn
set inventory [list [list $pmos p array] [list $nmos n generator] [list $diode diode well]]

test wells-3.1 {forward p+ current flows into VB, reverse current out of it} -body {
    set lines [split [wells::sum_lines $inventory] \n]
    list [expr {"let pf_array = pf_array + @$pmos\[ibs\] * (@$pmos\[ibs\] gt 0)" in $lines}] \
        [expr {"let pr_array = pr_array - @$pmos\[ibd\] * (@$pmos\[ibd\] lt 0)" in $lines}] \
        [llength [lsearch -all $lines "let pf_array = *"]] [llength [lsearch -all $lines "let nf_array = *"]]
} -result {1 1 3 1}

test wells-3.2 {generator NMOS: junctions out of VB and its channel} -body {
    set lines [split [wells::sum_lines $inventory] \n]
    list [expr {"let nf_generator = nf_generator + @$nmos\[ibs\] * (@$nmos\[ibs\] gt 0)" in $lines}] \
        [expr {"let ch_genn = ch_genn + @$nmos\[id\]" in $lines}] \
        [llength [lsearch -all $lines "let ch_genp = ch_genp *"]]
} -result {1 1 0}

test wells-3.3 {the deep n-well diode counts from VB to the substrate} -body {
    expr {"let dnw = dnw - @$diode\[id\]" in [split [wells::sum_lines $inventory] \n]}
} -result 1

test wells-3.4 {emitters are the junctions forward biased by more than 25 mV} -body {
    expr {"let area_p = area_p + @$pmos\[as\] * (@$pmos\[vbs\] gt 0.025) + @$pmos\[ad\] * ((@$pmos\[vbs\] - @$pmos\[vds\]) gt 0.025)"
        in [split [wells::sum_lines $inventory] \n]}
} -result 1

test wells-3.5 {only array devices enter the channel check} -body {
    set lines [split [wells::sum_lines $inventory] \n]
    list [expr {"let leak_p = leak_p + abs(@$pmos\[id\]) * (@$pmos\[vgs\] lt 0.5 * vdd)" in $lines}] \
        [llength [lsearch -all $lines "let leak_n = leak_n *"]]
} -result {1 0}

test wells-3.6 {channel currents are saved for the generators alone} -body {
    wells::probe_lines $inventory
} -result ".control
save @$pmos\[ibs\] @$pmos\[ibd\]
save @$nmos\[ibs\] @$nmos\[ibd\] @$nmos\[id\]
save @$diode\[id\]
.endc
"

# FIGURES

test wells-4.1 {print and meas lines, signs and exponents} -body {
    set figures [wells::figures [wells::read_file [case_file wells_deck.out]] \
        {vddl_array_low total_low_na vb_low_mv junctions_low_na area_n_um2}]
    list [dict keys $figures] \
        [near [dict get $figures vddl_array_low] -6.60757e-06 1e-12] \
        [near [dict get $figures total_low_na] 7012.345 1e-9] \
        [near [dict get $figures vb_low_mv] 337.1 1e-9] \
        [near [dict get $figures junctions_low_na] -12.5 1e-9] \
        [near [dict get $figures area_n_um2] 550.0 1e-9]
} -result {{vddl_array_low total_low_na vb_low_mv junctions_low_na area_n_um2} 1 1 1 1 1}

test wells-4.2 {a figure that is not printed} -body {
    refuses {wells::figures [wells::read_file [case_file wells_deck.out]] {total_low_na total_high_na}}
} -result 1

test wells-4.3 {a figure that is not a number} -body {
    refuses {wells::figures "total_low_na = nan\n" {total_low_na}}
} -result 1

test wells-4.4 {a figure printed twice} -body {
    refuses {wells::figures "total_low_na = 1.0e+00\ntotal_low_na = 2.0e+00\n" {total_low_na}}
} -result 1

test wells-4.5 {a log with no figures at all} -body {
    refuses {wells::figures "" {total_low_na}}
} -result 1

# LARGER OF TWO

test wells-5.1 {larger first} -body {
    wells::larger {low 7.012 high 7.004} low high
} -result {low 7.012}

test wells-5.2 {larger second} -body {
    wells::larger {low 7.004 high 7.012} low high
} -result {high 7.012}

# CHECKS ON THE SPLIT

# 100 nA into VB (60 junctions, 40 generators), 300 nA of channels and 600 nA
# from the periphery.
proc split_figures {args} {
    set figures [dict create total_low_na 1000.0 junctions_low_na 60.0 generators_low_na 40.0 \
        channels_low_na 300.0 columns_vddl_low_na 100.0 shifters_vddl_low_na 0.0 \
        shifters_vddh_low_na 200.0 control_vddl_low_na 50.0 control_vddh_low_na 50.0 \
        decoder_vddl_low_na 50.0 decoder_vddh_low_na 50.0 data_vddh_low_na 100.0 \
        array_n_low_na 70.0 gen_n_low_na 29.0 reverse_low_na 0.5 dnw_low_na 0.5]
    return [dict merge $figures $args]
}

test wells-6.1 {a split that adds up and balances} -body {
    wells::check_split [split_figures] low
} -result {1000.0 100.0 100.0}

test wells-6.2 {a part with its sign swapped} -body {
    refuses {wells::check_split [split_figures shifters_vddh_low_na -200.0] low}
} -result 1

test wells-6.3 {more current out of VB than into it} -body {
    refuses {wells::check_split [split_figures gen_n_low_na 58.0] low}
} -result 1

test wells-6.4 {a total drawn the wrong way} -body {
    refuses {wells::check_split [split_figures total_low_na -1000.0] low}
} -result 1

test wells-6.5 {channels by difference and by sum agree} -body {
    set figures [dict create]
    dict for {name value} [split_figures] {
        dict set figures [string map {_low_ _high_} $name] $value
    }
    list [wells::check_split [dict replace $figures channels_off_n_na 101.0 channels_off_p_na 200.0] high] \
        [refuses {wells::check_split [dict replace $figures channels_off_n_na 0.0 channels_off_p_na 150.0] high}]
} -result {{1000.0 100.0 100.0} 1}

# DECK LINE AGAINST PORTS

test wells-7.1 {rails on the nodes of their own name} -body {
    wells::check_instance "title\nxdut a b\n+ vddl_x vss_y top\n" xdut {A B VDDL_X VSS_Y}
} -result {}

test wells-7.2 {two rails swapped} -body {
    refuses {wells::check_instance "title\nxdut a b vss_y vddl_x top\n" xdut {A B VDDL_X VSS_Y}}
} -result 1

test wells-7.3 {a node missing} -body {
    refuses {wells::check_instance "title\nxdut a vddl_x vss_y top\n" xdut {A B VDDL_X VSS_Y}}
} -result 1

# CORNERS AND FORMAT

test wells-8.1 {a corner at its own supply and temperature} -body {
    list [wells::corner ff] [wells::corner tt]
} -result {{ff 70 0.6 1.98} {tt 27 0.55 1.8}}

test wells-8.2 {an unknown corner} -body {
    refuses {wells::corner ff70}
} -result 1

test wells-8.3 {nanoamps to three figures} -body {
    lmap value {7012.3 121.46 44.84 4.654 0.1004 -0.00042 0.0 -0.0} {wells::nanoamps $value}
} -result {7012 121 44.8 4.65 0.100 -4.2e-04 0 0}

# BIPOLARS AGAINST STANDBY

test wells-9.1 {the larger estimate of each type, fitted first} -body {
    set shares [wells::bipolar_shares {npn_area_na 68.0 npn_fit_na 78.0 pnp_area_na 0.45 pnp_fit_na 0.93} 7800.0]
    lmap share $shares {lassign $share type estimate value percent above; list $type $estimate $value [format %.4f $percent] $above}
} -result {{npn fit 78.0 1.0000 0} {pnp fit 0.93 0.0119 0}}

test wells-9.2 {the larger estimate of each type, by area first} -body {
    set shares [wells::bipolar_shares {npn_area_na 78.0 npn_fit_na 68.0 pnp_area_na 0.93 pnp_fit_na 0.45} 7800.0]
    lmap share $shares {lassign $share type estimate value; list $type $estimate $value}
} -result {{npn area 78.0} {pnp area 0.93}}

test wells-9.3 {above a tenth of standby, and just below it} -body {
    list [lmap share [wells::bipolar_shares {npn_area_na 78.0 npn_fit_na 68.0 pnp_area_na 77.0 pnp_fit_na 0.45} 771.0] {lindex $share 4}] \
        [lmap share [wells::bipolar_shares {npn_area_na 78.0 npn_fit_na 68.0 pnp_area_na 77.0 pnp_fit_na 0.45} 781.0] {lindex $share 4}]
} -result {{1 0} {0 0}}

test wells-9.4 {a collector current that flows the wrong way} -body {
    refuses {wells::bipolar_shares {npn_area_na -78.0 npn_fit_na -68.0 pnp_area_na 0.9 pnp_fit_na 0.4} 7800.0}
} -result 1

test wells-9.5 {no standby current to compare with} -body {
    refuses {wells::bipolar_shares {npn_area_na 78.0 npn_fit_na 68.0 pnp_area_na 0.9 pnp_fit_na 0.4} 0.0}
} -result 1

test wells-10.1 {no arguments give the default number of jobs} -body {
    wells::jobs_option {} 4
} -result 4

test wells-10.2 {--jobs N gives N} -body {
    wells::jobs_option {--jobs 3} 4
} -result 3

test wells-10.3 {a garbled or missing count fails} -body {
    list [refuses {wells::jobs_option {--jobs x} 4}] [refuses {wells::jobs_option {--jobs 0} 4}] \
        [refuses {wells::jobs_option {--jobs} 4}] [refuses {wells::jobs_option {--cores 2} 4}]
} -result {1 1 1 1}

test wells-10.4 {the design includes every leaf netlist and the standard cells} -body {
    set design_dir [tcltest::makeDirectory design_root]
    file mkdir [file join $design_dir build netlist]
    foreach cell {b a} {
        close [open [file join $design_dir build netlist $cell.spice] w]
    }
    set lines [split [string trim [wells::leaf_design $design_dir scripts/x.tcl]] \n]
    list [lindex $lines 0] [file tail [lindex $lines 1]] [file tail [lindex $lines 2]] \
        [string match {*sky130_fd_sc_hd.spice} [lindex $lines 3]] [llength $lines]
} -result {{* Written by scripts/x.tcl} a.spice b.spice 1 4}

test wells-10.5 {no leaf netlists fail} -body {
    refuses {wells::leaf_design [tcltest::makeDirectory empty_root] scripts/x.tcl}
} -result 1
