source [file join [file dirname [info script]] .. lib files.tcl]

namespace eval selftest {
    # Reads and writes of one whole run, two backgrounds of 80 each
    variable accesses 160
}

# ERRORS

proc selftest::fail {message} {
    return -code error -errorcode {SELFTEST FAIL} $message
}

proc selftest::read_file {path} {
    if {[catch {files::read_file $path} text]} {
        fail $text
    }
    return $text
}

# Run folder: signoff's, or build/NAME when run by hand
proc selftest::work_folder {root name} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build $name]
    }
    file mkdir $work
    return $work
}

# Command output with stderr folded in, and an error if the command fails
proc selftest::run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "[lindex $args 0] exited with status [lindex $code 2]:\n$output"
        }
        fail "[lindex $args 0] did not run: $output"
    }
    return $output
}

# The one line of a simulation that starts with KEYWORD, split into its
# key=value pairs
proc selftest::result_line {text keyword} {
    set lines [lsearch -all -inline -regexp [split $text \n] "^$keyword\\M"]
    if {[llength $lines] != 1} {
        fail "expected one '$keyword' line, found [llength $lines]"
    }
    set pairs [dict create]
    foreach field [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 1 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $field -> key value]} {
            fail "cannot read '$field' in '[lindex $lines 0]'"
        }
        dict set pairs $key $value
    }
    return $pairs
}

# SELF-TEST BENCH

# Outcome of one run of benches/bist/bist_tb.sv as a dictionary. A run that
# timed out or printed no whole result is an error, not a verdict.
proc selftest::parse_bist {text} {
    if {[regexp -line {^result timeout cycles=(\d+)$} $text -> cycles]} {
        fail "no verdict after $cycles cycles"
    }
    set result [result_line $text result]
    foreach key {verdict address element background reads writes q_errors pin_errors cycles} {
        if {![dict exists $result $key]} {
            fail "the result has no $key"
        }
        if {$key ne "verdict" && ![string is digit -strict [dict get $result $key]]} {
            fail "$key '[dict get $result $key]' is not a count"
        }
    }
    if {[dict get $result verdict] ni {pass fail unknown}} {
        fail "verdict '[dict get $result verdict]' is not pass, fail or unknown"
    }
    return $result
}

# What is wrong with a run, as a list of reasons, empty when it is right.
# EXPECTED holds verdict and, for a failing memory, any of address, element
# and background. Every run must also make exactly the March C- accesses and
# see each read on Q in time.
proc selftest::judge {expected result} {
    variable accesses
    set reasons {}
    if {[dict get $result verdict] ne [dict get $expected verdict]} {
        lappend reasons "verdict [dict get $result verdict], expected [dict get $expected verdict]"
    } elseif {[dict get $expected verdict] eq "fail"} {
        foreach key {address element background} {
            if {[dict exists $expected $key] && [dict get $result $key] != [dict get $expected $key]} {
                lappend reasons "$key [dict get $result $key], expected [dict get $expected $key]"
            }
        }
    }
    foreach key {reads writes} {
        if {[dict get $result $key] != $accesses} {
            lappend reasons "[dict get $result $key] $key, expected $accesses"
        }
    }
    foreach key {q_errors pin_errors} {
        if {[dict get $result $key] != 0} {
            lappend reasons "$key [dict get $result $key]"
        }
    }
    return $reasons
}

# RESET TEST

# Output bits of benches/bist/reset_tb.sv left unknown after reset
proc selftest::parse_reset {text} {
    set result [result_line $text reset]
    foreach key {unknown checks} {
        if {![dict exists $result $key] || ![string is digit -strict [dict get $result $key]]} {
            fail "the reset result has no count '$key'"
        }
    }
    if {[dict get $result checks] == 0} {
        fail "the reset test made no check"
    }
    return [dict get $result unknown]
}

# DROWSY BENCH

# Words on Q at each step of benches/bist/drowsy_tb.sv, as printed, with
# the model's reports of a DROWSY change in an access (misuse_reports) and
# of drowsy mode below the lowest VRET (vret_reports) counted. A run that
# printed no whole result, or a word that is not four hexadecimal digits
# (x or z where unknown), is an error.
proc selftest::parse_drowsy {text} {
    set keys {stored held early late woken misused}
    set result [result_line $text drowsy]
    if {[lsort [dict keys $result]] ne [lsort $keys]} {
        fail "the drowsy result gives [join [dict keys $result] {, }], expected [join $keys {, }]"
    }
    dict for {key word} $result {
        if {![regexp {^[0-9a-fxzXZ]{4}$} $word]} {
            fail "$key '$word' is not a word of four hexadecimal digits"
        }
    }
    dict set result misuse_reports [regexp -all -line {: DROWSY changed in an access at } $text]
    dict set result vret_reports [regexp -all -line {: drowsy mode at .* with VRET } $text]
    return $result
}

# FLOW REPORTS

# Variables that the flow's print-NAME targets give, as a dictionary.
# Every name in NAMES must be there and set.
proc selftest::make_settings {text names} {
    set settings [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Z_0-9]+): (.*)$} $line -> name value]} {
            dict set settings $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
            fail "the flow's configuration sets no $name"
        }
    }
    return $settings
}

# Violations left by the last iteration of the detailed router in its log
proc selftest::router_violations {text} {
    set counts [regexp -all -inline {Number of violations = (\d+)} $text]
    if {[llength $counts] == 0} {
        fail "the detailed router's log gives no count of violations"
    }
    return [lindex $counts end]
}

# Worst setup and hold slack in ns from the lines 'CORNER setup|hold X'
# that scripts/bench/flow_slack.tcl prints, one run for each corner in CORNERS
proc selftest::worst_slack {text corners} {
    set worst [dict create]
    foreach corner $corners {
        foreach check {setup hold} {
            if {![regexp -line "^$corner $check (\\S+)\$" $text -> value]
                    || ![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
                fail "no $check slack at corner $corner"
            }
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    return $worst
}
