package require tcltest 2.5
namespace import -force ::tcltest::*

# Currents are breakpoints {t i ...} in ns and A.
proc energy_run {name low high {names {time i_vddl i_vddh}}} {
    return [write_pwl $name $names [list $low $high]]
}

proc energy {path args} {
    return [figures [measure energy --data $path --vdd 0.5 --vddh 1.8 {*}$args]]
}

# KNOWN ANSWERS

# 0.5 V * 1 uA * 4 us / 2 = 1 pJ, and 1.8 V * 0.2 uA * 4 us / 2 = 0.72 pJ.
test energy-1.1 {constant currents over the whole run} -body {
    set path [energy_run energy.dat {0 1e-6 4000 1e-6} {0 0.2e-6 4000 0.2e-6}]
    energy $path --from 0 --to 4000 --reads 2
} -result {read_pj 1.720 read_vddl_pj 1.000 read_vddh_pj 0.720}

test energy-1.2 {currents swapped between the rails} -body {
    set path [energy_run energy.dat {0 0.2e-6 4000 0.2e-6} {0 1e-6 4000 1e-6}]
    energy $path --from 0 --to 4000 --reads 2
} -result {read_pj 3.800 read_vddl_pj 0.200 read_vddh_pj 3.600}

test energy-1.3 {columns are taken by name, not by place} -body {
    set path [energy_run energy.dat {0 0.2e-6 4000 0.2e-6} {0 1e-6 4000 1e-6} {time i_vddh i_vddl}]
    energy $path --from 0 --to 4000 --reads 4
} -result {read_pj 0.860 read_vddl_pj 0.500 read_vddh_pj 0.360}

# VDDL ramps 1 uA/us, so 0.5 to 2.5 us holds 3 pC. VDDH is a 1 uA triangle
# with 1 pC in the same window. Samples fall every 1 us, so the window ends
# lie between them.
test energy-1.4 {window ends interpolated between samples} -body {
    set path [energy_run energy.dat {0 0 4000 4e-6} {0 0 1000 1e-6 2000 0 3000 1e-6 4000 0}]
    energy $path --from 500 --to 2500 --reads 1
} -result {read_pj 3.300 read_vddl_pj 1.500 read_vddh_pj 1.800}

test energy-1.5 {charge outside the window is left out} -body {
    set path [energy_run energy.dat {0 0 999 0 1000 1e-6 3000 1e-6 3001 0 8000 0} {0 0 8000 0}]
    energy $path --from 1000 --to 3000 --reads 1
} -result {read_pj 1.000 read_vddl_pj 1.000 read_vddh_pj 0.000}

test energy-1.6 {default file and supplies from the environment} -setup {
    energy_run energy.dat {0 1e-6 4000 1e-6} {0 0.2e-6 4000 0.2e-6}
    set env(SIGNOFF_DIR) [temporaryDirectory]
    set env(SIGNOFF_VDD) 0.55
    set env(SIGNOFF_VDDH) 1.62
} -body {
    figures [measure energy --from 0 --to 4000 --reads 2]
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD) env(SIGNOFF_VDDH)
} -result {read_pj 1.748 read_vddl_pj 1.100 read_vddh_pj 0.648}

# WINDOW AND READS

test energy-2.1 {a window that ends past the data or starts before it} -body {
    set path [energy_run energy.dat {100 1e-6 4000 1e-6} {100 0.2e-6 4000 0.2e-6}]
    list [refused [measure energy --data $path --vdd 0.5 --vddh 1.8 --from 1000 --to 4001 --reads 1]] \
        [refused [measure energy --data $path --vdd 0.5 --vddh 1.8 --from 50 --to 2000 --reads 1]]
} -result {1 1}

test energy-2.2 {empty, reversed and unreadable windows} -body {
    set path [energy_run energy.dat {0 1e-6 4000 1e-6} {0 0.2e-6 4000 0.2e-6}]
    lmap window {{1000 1000} {3000 1000} {-100 1000} {1us 2000}} {
        lassign $window from to
        refused [measure energy --data $path --vdd 0.5 --vddh 1.8 --from $from --to $to --reads 1]
    }
} -result {1 1 1 1}

test energy-2.3 {reads must be a positive whole number} -body {
    set path [energy_run energy.dat {0 1e-6 4000 1e-6} {0 0.2e-6 4000 0.2e-6}]
    lmap reads {0 -2 1.5 two} {
        refused [measure energy --data $path --vdd 0.5 --vddh 1.8 --from 0 --to 4000 --reads $reads]
    }
} -result {1 1 1 1}

test energy-2.4 {missing options with no fallback} -body {
    set path [energy_run energy.dat {0 1e-6 4000 1e-6} {0 0.2e-6 4000 0.2e-6}]
    list [refused [measure energy --data $path --vdd 0.5 --vddh 1.8 --from 0 --to 4000]] \
        [refused [measure energy --data $path --vdd 0.5 --vddh 1.8 --to 4000 --reads 1]] \
        [refused [measure energy --data $path --vdd 0.5 --vddh 1.8 --from 0 --reads 1]] \
        [refused [measure energy --data $path --vddh 1.8 --from 0 --to 4000 --reads 1]] \
        [refused [measure energy --data $path --vdd 0.5 --from 0 --to 4000 --reads 1]] \
        [refused [measure energy --vdd 0.5 --vddh 1.8 --from 0 --to 4000 --reads 1]]
} -result {1 1 1 1 1 1}

# BAD INPUT

test energy-3.1 {missing file and missing column} -body {
    set bare [write_data bare.dat {time i_vddl} {{0 4e-6} {1e-6 1e-6}}]
    list [refused [measure energy --data [file join [temporaryDirectory] absent.dat] \
            --vdd 0.5 --vddh 1.8 --from 0 --to 4000 --reads 1]] \
        [refused [measure energy --data $bare --vdd 0.5 --vddh 1.8 --from 0 --to 4000 --reads 1]]
} -result {1 1}

test energy-3.2 {non-numeric, ragged and backward data} -body {
    set path [energy_run energy.dat {0 1e-6 1000 1e-6 2000 1e-6 3000 1e-6 4000 1e-6} {0 0 4000 0}]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set broken [write_file broken.dat [join [lreplace $lines 2 2 "1.0e-06 nan 0.0"] \n]]
    set ragged [write_file ragged.dat [join [lreplace $lines 2 2 "1.0e-06 1e-6"] \n]]
    set backward [write_file backward.dat [join [lreplace $lines 3 3 "0.5e-06 1e-6 0.0"] \n]]
    lmap path [list $broken $ragged $backward] {
        refused [measure energy --data $path --vdd 0.5 --vddh 1.8 --from 0 --to 4000 --reads 1]
    }
} -result {1 1 1}

test energy-3.3 {currents of the wrong sign} -body {
    set path [energy_run energy.dat {0 -1e-6 4000 -1e-6} {0 -0.2e-6 4000 -0.2e-6}]
    refused [measure energy --data $path --vdd 0.5 --vddh 1.8 --from 0 --to 4000 --reads 2]
} -result 1
