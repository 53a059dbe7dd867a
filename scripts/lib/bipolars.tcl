source [file join [file dirname [info script]] files.tcl]
source [file join [file dirname [info script]] runs.tcl]

namespace eval bipolars {
    variable bipolar_figures {vbe_npn_mv veb_pnp_mv npn_small_pa pnp_small_pa
        npn_area_na npn_fit_na pnp_area_na pnp_fit_na}
}

proc bipolars::fail {message} {
    return -code error -errorcode {BIPOLARS FAIL} $message
}

# Larger estimate of each type as {TYPE ESTIMATE NA PERCENT ABOVE_A_TENTH}
proc bipolars::bipolar_shares {figures standby} {
    if {$standby <= 0} {
        fail [format "standby current of %.4g nA" $standby]
    }
    set result {}
    foreach type {npn pnp} {
        lassign [runs::larger $figures ${type}_area_na ${type}_fit_na] name value
        if {$value < 0} {
            fail [format "%s collector current of %.4g nA flows the wrong way" $type $value]
        }
        set estimate [lindex [split $name _] 1]
        lappend result [list $type $estimate $value [expr {100.0 * $value / $standby}] \
            [expr {$value > $standby / 10.0}]]
    }
    return $result
}

# VB and emitters of each corner from its split
proc bipolars::run_bipolar {root splits jobs} {
    variable bipolar_figures
    set deck [files::read_file [file join $root benches study bipolar.sp]]
    set folders {}
    dict for {label figures} $splits {
        set corner_folder [file join $root build study wells $label]
        set folder [file join $corner_folder bipolar]
        file mkdir $folder
        file copy -force [file join $corner_folder hdr.spice] [file join $folder hdr.spice]
        files::write_file [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
        files::write_file [file join $folder bias.spice] [format \
            "* Written by scripts/studies/bipolar_study.tcl\n.param vb=%.6g area_n=%.6g perim_n=%.6g area_p=%.6g perim_p=%.6g\n" \
            [expr {[dict get $figures vb_high_mv] / 1e3}] \
            [dict get $figures area_n_um2] [dict get $figures perim_n_um] \
            [dict get $figures area_p_um2] [dict get $figures perim_p_um]]
        files::write_file [file join $folder deck.sp] $deck
        lappend folders $folder
    }
    runs::run_decks $folders $jobs
    set result [dict create]
    foreach label [dict keys $splits] folder $folders {
        dict set result $label [runs::figures [files::read_file [file join $folder deck.log]] $bipolar_figures]
    }
    return $result
}
