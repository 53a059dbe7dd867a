package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join $::root scripts lib runs.tcl]
source [file join $::root scripts bench model.tcl]

proc refuses {script} {
    set caught [catch {uplevel 1 $script} message options]
    return [expr {$caught == 1 && [dict get $options -errorcode] eq {MODEL FAIL}}]
}

# Array figures with column 'low' at 'current' and every other column at
# 13 nA, each cell pulling BL in odd columns and BLB in even ones
proc array_text {low current} {
    set text "vb = 2.83e-01\ni_wl = 4.8e-07\nc_bl = 3.67e-14\nc_rbl = 1.45e-14\nc_wl = 3.39e-14\ng_bl = -2.0e-12\n"
    for {set column 0} {$column < 16} {incr column} {
        set read [expr {$column == $low ? $current : 13e-9}]
        set leak 5e-12
        append text [format "i_bl%d = %g\n" $column [expr {$column % 2 ? $read : $leak}]]
        append text [format "i_blb%d = %g\n" $column [expr {$column % 2 ? $leak : $read}]]
    }
    append text "i_rbl = 2.57e-08\ni_rbl_half = 1.8e-08\ni_rbl_quarter = 1.2e-08\n"
    return $text
}

proc path_text {} {
    return "v_trip              =  2.465e-01
t_logic = 1.4e-08
t_settle = 5.1e-08
wl_settled = 1
t_sae_gate = 1.706e-07
v_kick = 3.2e-02
t_enable = 8.0e-09
regen_small_rise = 2.8505e-09
regen_small_fall = 3.8505e-09
regen_large_rise = 2.0459e-09
regen_large_fall = 3.0459e-09
sense_large_rise = 1.2e-08
sense_large_fall = 1.5e-08
shift_rise = 1.8e-07
shift_fall = 2.4e-08
"
}

# REGENERATION

test model-1.1 {tau and start of the regeneration from two splits} -body {
    # t = 1 ns + 0.5 ns ln(0.81 V / split), at 20 and 100 mV, VDDH 1.62 V
    lassign [model::regeneration 1.62 0.02 2.8505e-9 0.1 2.0459e-9] tau start
    list [near [expr {1e9 * $tau}] 0.5 0.01] [near [expr {1e9 * $start}] 1.0 0.01]
} -result {1 1}

test model-1.2 {a regeneration time that grows with the split is refused} -body {
    refuses {model::regeneration 1.62 0.02 2.0459e-9 0.1 2.8505e-9}
} -result 1

test model-1.3 {splits in the wrong order are refused} -body {
    refuses {model::regeneration 1.62 0.1 2.8505e-9 0.02 2.0459e-9}
} -result 1

test model-1.4 {the output delay counts from SAED when it comes after the regeneration} -body {
    format %.2f [expr {1e9 * [model::output_delay 12e-9 8e-9 2e-9]}]
} -result 4.00

test model-1.5 {the output delay counts from the regeneration when it comes after SAED} -body {
    format %.2f [expr {1e9 * [model::output_delay 12e-9 2e-9 5e-9]}]
} -result 7.00

test model-1.6 {an output that moves before SAED is refused} -body {
    refuses {model::output_delay 7e-9 8e-9 2e-9}
} -result 1

# ARRAY FIGURES

test model-2.1 {the weakest column sets the read current, low column first} -body {
    format %.3g [dict get [model::array_figures [array_text 3 11e-9]] i_cell]
} -result 1.1e-08

test model-2.2 {the weakest column sets the read current, low column last} -body {
    format %.3g [dict get [model::array_figures [array_text 12 12e-9]] i_cell]
} -result 1.2e-08

test model-2.3 {a missing column is refused} -body {
    refuses {model::array_figures [regsub {i_blb7 = [^\n]*\n} [array_text 3 11e-9] {}]}
} -result 1

test model-2.4 {a garbled value is refused} -body {
    refuses {model::array_figures [regsub {c_bl = [^\n]*} [array_text 3 11e-9] {c_bl = nan}]}
} -result 1

test model-2.5 {a negative capacitance is refused} -body {
    refuses {model::array_figures [regsub {c_rbl = [^\n]*} [array_text 3 11e-9] {c_rbl = -1.45e-14}]}
} -result 1

test model-2.6 {replica bitline slopes in V/s, from VDDL, VDDL/2 and VDDL/4} -body {
    lmap slope [model::rbl_slopes [dict create i_rbl 25e-9 i_rbl_half 15e-9 i_rbl_quarter 10e-9 c_rbl 12.5e-15]] {
        format %.4g $slope
    }
} -result {2e+06 1.2e+06 8e+05}

# PARAMETERS

test model-3.1 {units of the model's parameters, rise and fall kept apart} -body {
    set lines [model::array_figures [array_text 3 11e-9]]
    set blocks [model::path_figures [path_text]]
    set parameters [model::parameters $lines $blocks 0.5 1.62]
    lmap name {C_BL_FF I_CELL_NA I_WL_NA T_LOGIC_NS T_SETTLE_NS T_SAE_NS V_TRIP TAU_RISE_NS T_REGEN_RISE_NS
            T_REGEN_FALL_NS T_ENABLE_NS T_OUT_RISE_NS T_OUT_FALL_NS T_SHIFT_RISE_NS T_SHIFT_FALL_NS} {
        format %.2f [dict get $parameters $name]
    }
} -result {36.70 11.00 480.00 14.00 51.00 170.60 0.25 0.50 1.00 2.00 8.00 4.00 7.00 180.00 24.00}

