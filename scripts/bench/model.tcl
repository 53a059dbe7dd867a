namespace eval model {
    # Bitline splits at which the sense amplifier's delay is simulated (V)
    variable split_small 0.02
    variable split_large 0.1

    variable array_names {vb i_wl c_bl c_rbl c_wl i_rbl i_rbl_half i_rbl_quarter}

    # Figures that may be zero or a little below it
    variable array_signed {g_bl}
    variable columns 16
    variable path_names {v_trip t_logic t_settle t_sae_gate t_enable v_kick
        regen_small_rise regen_small_fall regen_large_rise regen_large_fall
        sense_large_rise sense_large_fall shift_rise shift_fall}
}

proc model::fail {message} {
    return -code error -errorcode {MODEL FAIL} $message
}

# Figures printed as 'name = value', each exactly once, every one positive
proc model::positive_figures {text names} {
    if {[catch {runs::figures $text $names} figures]} {
        fail $figures
    }
    dict for {name value} $figures {
        if {!($value > 0)} {
            fail "figure $name is $value, not above zero"
        }
    }
    return $figures
}

# ngspice keeps going after many errors, so its log is read for them. A
# failed measure may be let through where a missing figure fails later.
proc model::check_log {text {measures_may_fail 0}} {
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*error\b|\merror:} $line]} {
            continue
        }
        if {$measures_may_fail && [regexp -nocase {error:\s*measure\M} $line]} {
            continue
        }
        fail "ngspice: [string trim $line]"
    }
}

# ARRAY LINES

# The read current of a column is that of the bitline that its cell pulls
# down, and the weakest column sets the model's.
proc model::array_figures {text} {
    variable array_names
    variable array_signed
    variable columns
    set names [concat $array_names $array_signed]
    for {set column 0} {$column < $columns} {incr column} {
        lappend names i_bl$column i_blb$column
    }
    if {[catch {runs::figures $text $names} figures]} {
        fail $figures
    }
    foreach name $array_names {
        if {!([dict get $figures $name] > 0)} {
            fail "figure $name is [dict get $figures $name], not above zero"
        }
    }
    set cells {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend cells [expr {max([dict get $figures i_bl$column], [dict get $figures i_blb$column])}]
    }
    dict set figures i_cell [tcl::mathfunc::min {*}$cells]
    if {!([dict get $figures i_cell] > 0)} {
        fail "no read current in some column"
    }
    return $figures
}

# Rates at which the replica cells pull RBL down from VDDL, VDDL/2 and VDDL/4 (V/s)
proc model::rbl_slopes {lines} {
    set capacitance [dict get $lines c_rbl]
    return [lmap name {i_rbl i_rbl_half i_rbl_quarter} {
        expr {[dict get $lines $name] / $capacitance}
    }]
}

# READ PATH BLOCKS

# wl_settled is 1 where the wordline came within 10% of VDDL in the deck's
# window, and 0 where t_settle is only the window, a lower bound.
proc model::path_figures {text} {
    variable path_names
    set figures [positive_figures $text $path_names]
    if {[catch {runs::figures $text {wl_settled}} settled]} {
        fail $settled
    }
    set settled [dict get $settled wl_settled]
    if {$settled != 0 && $settled != 1} {
        fail "wl_settled is $settled, neither 0 nor 1"
    }
    dict set figures wl_settled [expr {int($settled)}]
    return $figures
}

# Regeneration of the sense latch from VDDH, from the times at which two
# splits have grown to VDDH/2: t = start + tau ln((VDDH/2) / split).
# Returns tau and start in seconds.
proc model::regeneration {vddh small small_time large large_time} {
    if {!($small > 0 && $large > $small)} {
        fail "splits $small and $large V are not two rising positive values"
    }
    set tau [expr {($small_time - $large_time) / log($large / $small)}]
    if {!($tau > 0)} {
        fail "the regeneration time does not fall as the split grows ($small_time s at $small V, $large_time s at $large V)"
    }
    set start [expr {$large_time - $tau * log($vddh / 2.0 / $large)}]
    return [list $tau $start]
}

# The output latch moves once SAED has risen and the latch has resolved,
# whichever is later. Its own delay is what the large split leaves over.
proc model::output_delay {sense enable regenerated} {
    set delay [expr {$sense - max($enable, $regenerated)}]
    if {!($delay > 0)} {
        fail "the output latch moves before SAED and the regenerated latch ($sense s)"
    }
    return $delay
}

# PARAMETERS OF THE TIMED MODEL, in its units (V, ns, fF, nA)

