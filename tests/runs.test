package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join $::root scripts lib files.tcl]
source [file join $::root scripts lib runs.tcl]

proc refuses {script} {
    set caught [catch {uplevel 1 $script} message options]
    return [expr {$caught == 1 && [dict get $options -errorcode] eq {RUNS FAIL}}]
}

# FIGURES

test runs-1.1 {print and meas lines, signs and exponents} -body {
    set figures [runs::figures [files::read_file [case_file standby_split_deck.out]] \
        {vddl_array_low total_low_na vb_low_mv junctions_low_na area_n_um2}]
    list [dict keys $figures] \
        [near [dict get $figures vddl_array_low] -6.60757e-06 1e-12] \
        [near [dict get $figures total_low_na] 7012.345 1e-9] \
        [near [dict get $figures vb_low_mv] 337.1 1e-9] \
        [near [dict get $figures junctions_low_na] -12.5 1e-9] \
        [near [dict get $figures area_n_um2] 550.0 1e-9]
} -result {{vddl_array_low total_low_na vb_low_mv junctions_low_na area_n_um2} 1 1 1 1 1}

test runs-1.2 {a figure that is not printed} -body {
    refuses {runs::figures [files::read_file [case_file standby_split_deck.out]] {total_low_na total_high_na}}
} -result 1

test runs-1.3 {a figure that is not a number} -body {
    refuses {runs::figures "total_low_na = nan\n" {total_low_na}}
} -result 1

test runs-1.4 {a figure printed twice} -body {
    refuses {runs::figures "total_low_na = 1.0e+00\ntotal_low_na = 2.0e+00\n" {total_low_na}}
} -result 1

test runs-1.5 {a log with no figures at all} -body {
    refuses {runs::figures "" {total_low_na}}
} -result 1

# LARGER OF TWO

test runs-2.1 {larger first} -body {
    runs::larger {low 7.012 high 7.004} low high
} -result {low 7.012}

test runs-2.2 {larger second} -body {
    runs::larger {low 7.004 high 7.012} low high
} -result {high 7.012}

# CORNERS

test runs-3.1 {a corner at its own supply and temperature} -body {
    list [runs::corner ff] [runs::corner tt]
} -result {{ff 70 0.6 1.98} {tt 27 0.55 1.8}}

test runs-3.2 {an unknown corner} -body {
    refuses {runs::corner ff70}
} -result 1

# JOBS AND DESIGN FILE

test runs-4.1 {no arguments give the default number of jobs} -body {
    runs::jobs_option {} 4
} -result 4

test runs-4.2 {--jobs N gives N} -body {
    runs::jobs_option {--jobs 3} 4
} -result 3

test runs-4.3 {a garbled or missing count fails} -body {
    list [refuses {runs::jobs_option {--jobs x} 4}] [refuses {runs::jobs_option {--jobs 0} 4}] \
        [refuses {runs::jobs_option {--jobs} 4}] [refuses {runs::jobs_option {--cores 2} 4}]
} -result {1 1 1 1}

test runs-4.4 {the design includes every leaf netlist and the standard cells} -body {
    set design_dir [tcltest::makeDirectory design_root]
    file mkdir [file join $design_dir build netlist]
    foreach cell {b a} {
        close [open [file join $design_dir build netlist $cell.spice] w]
    }
    set lines [split [string trim [runs::leaf_design $design_dir scripts/x.tcl]] \n]
    list [lindex $lines 0] [file tail [lindex $lines 1]] [file tail [lindex $lines 2]] \
        [string match {*sky130_fd_sc_hd.spice} [lindex $lines 3]] [llength $lines]
} -result {{* Written by scripts/x.tcl} a.spice b.spice 1 4}

test runs-4.5 {no leaf netlists fail} -body {
    refuses {runs::leaf_design [tcltest::makeDirectory empty_root] scripts/x.tcl}
} -result 1