test model-3.4 {a bitline conductance a little below zero is taken as none} -body {
    set lines [model::array_figures [array_text 3 11e-9]]
    set blocks [model::path_figures [path_text]]
    dict get [model::parameters $lines $blocks 0.5 1.62] G_BL_NS
} -result 0.0

test model-3.2 {a missing path figure is refused} -body {
    refuses {model::path_figures [regsub {shift_fall = [^\n]*\n} [path_text] {}]}
} -result 1

test model-3.3 {a figure printed twice is refused} -body {
    refuses {model::path_figures "[path_text]t_logic = 1.5e-08\n"}
} -result 1

test model-3.5 {a settled wordline is read as 1, an unsettled one as 0} -body {
    list [dict get [model::path_figures [path_text]] wl_settled] \
        [dict get [model::path_figures [string map {"wl_settled = 1" "wl_settled = 0"} [path_text]]] wl_settled]
} -result {1 0}

test model-3.6 {a settling flag other than 0 or 1 is refused} -body {
    refuses {model::path_figures [string map {"wl_settled = 1" "wl_settled = 0.5"} [path_text]]}
} -result 1

test model-3.7 {a missing settling flag is refused} -body {
    refuses {model::path_figures [string map {"wl_settled = 1\n" ""} [path_text]]}
} -result 1

# RESULTS

proc reference_text {order} {
    set text "t_clk = 1.6025e-06\nt_wl = 1.6323e-06\nt_sae = 2.0875e-06\n"
    append text "bl_sae = 4.98e-01\nblb_sae = 3.405e-01\nt_cross = 2.2991e-06\n"
    for {set bit 0} {$bit < 16} {incr bit} {
        # one late bit, first or last
        set late [expr {$order eq "first" ? $bit == 0 : $bit == 15}]
        append text [format "t_q%d = %.6e\n" $bit [expr {$late ? 2.3797e-06 : 2.3790e-06}]]
    }
    return $text
}

test model-4.1 {model figures from the Icarus run} -body {
    model::model_figures "wordline_ns = 31.3\nsae_ns = 424.27\nsplit_mv = 141.64\naccess_ns = 723.92\n"
} -result {wordline_ns 31.3 sae_ns 424.27 split_mv 141.64 access_ns 723.92}

test model-4.2 {a model run that stopped early is refused} -body {
    refuses {model::model_figures "FATAL: model_tb.sv:65: model_tb: word 15 read as xxxx\n"}
} -result 1

test model-4.3 {stages of the reference read, late bit first} -body {
    lmap {name value} [model::reference_stages [reference_text first]] {format "%s %.1f" $name $value}
} -result {{wordline_ns 29.8} {sae_ns 485.0} {split_mv 157.5} {access_ns 777.2}}

test model-4.4 {stages of the reference read, late bit last} -body {
    format %.1f [dict get [model::reference_stages [reference_text last]] access_ns]
} -result 777.2

test model-4.5 {a reference read without a Q bit is refused} -body {
    refuses {model::reference_stages [regsub {t_q9 = [^\n]*\n} [reference_text first] {}]}
} -result 1

test model-4.9 {a reference SAE before the clock edge is refused} -body {
    refuses {model::reference_stages [regsub {t_sae = [^\n]*} [reference_text first] {t_sae = 1.5e-06}]}
} -result 1

test model-4.10 {errors of the reference read} -body {
    model::reference_errors "errors = 2\naccess_ns = 777.17\n"
} -result 2

test model-4.11 {a pattern check without its error count is refused} -body {
    refuses {model::reference_errors "access_ns = 777.17\n"}
} -result 1

test model-4.6 {error of a model that is slow} -body {
    model::error_pct 880 800
} -result 10.0

test model-4.7 {error of a model that is fast} -body {
    model::error_pct 720 800
} -result 10.0

test model-4.8 {a reference of zero is refused} -body {
    refuses {model::error_pct 720 0}
} -result 1

# NGSPICE LOG

test model-5.1 {a clean log passes} -body {
    model::check_log "Circuit: * model array lines\nc_bl = 3.67e-14\n"
} -result {}

test model-5.2 {a failed measure is refused} -body {
    refuses {model::check_log "Error: measure  t_rbl_trip  when(WHEN) : Cannot evaluate\n"}
} -result 1

test model-5.4 {a failed measure may be let through} -body {
    model::check_log "Error: measure  t_wl  when(WHEN) : out of interval\n" 1
} -result {}

test model-5.5 {other errors are refused where measures may fail} -body {
    refuses {model::check_log "Error: unknown subckt: xdut.xarray\n" 1}
} -result 1

test model-5.3 {an unknown subcircuit is refused} -body {
    refuses {model::check_log "Error: unknown subckt: xcolumn0.xprecharge bl0 blb0 vddh vddl precharge\n"}
} -result 1

cleanupTests
