namespace eval wave {}

# ERRORS AND OPTIONS

proc wave::fail {message} {
    return -code error -errorcode {WAVE FAIL} $message
}

# Any failure lands here. Scripts print their figures last, so a failed run
# prints none.
proc wave::main {body} {
    if {[catch {uplevel 1 $body} message]} {
        note $message
        exit 1
    }
    exit 0
}

proc wave::note {message} {
    puts stderr "[file tail $::argv0]: $message"
}

proc wave::options {argv usage allowed {repeatable {}}} {
    set options [dict create]
    while {[llength $argv] > 0} {
        set argv [lassign $argv flag]
        if {$flag in {-h --help}} {
            puts $usage
            exit 0
        }
        set name [string range $flag 2 end]
        if {![string match --* $flag] || ($name ni $allowed && $name ni $repeatable)} {
            fail "unknown option '$flag'\n$usage"
        }
        if {[llength $argv] == 0} {
            fail "option $flag needs a value"
        }
        set argv [lassign $argv value]
        if {$name in $repeatable} {
            dict lappend options $name $value
        } elseif {[dict exists $options $name]} {
            fail "option $flag given twice"
        } else {
            dict set options $name $value
        }
    }
    return $options
}

proc wave::data_file {options default} {
    if {[dict exists $options data]} {
        return [dict get $options data]
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        fail "no --data given and SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $default]
}

proc wave::voltage {options name variable} {
    if {[dict exists $options $name]} {
        set value [dict get $options $name]
        set source --$name
    } elseif {[info exists ::env($variable)]} {
        set value $::env($variable)
        set source $variable
    } else {
        fail "no --$name given and $variable is not set"
    }
    if {![regexp {^[-+.0-9eE]+$} $value] || ![string is double -strict $value]
            || $value <= 0 || $value > 10} {
        fail "$source is '$value', not a supply in volts"
    }
    return [scan $value %e]
}

# A time option in ns, returned in seconds. It is divided by 1e9 rather than
# multiplied by 1e-9, so that 4000 gives the same double as 4e-06 in a data
# file and a window can end on the last sample.
proc wave::nanoseconds {text what} {
    if {![regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
        fail "$what '$text' is not a time in ns"
    }
    return [expr {[scan $text %e] / 1e9}]
}

# Decimal or 0x hexadecimal, read with scan so that a leading zero is not octal.
# Returns the empty string for anything else.
proc wave::integer {text} {
    if {[regexp {^0[xX][0-9a-fA-F]+$} $text]} {
        scan $text %x value
    } elseif {[regexp {^[0-9]+$} $text]} {
        scan $text %d value
    } else {
        return ""
    }
    return $value
}

proc wave::figure {name value {format %.3f}} {
    puts "$name = [format $format $value]"
}

# READER

proc wave::read {path} {
    if {![file isfile $path]} {
        fail "no data file $path"
    }
    set channel [open $path]
    set lines [split [string trim [string map {\r {}} [::read $channel]]] \n]
    close $channel

    set lines [lsearch -all -inline -not -regexp $lines {^\s*$}]
    if {[llength $lines] < 2} {
        fail "$path holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string is double -strict [lindex $names 0]]} {
        fail "$path has no line of vector names (written without wr_vecnames?)"
    }
    set width [llength $names]
    if {$width < 2} {
        fail "$path has fewer than two columns"
    }

    set columns [lrepeat $width {}]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        # Tcl would take nan, inf and hexadecimal as numbers, and expr
        # would read a leading zero as octal, so only decimal characters pass
        # and the values go through scan.
        if {[regexp {[^-+.0-9eE \t]} $line]} {
            fail "$path line $line_number has a field that is not a number"
        }
        if {[llength $line] != $width} {
            fail "$path line $line_number has [llength $line] fields, not $width"
        }
        set index 0
        foreach value $line {
            if {![string is double -strict $value]} {
                fail "$path line $line_number has a field that is not a number ($value)"
            }
            lset columns $index end+1 [scan $value %e]
            incr index
        }
    }

    set scale [lindex $columns 0]
    set direction [expr {[lindex $scale 1] > [lindex $scale 0] ? 1 : -1}]
    set previous [lindex $scale 0]
    set line_number 2
    foreach value [lrange $scale 1 end] {
        incr line_number
        if {($value - $previous) * $direction <= 0} {
            fail "$path scale ([lindex $names 0]) is not monotonic at line $line_number"
        }
        set previous $value
    }
    return [dict create path $path names $names columns $columns]
}

proc wave::width {wave} {
    return [llength [dict get $wave names]]
}

proc wave::rows {wave} {
    return [llength [lindex [dict get $wave columns] 0]]
}

proc wave::expect_width {wave width} {
    if {[width $wave] != $width} {
        fail "[dict get $wave path] has [width $wave] columns ([dict get $wave names]), not $width"
    }
}

proc wave::position {wave index} {
    return [lindex [dict get $wave columns] $index]
}

# Names are matched without case and without a v() wrapper, so v(q0) and Q0
# both serve for q0. A hierarchical name (xdut.q0) serves when nothing
# matches exactly.
proc wave::column {wave name} {
    set wanted [string tolower $name]
    set exact {}
    set tail {}
    set index 0
    foreach vector [dict get $wave names] {
        set bare [string tolower $vector]
        regexp {^v\((.*)\)$} $bare -> bare
        if {$bare eq $wanted} {
            lappend exact $index
        } elseif {[string match *.$wanted $bare]} {
            lappend tail $index
        }
        incr index
    }
    set found [expr {[llength $exact] > 0 ? $exact : $tail}]
    if {[llength $found] == 0} {
        fail "[dict get $wave path] has no column $name"
    }
    if {[llength $found] > 1} {
        set matches [lmap index $found {lindex [dict get $wave names] $index}]
        fail "[dict get $wave path] has more than one column for $name ($matches)"
    }
    return [lindex [dict get $wave columns] [lindex $found 0]]
}

proc wave::time {wave} {
    set times [position $wave 0]
    if {[llength $times] > 1 && [lindex $times end] < [lindex $times 0]} {
        fail "[dict get $wave path] time runs backwards"
    }
    return $times
}

# CROSSINGS

# Index of the first sample at or after t, or the length if there is none.
proc wave::index {times t} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

proc wave::at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        fail [format "data cover %g s to %g s, and %g s is needed"  [lindex $times 0] [lindex $times end] $t]
    }
    set index [index $times $t]
    if {[lindex $times $index] == $t} {
        return [lindex $values $index]
    }
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set v0 [lindex $values $index-1]
    set v1 [lindex $values $index]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# A sample equal to the level counts as above it, so rises and falls always
# alternate.
proc wave::crossings {times values level edge {start -Inf} {stop Inf} {limit 0}} {
    if {$edge ni {rise fall both}} {
        error "edge must be rise, fall or both"
    }
    set result {}
    set last [expr {[llength $times] - 1}]
    set index [expr {max(0, [index $times $start] - 1)}]
    while {$index < $last} {
        set t0 [lindex $times $index]
        if {$t0 >= $stop} {
            break
        }
        set v0 [lindex $values $index]
        incr index
        set v1 [lindex $values $index]
        if {$v0 < $level && $v1 >= $level} {
            set direction rise
        } elseif {$v0 >= $level && $v1 < $level} {
            set direction fall
        } else {
            continue
        }
        if {$edge ne "both" && $edge ne $direction} {
            continue
        }
        set t1 [lindex $times $index]
        set t [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        if {$t >= $start && $t < $stop} {
            lappend result $t
            if {[llength $result] == $limit} {
                break
            }
        }
    }
    return $result
}

proc wave::first_crossing {times values level edge {start -Inf} {stop Inf}} {
    return [crossings $times $values $level $edge $start $stop 1]
}
