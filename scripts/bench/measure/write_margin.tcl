source [file join [file dirname [info script]] wave.tcl]

set usage {usage: tclsh write_margin.tcl ?--data FILE? ?--vdd VOLTS?

Prints write_margin_mv, the highest BL voltage at which Q is at or below QB.
FILE is a DC sweep of BL from VDDL down to 0 with three columns: the BL
voltage, node Q and node QB. The default is $SIGNOFF_DIR/cell_write.dat.
Q must start above VDDL/2, as it does with BL at VDDL. VDDL is --vdd or
$SIGNOFF_VDD.}

# With the wordline at VDDH the pass gates outpull the cell, so both nodes
# follow the bitlines and Q - QB starts within millivolts of zero, of either
# sign. Where it already is at or below zero at the first sample, the cell
# holds no state against the wordline and any split writes it, so the margin
# is that first BL voltage.
proc write_margin {bitline q qb vdd} {
    set q_start [lindex $q 0]
    if {$q_start <= $vdd / 2.0} {
        wave::fail [format "Q starts at %.1f mV, below VDDL/2, so the sweep does not start from a stored 1" \
            [expr {1000.0 * $q_start}]]
    }
    set differences [lmap high $q low $qb {expr {$high - $low}}]
    if {[lindex $differences 0] <= 0} {
        return [lindex $bitline 0]
    }
    set index 0
    foreach d0 [lrange $differences 0 end-1] d1 [lrange $differences 1 end] {
        if {$d0 > 0 && $d1 <= 0} {
            set v0 [lindex $bitline $index]
            set v1 [lindex $bitline $index+1]
            return [expr {$v0 + ($v1 - $v0) * $d0 / ($d0 - $d1)}]
        }
        incr index
    }
    wave::fail "Q never falls below QB, so the cell was not written at any BL voltage in the sweep"
}

# MAIN

wave::main {
    set options [wave::options $argv $usage {data vdd}]
    set vdd [wave::voltage $options vdd SIGNOFF_VDD]
    set wave [wave::read [wave::data_file $options cell_write.dat]]
    wave::expect_width $wave 3
    set margin [write_margin [wave::position $wave 0] [wave::position $wave 1] [wave::position $wave 2] $vdd]
    wave::figure write_margin_mv [expr {1000.0 * $margin}]
}
