#!/usr/bin/env tclsh
# Read energy of every block at tt, 27 C, 0.55 V, outside signoff. The macro's
# SPICE levels are flattened into one subcircuit whose leaf cells each draw
# VDDL and VDDH from a rail of their block, and the energy bench's stimulus,
# window and method are run on it.
# Usage: tclsh scripts/energy_split.tcl ?REFERENCE_LOG?
#   REFERENCE_LOG  run.log of the energy bench at tt, whose read_pj the sum
#                  of the blocks must match within 5%

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cells.tcl]
set work [file join $root build study energy_split]
file mkdir $work
set reference_log [lindex $argv 0]

# BLOCKS
# Leaf instances by their path in the macro. The first pattern that matches
# names the block, and anything unmatched is reported under its top instance.
set blocks {
    {^xcontrol\.xl(ce|we|a[0-9])$}  address_and_control_latches
    {^xcontrol\.xlop}               latch_opening
    {^xcontrol\.xwle}               wordline_enable
    {^xcontrol\.x(clk|del)}         clock_and_delay_line
    {^xcontrol\.xpch}               precharge_enable
    {^xcontrol\.x(wr|wen|rd)}       write_and_read_enables
    {^xcontrol\.xsae}               sense_enable
    {^xdata}                        data_latches
    {^xdecoder\.xvwl$}              wordline_supply
    {^xdecoder\.x(wd|rwd)}          wordline_drivers
    {^xdecoder}                     decoder
    {^xcolumn[0-9]+\.xshift$}       level_shifters
    {^xcolumn}                      columns
    {^xreplica}                     columns
    {^xarray$}                      array
    {^xwell$}                       array
}
set hierarchy {woonap control row_decoder column}

# NETLIST
proc read_subcircuits {paths} {
    set circuits [dict create]
    foreach path $paths {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set lines {}
        foreach line [split $text \n] {
            if {[string match +* $line] && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } elseif {![string match \\** [string trim $line]]} {
                lappend lines $line
            }
        }
        set name ""
        foreach line $lines {
            set fields [regexp -all -inline {\S+} $line]
            switch -glob -- [string tolower [lindex $fields 0]] {
                .subckt {
                    set name [string tolower [lindex $fields 1]]
                    dict set circuits $name ports [lrange $fields 2 end]
                    dict set circuits $name instances {}
                }
                .ends {set name ""}
                x* {
                    if {$name eq ""} {
                        error "energy_split: instance outside a subcircuit in $path"
                    }
                    dict with circuits $name {lappend instances $fields}
                }
                "" {}
                default {
                    if {$name ne ""} {
                        error "energy_split: '$line' in $name is not a subcircuit call"
                    }
                }
            }
        }
    }
    return $circuits
}

proc block_of {path} {
    foreach {pattern block} $::blocks {
        if {[regexp $pattern $path]} {
            return $block
        }
    }
    return "[lindex [split $path .] 0]_other"
}

# Leaf calls of circuit with its nets mapped through map, paths relative to
# the macro. An inner net keeps its hierarchical name (xcolumn0.dl), so that
# the benches' .ic lines still reach it.
proc flatten {circuits circuit prefix map} {
    set leaves {}
    foreach fields [dict get $circuits $circuit instances] {
        set name [string tolower [lindex $fields 0]]
        set called [string tolower [lindex $fields end]]
        set nets {}
        foreach net [lrange $fields 1 end-1] {
            set key [string tolower $net]
            lappend nets [expr {[dict exists $map $key] ? [dict get $map $key] : "$prefix$key"}]
        }
        set path "$prefix$name"
        if {$called in $::hierarchy} {
            set inner [dict create]
            foreach port [dict get $circuits $called ports] net $nets {
                dict set inner [string tolower $port] $net
            }
            lappend leaves {*}[flatten $circuits $called "$path." $inner]
        } else {
            lappend leaves [list $path $nets $called]
        }
    }
    return $leaves
}

set circuits [read_subcircuits [lmap name $hierarchy {file join $root spice $name.spice}]]
set ports [lmap port [dict get $circuits woonap ports] {string tolower $port}]
set map [dict create]
foreach port $ports {dict set map $port $port}

set rails {}
set body {}
foreach leaf [flatten $circuits woonap "" $map] {
    lassign $leaf path nets called
    set block [block_of $path]
    set nets [lmap net $nets {
        if {$net in {vddl vddh}} {
            set rail ${net}_$block
            if {$rail ni $rails} {lappend rails $rail}
            set rail
        } else {
            set net
        }
    }]
    lappend body "[string map {. _} $path] [join $nets] $called"
}
set rails [lsort $rails]
set signals [lmap port $ports {expr {$port in {vddl vddh} ? [continue] : $port}}]

