# Hierarchical node names of SPICE netlists, to find .ic, .nodeset and probe
# lines of a bench that name a node its netlist does not have.

namespace eval spice {}

# READING

# Lines of a file with comments dropped and continuations joined, lower case.
proc spice::lines {path} {
    if {![file isfile $path]} {
        return -code error "spice: no file $path"
    }
    set channel [open $path]
    set text [string tolower [read $channel]]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        set line [string trim [regsub {(^|\s)[;$].*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Node count of each kind of element that is not a subcircuit call.
proc spice::node_count {letter} {
    switch -- $letter {
        m {return 4}
        q {return 3}
        e - g {return 4}
        default {return 2}
    }
}

# Adds the subcircuits of a file to design, a dict of name -> {nets instances}
# where nets are the inner nets (ports are reached by their name in the
# parent, as ngspice flattens them) and instances is a dict of instance ->
# subcircuit, and returns it. Lines
# outside any subcircuit go to the entry "" (the top level). A later
# definition replaces an earlier one of the same name. With title 1 the first
# line is a deck's title and is skipped.
proc spice::add {design path {title 0}} {
    set current ""
    set nets {}
    set instances {}
    set control 0
    set lines [lines $path]
    if {$title} {
        set lines [lrange $lines 1 end]
    }
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [lindex $fields 0]
        switch -- $first {
            .control {set control 1; continue}
            .endc {set control 0; continue}
        }
        if {$control} {
            continue
        }
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                return -code error "spice: nested .subckt in $path"
            }
            set current [lindex $fields 1]
            set ports [plain [lrange $fields 2 end]]
            set nets {}
            set instances {}
            continue
        }
        if {$first eq ".ends"} {
            if {$current eq ""} {
                return -code error "spice: .ends without .subckt in $path"
            }
            set inner [lsort -unique [lmap net $nets {expr {$net in $ports ? [continue] : $net}}]]
            dict set design $current [list $inner $instances]
            set current ""
            continue
        }
        if {[string index $first 0] eq "."} {
            continue
        }
        set letter [string index $first 0]
        if {$letter eq "x"} {
            set plain [plain [lrange $fields 1 end]]
            set nodes [lrange $plain 0 end-1]
            set called [list $first [lindex $plain end]]
        } else {
            set nodes [lrange $fields 1 [node_count $letter]]
            set called {}
        }
        if {$current ne ""} {
            lappend nets {*}$nodes
            lappend instances {*}$called
        } else {
            if {[dict exists $design ""]} {
                lassign [dict get $design ""] top_nets top_instances
            } else {
                set top_nets {}
                set top_instances {}
            }
            dict set design "" [list [lsort -unique [concat $top_nets $nodes]] [concat $top_instances $called]]
        }
    }
    if {$current ne ""} {
        return -code error "spice: .subckt $current has no .ends in $path"
    }
    return $design
}

# Fields up to the first parameter assignment.
proc spice::plain {fields} {
    set plain {}
    foreach field $fields {
        if {[string first = $field] >= 0} {
            break
        }
        lappend plain $field
    }
    return $plain
}

# RESOLVING

# Empty when path (x1.x2.net, as ngspice flattens it) names a net of design,
# else the reason.
proc spice::missing {design path} {
    set path [string tolower $path]
    set parts [split $path .]
    set cell ""
    set walked {}
    foreach part [lrange $parts 0 end-1] {
        if {![dict exists $design $cell]} {
            return "$path: no subcircuit '$cell' for [join $walked .]"
        }
        set instances [lindex [dict get $design $cell] 1]
        if {![dict exists $instances $part]} {
            set where [expr {$cell eq "" ? "the top level" : "subcircuit $cell"}]
            return "$path: no instance '$part' in $where"
        }
        set cell [dict get $instances $part]
        lappend walked $part
    }
    if {![dict exists $design $cell]} {
        return "$path: no subcircuit '$cell' for [join $walked .]"
    }
    set net [lindex $parts end]
    if {$net ni [lindex [dict get $design $cell] 0]} {
        set where [expr {$cell eq "" ? "the top level" : "subcircuit $cell"}]
        return "$path: no net '$net' in $where"
    }
    return ""
}

# BENCH DECKS

# Nodes named by .ic and .nodeset cards and by v() in .save, save and let,
# in a deck and the files it includes (paths relative to the including file).
proc spice::named_nodes {path} {
    set nodes {}
    set control 0
    foreach line [lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        set first [lindex $fields 0]
        switch -- $first {
            .control {set control 1; continue}
            .endc {set control 0; continue}
            .include - .inc {
                set included [string trim [lindex $fields 1] {"'}]
                lappend nodes {*}[named_nodes [file join [file dirname $path] $included]]
                continue
            }
        }
        if {$first in {.ic .nodeset .save} || ($control && $first in {save let})} {
            foreach {- node} [regexp -all -inline {v\(([^),]+)\)} $line] {
                lappend nodes $node
            }
        }
    }
    return [lsort -unique $nodes]
}

# Every .ic, .nodeset or probe node of a deck that its netlist lacks. The
# deck's own lines and includes come first, then library files that supply
# its cells, which replace any subcircuit of the same name.
proc spice::deck_missing {deck library} {
    set design [dict create]
    set design [read_deck $design $deck]
    foreach path $library {
        set design [add $design $path]
    }
    set missing {}
    foreach node [named_nodes $deck] {
        set reason [missing $design $node]
        if {$reason ne ""} {
            lappend missing $reason
        }
    }
    return $missing
}

proc spice::read_deck {design path {title 1}} {
    set design [add $design $path $title]
    foreach line [lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] in {.include .inc}} {
            set included [string trim [lindex $fields 1] {"'}]
            set design [read_deck $design [file join [file dirname $path] $included] 0]
        }
    }
    return $design
}
