package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join $::root scripts lib bipolars.tcl]

proc refuses {script} {
    set caught [catch {uplevel 1 $script} message options]
    return [expr {$caught == 1 && [dict get $options -errorcode] eq {BIPOLARS FAIL}}]
}

# BIPOLARS AGAINST STANDBY

test bipolars-1.1 {the larger estimate of each type, fitted first} -body {
    set shares [bipolars::bipolar_shares {npn_area_na 68.0 npn_fit_na 78.0 pnp_area_na 0.45 pnp_fit_na 0.93} 7800.0]
    lmap share $shares {lassign $share type estimate value percent above; list $type $estimate $value [format %.4f $percent] $above}
} -result {{npn fit 78.0 1.0000 0} {pnp fit 0.93 0.0119 0}}

test bipolars-1.2 {the larger estimate of each type, by area first} -body {
    set shares [bipolars::bipolar_shares {npn_area_na 78.0 npn_fit_na 68.0 pnp_area_na 0.93 pnp_fit_na 0.45} 7800.0]
    lmap share $shares {lassign $share type estimate value; list $type $estimate $value}
} -result {{npn area 78.0} {pnp area 0.93}}

test bipolars-1.3 {above a tenth of standby, and just below it} -body {
    list [lmap share [bipolars::bipolar_shares {npn_area_na 78.0 npn_fit_na 68.0 pnp_area_na 77.0 pnp_fit_na 0.45} 771.0] {lindex $share 4}] \
        [lmap share [bipolars::bipolar_shares {npn_area_na 78.0 npn_fit_na 68.0 pnp_area_na 77.0 pnp_fit_na 0.45} 781.0] {lindex $share 4}]
} -result {{1 0} {0 0}}

test bipolars-1.4 {a collector current that flows the wrong way} -body {
    refuses {bipolars::bipolar_shares {npn_area_na -78.0 npn_fit_na -68.0 pnp_area_na 0.9 pnp_fit_na 0.4} 7800.0}
} -result 1

test bipolars-1.5 {no standby current to compare with} -body {
    refuses {bipolars::bipolar_shares {npn_area_na 78.0 npn_fit_na 68.0 pnp_area_na 0.9 pnp_fit_na 0.4} 0.0}
} -result 1