# WINDOW, from the energy bench
set channel [open [file join $root benches energy.sp]]
set energy_deck [read $channel]
close $channel
if {![regexp {integ i\(vddl\) from=(\S+) to=(\S+)} $energy_deck -> from to]
        || ![regexp {charge_vddl / ([0-9]+)} $energy_deck -> reads]} {
    puts stderr "energy_split: no window or read count found in benches/energy.sp"
    exit 1
}

# DECK
exec tclsh [file join $root scripts header.tcl] tt 27 0.55 1.8 > [file join $work header.spice]
set channel [open [file join $work .spiceinit] w]
puts $channel "set ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $channel

set deck [list "energy split: read energy of every block" ".include header.spice"]
foreach path [lsort [glob [file join $root build netlist *.spice]]] {
    lappend deck ".include $path"
}
lappend deck ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
set array [expr {[cells::drawn] ? "build/extracted/array.spice" : "spice/array.spice"}]
foreach path [list $array spice/well_junction.spice benches/harness.spice benches/stimulus/energy.spice] {
    lappend deck ".include [file join $root $path]"
}
lappend deck ".subckt woonap_split [join $signals] [join $rails]" {*}$body ".ends woonap_split"
lappend deck "vss vss 0 0" "vddh_bench vddh_bench 0 {vddh}"
foreach rail $rails {
    set level [expr {[string match vddh_* $rail] ? "{vddh}" : "{vdd}"}]
    lappend deck "v$rail $rail 0 $level"
}
set inputs [lmap signal $signals {expr {[regexp {^(clk|ce|we|a[0-9]+|d[0-9]+)$} $signal] ? $signal : [continue]}}]
set outputs [lmap signal $signals {expr {[regexp {^q[0-9]+$} $signal] ? $signal : [continue]}}]
set sources [lmap signal $inputs {expr {$signal eq "clk" ? "clk_src" : "${signal}_in"}}]
lappend deck "xbench [join $sources] [join $inputs] [join $outputs] vddh_bench vss harness"
lappend deck "xdut [join $signals] [join $rails] woonap_split"
lappend deck ".csparam vdd={vdd}" ".csparam vddh={vddh}" ".option klu method=gear"
lappend deck ".control" "set num_threads=1" "save [join [lmap rail $rails {set rail i(v$rail)}]]" "tran 5n 18100n 0 20n"
foreach rail $rails {
    set level [expr {[string match vddh_* $rail] ? "vddh" : "vdd"}]
    lappend deck "meas tran charge_$rail integ i(v$rail) from=$from to=$to"
    lappend deck "let pj_$rail = -1e12 * $level * charge_$rail / $reads"
    lappend deck "print pj_$rail"
}
lappend deck ".endc" ".end"
set channel [open [file join $work deck.sp] w]
puts $channel [join $deck \n]
close $channel

# RUN
if {[catch {exec sh -c "cd [file join $work] && ngspice -b deck.sp > deck.log 2>&1"} message]} {
    puts stderr "energy_split: ngspice failed, see [file join $work deck.log]"
    exit 1
}
set channel [open [file join $work deck.log]]
set log [read $channel]
close $channel

# TABLE
set total 0.0
puts [format "%-30s %8s %8s" block vddl_pj vddh_pj]
set missing 0
foreach rail $rails {
    if {![regexp "pj_$rail = (\\S+)" $log -> value]} {
        puts stderr "energy_split: no energy for $rail in [file join $work deck.log]"
        set missing 1
        continue
    }
    regexp {^(vddl|vddh)_(.*)$} $rail -> supply block
    dict set table $block $supply $value
    set total [expr {$total + $value}]
}
if {$missing} {
    exit 1
}
dict for {block energies} $table {
    set low [expr {[dict exists $energies vddl] ? [format %.3f [expr {abs([dict get $energies vddl]) < 5e-4 ? 0.0 : [dict get $energies vddl]}]] : "-"}]
    set high [expr {[dict exists $energies vddh] ? [format %.3f [expr {abs([dict get $energies vddh]) < 5e-4 ? 0.0 : [dict get $energies vddh]}]] : "-"}]
    puts [format "%-30s %8s %8s" $block $low $high]
}
puts [format "%-30s %8.3f" total $total]

if {$reference_log ne ""} {
    set channel [open $reference_log]
    set text [read $channel]
    close $channel
    if {![regexp {read_pj = (\S+)} $text -> reference]} {
        puts stderr "energy_split: no read_pj in $reference_log"
        exit 1
    }
    set difference [expr {100.0 * ($total - $reference) / $reference}]
    puts [format "energy bench %.3f pJ, sum of blocks %+.1f%%" $reference $difference]
    if {abs($difference) > 5.0} {
        puts stderr "energy_split: the blocks add up to more than 5% away from the energy bench"
        exit 1
    }
}
