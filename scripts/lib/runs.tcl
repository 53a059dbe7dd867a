namespace eval runs {
    # label process temperature VDDL VDDH
    variable corners {
        tt   tt 27 0.55 1.8
        ss   ss 0  0.5  1.62
        ff   ff 70 0.6  1.98
        sf   sf 0  0.5  1.62
        fs   fs 70 0.5  1.98
    }
}

proc runs::fail {message} {
    return -code error -errorcode {RUNS FAIL} $message
}

# CORNERS AND OPTIONS

proc runs::corner {label} {
    variable corners
    foreach {name process temperature vddl vddh} $corners {
        if {$name eq $label} {
            return [list $process $temperature $vddl $vddh]
        }
    }
    set known [lmap {name process temperature vddl vddh} $corners {set name}]
    fail "unknown corner '$label' (known: [join $known {, }])"
}

# The number of parallel runs from a study script's arguments: none gives
# the default, '--jobs N' with N of 1 or more gives N, anything else fails.
proc runs::jobs_option {arguments default} {
    if {[llength $arguments] == 0} {
        return $default
    }
    lassign $arguments flag value
    if {[llength $arguments] != 2 || $flag ne "--jobs" || ![string is integer -strict $value] || $value < 1} {
        fail "expected no arguments or '--jobs N' with N of 1 or more, not '$arguments'"
    }
    return $value
}

# DECKS

# A design file that includes every leaf netlist of build/netlist and the
# kit's standard cells, headed by the script that writes it
proc runs::leaf_design {root writer} {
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

# deck.sp in a folder, started in the background and ended by finish_deck
proc runs::start_deck {folder} {
    return [open "|sh -c {cd '$folder' && exec ngspice -b deck.sp > deck.log 2>&1}" r]
}

proc runs::finish_deck {channel folder} {
    read $channel
    if {[catch {close $channel}]} {
        fail "ngspice failed in $folder (see deck.log)"
    }
}

# deck.sp in each folder, at most jobs at a time, each leaving deck.log
proc runs::run_decks {folders jobs} {
    set pending $folders
    set running [dict create]
    set failures {}
    while {[llength $pending] || [dict size $running]} {
        while {[dict size $running] < $jobs && [llength $pending]} {
            set pending [lassign $pending folder]
            dict set running [start_deck $folder] $folder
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

# FIGURES

# Figures printed as 'name = value' by print or meas, each exactly once
proc runs::figures {text names} {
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
proc runs::larger {figures first second} {
    set a [dict get $figures $first]
    set b [dict get $figures $second]
    return [expr {$b > $a ? [list $second $b] : [list $first $a]}]
}