proc model::parameters {lines blocks vdd vddh} {
    variable split_small
    variable split_large
    lassign [regeneration $vddh $split_small [dict get $blocks regen_small_rise] \
        $split_large [dict get $blocks regen_large_rise]] tau_rise start_rise
    lassign [regeneration $vddh $split_small [dict get $blocks regen_small_fall] \
        $split_large [dict get $blocks regen_large_fall]] tau_fall start_fall
    set enable [dict get $blocks t_enable]
    set out_rise [output_delay [dict get $blocks sense_large_rise] $enable [dict get $blocks regen_large_rise]]
    set out_fall [output_delay [dict get $blocks sense_large_fall] $enable [dict get $blocks regen_large_fall]]
    return [list \
        VDDL $vdd \
        VDDH $vddh \
        T_LOGIC_NS [expr {1e9 * [dict get $blocks t_logic]}] \
        T_SETTLE_NS [expr {1e9 * [dict get $blocks t_settle]}] \
        C_WL_FF [expr {1e15 * [dict get $lines c_wl]}] \
        I_WL_NA [expr {1e9 * [dict get $lines i_wl]}] \
        C_RBL_FF [expr {1e15 * [dict get $lines c_rbl]}] \
        I_RBL_NA [expr {1e9 * [dict get $lines i_rbl]}] \
        I_RBL_HALF_NA [expr {1e9 * [dict get $lines i_rbl_half]}] \
        V_TRIP [dict get $blocks v_trip] \
        V_KICK [dict get $blocks v_kick] \
        T_SAE_NS [expr {1e9 * [dict get $blocks t_sae_gate]}] \
        C_BL_FF [expr {1e15 * [dict get $lines c_bl]}] \
        G_BL_NS [expr {max(0.0, 1e9 * [dict get $lines g_bl])}] \
        I_CELL_NA [expr {1e9 * [dict get $lines i_cell]}] \
        TAU_RISE_NS [expr {1e9 * $tau_rise}] \
        T_REGEN_RISE_NS [expr {1e9 * $start_rise}] \
        TAU_FALL_NS [expr {1e9 * $tau_fall}] \
        T_REGEN_FALL_NS [expr {1e9 * $start_fall}] \
        T_ENABLE_NS [expr {1e9 * $enable}] \
        T_OUT_RISE_NS [expr {1e9 * $out_rise}] \
        T_OUT_FALL_NS [expr {1e9 * $out_fall}] \
        T_SHIFT_RISE_NS [expr {1e9 * [dict get $blocks shift_rise]}] \
        T_SHIFT_FALL_NS [expr {1e9 * [dict get $blocks shift_fall]}]]
}

# RESULTS

proc model::model_figures {text} {
    return [positive_figures $text {wordline_ns sae_ns split_mv access_ns}]
}

# Errors of the reference read, from the pattern check of its waveforms
proc model::reference_errors {text} {
    if {[catch {runs::figures $text {errors}} figures]} {
        fail "reference read: $figures"
    }
    return [expr {int([dict get $figures errors])}]
}

# Stages of the reference read from its measures (s and V), in ns and mV:
# CLK to the wordline, to SAE, the split at SAE, and CLK to the last Q bit
proc model::reference_stages {text} {
    set names {t_clk t_wl t_sae bl_sae blb_sae t_cross}
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend names t_q$bit
    }
    if {[catch {runs::figures $text $names} figures]} {
        fail "reference read: $figures"
    }
    set clock [dict get $figures t_clk]
    set last [tcl::mathfunc::max {*}[lmap bit [lsearch -all -inline $names t_q*] {dict get $figures $bit}]]
    foreach name {t_wl t_sae t_cross} {
        if {!([dict get $figures $name] > $clock)} {
            fail "reference read: $name comes before the clock edge"
        }
    }
    if {!($last > [dict get $figures t_cross])} {
        fail "reference read: Q changes before the sense latch resolves"
    }
    return [dict create \
        wordline_ns [expr {1e9 * ([dict get $figures t_wl] - $clock)}] \
        sae_ns [expr {1e9 * ([dict get $figures t_sae] - $clock)}] \
        split_mv [expr {1e3 * abs([dict get $figures bl_sae] - [dict get $figures blb_sae])}] \
        access_ns [expr {1e9 * ($last - $clock)}]]
}

# Size of the model's error against the transistors, in percent
proc model::error_pct {model transistors} {
    if {!($transistors > 0) || !($model > 0)} {
        fail "access times $model and $transistors ns must both be above zero"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}
