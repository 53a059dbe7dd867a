source [file join [file dirname [info script]] wave.tcl]

set usage {usage: tclsh settle.tcl ?--data FILE ...? ?--target FILE?

Prints settle_us, the longest time that VB takes to come and stay within
10 mV of its operating point, and vb_mv, that operating point. Each --data
FILE is one start-up transient with the columns time and VB. The --target
FILE has the columns x and VB and one row, the operating point. The defaults
are startup_low.dat, startup_high.dat and startup_op.dat in $SIGNOFF_DIR.

A run is named by the end of its file name after the last underscore
(startup_low.dat is run low). When exactly two runs named low and high are
given, vb_end_low_mv and vb_end_high_mv give VB at the end of each.}

set tolerance 0.010    ;# settling band in V

proc run_name {path} {
    return [lindex [split [file rootname [file tail $path]] _] end]
}

proc target_voltage {path} {
    set wave [wave::read $path]
    wave::expect_width $wave 2
    if {[wave::rows $wave] != 1} {
        wave::fail "$path has [wave::rows $wave] rows, and an operating point has one"
    }
    return [lindex [wave::position $wave 1] 0]
}

# The exit from the band is interpolated between the last sample outside it
# and the next one.
proc settle_time {path target} {
    global tolerance
    set wave [wave::read $path]
    wave::expect_width $wave 2
    set times [wave::time $wave]
    set errors [lmap vb [wave::position $wave 1] {expr {$vb - $target}}]

    set last -1
    set index 0
    foreach error $errors {
        if {abs($error) > $tolerance} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return 0.0
    }
    if {$last == [llength $errors] - 1} {
        wave::fail [format "VB in %s ends %.1f mV from its operating point, so it has not settled" \
            $path [expr {1000.0 * [lindex $errors end]}]]
    }
    set e0 [lindex $errors $last]
    set e1 [lindex $errors $last+1]
    set edge [expr {$e0 > 0 ? $tolerance : -$tolerance}]
    set t0 [lindex $times $last]
    set t1 [lindex $times $last+1]
    return [expr {$t0 + ($t1 - $t0) * ($edge - $e0) / ($e1 - $e0)}]
}

proc final_voltage {path} {
    return [lindex [wave::position [wave::read $path] 1] end]
}

# MAIN

wave::main {
    set options [wave::options $argv $usage {target} {data}]
    if {[dict exists $options data]} {
        set runs [dict get $options data]
    } else {
        set runs [list [wave::data_file {} startup_low.dat] [wave::data_file {} startup_high.dat]]
    }
    if {[dict exists $options target]} {
        set target_file [dict get $options target]
    } else {
        set target_file [wave::data_file {} startup_op.dat]
    }

    set target [target_voltage $target_file]
    set longest 0.0
    foreach path $runs {
        set longest [expr {max($longest, [settle_time $path $target])}]
    }

    set names [lmap path $runs {run_name $path}]
    wave::figure settle_us [expr {1e6 * $longest}]
    wave::figure vb_mv [expr {1000.0 * $target}]
    if {[lsort $names] eq {high low}} {
        foreach name {low high} {
            set path [lindex $runs [lsearch -exact $names $name]]
            wave::figure vb_end_${name}_mv [expr {1000.0 * [final_voltage $path]}]
        }
    }
}
