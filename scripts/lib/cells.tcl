# Node names of the array's cells for .ic, .nodeset and probes. The array is
# drawn once its [[cell]] entry in signoff/woonap.toml has a layout, and then
# every bench simulates its flat extraction, where x1/n is written x1_n.

namespace eval cells {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable config [file join $root signoff woonap.toml]
    variable drawn ""
}

# LAYOUT STATE

# A key of the array's own [[cell]] entry in a configuration, empty when the
# entry does not set it
proc cells::array_key {path key} {
    if {![file isfile $path]} {
        return -code error "cells: no configuration $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set table ""
    set name ""
    set value ""
    set found ""
    foreach line [concat $lines {{[end]}}] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[regexp {^\[} $line]} {
            if {$table eq "cell" && $name eq "array"} {
                set found $value
            }
            set table [expr {$line eq "\[\[cell\]\]" ? "cell" : ""}]
            set name ""
            set value ""
        } elseif {$table eq "cell" && [regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> field text]} {
            if {$field eq "name"} {
                set name $text
            } elseif {$field eq $key} {
                set value $text
            }
        }
    }
    return $found
}

proc cells::read_drawn {path} {
    return [expr {[array_key $path layout] ne ""}]
}

# A study that simulates the schematic array names its nodes with view
# schematic, whatever the configuration says.
proc cells::set_view {view} {
    variable drawn
    switch -- $view {
        schematic {set drawn 0}
        drawn {set drawn 1}
        default {return -code error "cells: view '$view' is not schematic or drawn"}
    }
}

proc cells::drawn {} {
    variable drawn
    variable config
    if {$drawn eq ""} {
        set drawn [read_drawn $config]
    }
    return $drawn
}

# The netlist that signoff simulates for the drawn array: the array's
# extracted key in the configuration, or else Magic's extraction.
proc cells::read_extracted {path} {
    set found [array_key $path extracted]
    return [expr {$found eq "" ? "build/extracted/array.spice" : $found}]
}

proc cells::extracted {} {
    variable config
    return [read_extracted $config]
}

# NAMES

# Node of a cell: prefix is the array instance path (xdut.xarray), name the
# cell's instance name inside the array (xr0c0), node its net (q).
proc cells::node {prefix name node} {
    set separator [expr {[drawn] ? "_" : "."}]
    return "$prefix.$name$separator$node"
}

proc cells::bitcell {row column} {
    return "xr${row}c$column"
}

# START VALUES

# The .ic line (and with nodeset 1 the .nodeset line too) that holds bit in
# a storage pair, high on node and low on node_bar for a 1.
proc cells::pair {node node_bar bit {nodeset 0} {level vdd}} {
    if {$bit ni {0 1}} {
        return -code error "cells: bit '$bit' is not 0 or 1"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $level]} {
        return -code error "cells: level '$level' is not a parameter name"
    }
    set high [expr {$bit ? "{$level}" : 0}]
    set low [expr {$bit ? 0 : "{$level}"}]
    set values "v($node)=$high v($node_bar)=$low"
    set lines {}
    if {$nodeset} {
        lappend lines ".nodeset $values"
    }
    lappend lines ".ic $values"
    return [join $lines \n]
}

proc cells::start {prefix name bit {nodeset 0} {level vdd}} {
    return [pair [node $prefix $name q] [node $prefix $name qb] $bit $nodeset $level]
}

# Start values of a 16-bit word in row of the array at prefix.
proc cells::word {prefix row data {nodeset 0} {level vdd}} {
    set lines {}
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend lines [start $prefix [bitcell $row $bit] [expr {($data >> $bit) & 1}] $nodeset $level]
    }
    return [join $lines \n]
}
