package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join $::root scripts lib standby_parts.tcl]

proc refuses {script} {
    set caught [catch {uplevel 1 $script} message options]
    return [expr {$caught == 1 && [dict get $options -errorcode] eq {STANDBY_PARTS FAIL}}]
}

# CHECKS ON THE SPLIT

# 100 nA into VB (60 junctions, 40 generators), 300 nA of channels and 600 nA
# from the periphery.
proc split_figures {args} {
    set figures [dict create total_low_na 1000.0 junctions_low_na 60.0 generators_low_na 40.0 \
        channels_low_na 300.0 columns_vddl_low_na 100.0 columns_vddh_low_na 25.0 shifters_vddl_low_na 0.0 \
        shifters_vddh_low_na 175.0 control_vddl_low_na 50.0 control_vddh_low_na 50.0 \
        decoder_vddl_low_na 50.0 decoder_vddh_low_na 50.0 data_vddh_low_na 100.0 \
        array_n_low_na 70.0 gen_n_low_na 29.0 reverse_low_na 0.5 dnw_low_na 0.5]
    return [dict merge $figures $args]
}

test standby_parts-1.1 {a split that adds up and balances} -body {
    standby_parts::check_split [split_figures] low
} -result {1000.0 100.0 100.0}

test standby_parts-1.2 {a part with its sign swapped} -body {
    refuses {standby_parts::check_split [split_figures shifters_vddh_low_na -200.0] low}
} -result 1

test standby_parts-1.3 {more current out of VB than into it} -body {
    refuses {standby_parts::check_split [split_figures gen_n_low_na 58.0] low}
} -result 1

test standby_parts-1.4 {a total drawn the wrong way} -body {
    refuses {standby_parts::check_split [split_figures total_low_na -1000.0] low}
} -result 1

test standby_parts-1.5 {channels by difference and by sum agree} -body {
    set figures [dict create]
    dict for {name value} [split_figures] {
        dict set figures [string map {_low_ _high_} $name] $value
    }
    list [standby_parts::check_split [dict replace $figures channels_off_n_na 101.0 channels_off_p_na 200.0] high] \
        [refuses {standby_parts::check_split [dict replace $figures channels_off_n_na 0.0 channels_off_p_na 150.0] high}]
} -result {{1000.0 100.0 100.0} 1}

test standby_parts-1.6 {the sense latches' VDDH current is one of the parts} -body {
    refuses {standby_parts::check_split [split_figures columns_vddh_low_na 0.0] low}
} -result 1

# DECK LINE AGAINST PORTS

test standby_parts-2.1 {rails on the nodes of their own name} -body {
    standby_parts::check_instance "title\nxdut a b\n+ vddl_x vss_y top\n" xdut {A B VDDL_X VSS_Y}
} -result {}

test standby_parts-2.2 {two rails swapped} -body {
    refuses {standby_parts::check_instance "title\nxdut a b vss_y vddl_x top\n" xdut {A B VDDL_X VSS_Y}}
} -result 1

test standby_parts-2.3 {a node missing} -body {
    refuses {standby_parts::check_instance "title\nxdut a vddl_x vss_y top\n" xdut {A B VDDL_X VSS_Y}}
} -result 1
