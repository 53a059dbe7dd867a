source [file join [file dirname [info script]] netlist_reader.tcl]

namespace eval rail_split {
    variable supplies {VDDL VDDH}
}

proc rail_split::fail {message} {
    return -code error -errorcode {RAIL_SPLIT FAIL} $message
}

# Copies of subcircuits in which each group of instances has supplies of its
# own (VDDL_ARRAY, VDDH_SHIFTERS), so that one source measures one group. The
# spec holds OLD NEW RULES, children first, and each rule PATTERN GROUP EXTRA,
# where EXTRA lists further nets that the group gets a copy of. New rails are
# appended to the ports in sorted order and unused supply ports are dropped.
proc rail_split::split_rails {text spec} {
    variable supplies
    set circuits [netlist_reader::subckts $text]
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
            set words [netlist_reader::words $line]
            set instance [lindex $words 0]

            # A wire load to a signal draws from no rail, so it stays as it is.
            if {[string match -nocase c* $instance] && [llength $words] == 4} {
                foreach node [lrange $words 1 2] {
                    if {[string toupper $node] in $supplies} {
                        fail "capacitor $instance of $old on supply $node cannot be given to a group"
                    }
                }
                lappend body $line
                continue
            }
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
