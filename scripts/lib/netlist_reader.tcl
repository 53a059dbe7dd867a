namespace eval netlist_reader {}

proc netlist_reader::fail {message} {
    return -code error -errorcode {NETLIST_READER FAIL} $message
}

# Continuations joined, comments dropped, with ngspice's inline comments
# after ' $ ' or ';'
proc netlist_reader::lines {text} {
    set result {}
    foreach line [split [string map {\r {}} $text] \n] {
        regsub {(^|\s)(\$\s|;).*$} $line "" line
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
proc netlist_reader::words {line} {
    set equals [string first = $line]
    if {$equals < 0} {
        return [regexp -all -inline {\S+} $line]
    }
    return [lrange [regexp -all -inline {\S+} [string range $line 0 $equals-1]] 0 end-1]
}

proc netlist_reader::subckts {text} {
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
