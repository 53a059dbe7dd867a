package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join $::root scripts lib files.tcl]
source [file join $::root scripts lib netlist_reader.tcl]
source [file join $::root scripts lib junction_currents.tcl]

proc refuses {script} {
    set caught [catch {uplevel 1 $script} message options]
    return [expr {$caught == 1 && [dict get $options -errorcode] eq {JUNCTION_CURRENTS FAIL}}]
}

proc array_circuits {} {
    return [netlist_reader::subckts [files::read_file [case_file junction_currents_array.spice]]]
}

# DEVICE INVENTORY

test junction_currents-1.1 {every MOSFET and the diode, named as ngspice knows them} -body {
    junction_currents::devices [array_circuits] arr xdut.xarr {cell array gen generator}
} -result {{m.xdut.xarr.xc0.xmpu.msky130_fd_pr__pfet_01v8_lvt p array} {m.xdut.xarr.xc0.xmpd.msky130_fd_pr__nfet_01v8_lvt n array} {m.xdut.xarr.xc1.xmpu.msky130_fd_pr__pfet_01v8_lvt p array} {m.xdut.xarr.xc1.xmpd.msky130_fd_pr__nfet_01v8_lvt n array} {m.xdut.xarr.xgen.xmgn.msky130_fd_pr__nfet_01v8_lvt n generator} {m.xdut.xarr.xgen.xmgp.msky130_fd_pr__pfet_01v8_lvt p generator} {d.xdut.xarr.xdnw.dsky130_fd_pr__model__parasitic__diode_ps2dn diode well}}

test junction_currents-1.2 {a leaf that is not listed} -body {
    refuses {junction_currents::devices [array_circuits] arr xdut.xarr {cell array}}
} -result 1

test junction_currents-1.3 {a device whose body is not on VB} -body {
    refuses {junction_currents::devices [array_circuits] arr_tied xdut.xarr {cell_tied array}}
} -result 1

test junction_currents-1.4 {a leaf holding something other than a MOSFET} -body {
    refuses {junction_currents::devices [array_circuits] arr_resistor xdut.xarr {cell_resistor array}}
} -result 1

test junction_currents-1.5 {a listed leaf with no netlist} -body {
    refuses {junction_currents::devices [array_circuits] arr_unknown xdut.xarr {cell array rom array}}
} -result 1

test junction_currents-1.6 {a top that is not there} -body {
    refuses {junction_currents::devices [array_circuits] core xdut.xcore {cell array}}
} -result 1

# GENERATED CONTROL LINES

set pmos m.x.xc.xmpu.msky130_fd_pr__pfet_01v8_lvt
set nmos m.x.xg.xmgn.msky130_fd_pr__nfet_01v8_lvt
set diode d.x.xdnw.dsky130_fd_pr__model__parasitic__diode_ps2dn
set inventory [list [list $pmos p array] [list $nmos n generator] [list $diode diode well]]

test junction_currents-2.1 {forward p+ current flows into VB, reverse current out of it} -body {
    set lines [split [junction_currents::sum_lines $inventory] \n]
    list [expr {"let pf_array = pf_array + @$pmos\[ibs\] * (@$pmos\[ibs\] gt 0)" in $lines}] \
        [expr {"let pr_array = pr_array - @$pmos\[ibd\] * (@$pmos\[ibd\] lt 0)" in $lines}] \
        [llength [lsearch -all $lines "let pf_array = *"]] [llength [lsearch -all $lines "let nf_array = *"]]
} -result {1 1 3 1}

test junction_currents-2.2 {generator NMOS: junctions out of VB and its channel} -body {
    set lines [split [junction_currents::sum_lines $inventory] \n]
    list [expr {"let nf_generator = nf_generator + @$nmos\[ibs\] * (@$nmos\[ibs\] gt 0)" in $lines}] \
        [expr {"let ch_genn = ch_genn + @$nmos\[id\]" in $lines}] \
        [llength [lsearch -all $lines "let ch_genp = ch_genp *"]]
} -result {1 1 0}

test junction_currents-2.3 {the deep n-well diode counts from VB to the substrate} -body {
    expr {"let dnw = dnw - @$diode\[id\]" in [split [junction_currents::sum_lines $inventory] \n]}
} -result 1

test junction_currents-2.4 {emitters are the junctions forward biased by more than 25 mV} -body {
    expr {"let area_p = area_p + @$pmos\[as\] * (@$pmos\[vbs\] gt 0.025) + @$pmos\[ad\] * ((@$pmos\[vbs\] - @$pmos\[vds\]) gt 0.025)"
        in [split [junction_currents::sum_lines $inventory] \n]}
} -result 1

test junction_currents-2.5 {only array devices enter the channel check} -body {
    set lines [split [junction_currents::sum_lines $inventory] \n]
    list [expr {"let leak_p = leak_p + abs(@$pmos\[id\]) * (@$pmos\[vgs\] lt 0.5 * vdd)" in $lines}] \
        [llength [lsearch -all $lines "let leak_n = leak_n *"]]
} -result {1 0}

test junction_currents-2.6 {channel currents are saved for the generators alone} -body {
    junction_currents::probe_lines $inventory
} -result ".control
save @$pmos\[ibs\] @$pmos\[ibd\]
save @$nmos\[ibs\] @$nmos\[ibd\] @$nmos\[id\]
save @$diode\[id\]
.endc
"
