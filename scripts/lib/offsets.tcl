# Sense amplifier offsets from a staircase of bitline splits (benches/study/sense_offset.sp)
namespace eval offsets {}

# A site's offset from its decisions along the staircase. steps are the splits
# in mV, rising by an equal step; decisions are 0 or 1, one per step, 0 at the
# lowest split and 1 at the highest. Each 0 counts one step below the turn, so a
# clean turn gives the midpoint between the last 0 and the first 1, and a
# noisy one the point with as many 0s below as there are.
proc offsets::from_decisions {steps decisions} {
    set n [llength $steps]
    if {$n < 2 || [llength $decisions] != $n} {
        error "offsets: [llength $decisions] decisions for $n steps"
    }
    foreach decision $decisions {
        if {$decision ni {0 1}} {
            error "offsets: decision '$decision' is neither 0 nor 1"
        }
    }
    set step [expr {([lindex $steps end] - [lindex $steps 0]) / double($n - 1)}]
    if {$step <= 0} {
        error "offsets: the splits do not rise"
    }
    foreach a [lrange $steps 0 end-1] b [lrange $steps 1 end] {
        if {abs(($b - $a) - $step) > 1e-6 * $step} {
            error "offsets: the splits are not equally spaced"
        }
    }
    if {[lindex $decisions 0] != 0 || [lindex $decisions end] != 1} {
        error "offsets: no turn inside the staircase ([lindex $decisions 0] at [lindex $steps 0] mV, [lindex $decisions end] at [lindex $steps end] mV)"
    }
    set zeros [llength [lsearch -all -exact $decisions 0]]
    return [expr {round(([lindex $steps 0] + ($zeros - 0.5) * $step) * 1000.0) / 1000.0}]
}

# Decisions of every site at every step from an ngspice log, which prints
# d<site>_<step> = <DL in volts>. A DL above half of vdd is a 1. Every site
# and step must be there.
proc offsets::read_decisions {log sites nsteps vdd} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^d(\d+)_(\d+)\s+=\s+(\S+)} $line - site step value]} {
            if {![string is double -strict $value]} {
                error "offsets: unreadable value in '$line'"
            }
            dict set values $site,$step $value
        }
    }
    set result {}
    for {set site 0} {$site < $sites} {incr site} {
        set row {}
        for {set step 0} {$step < $nsteps} {incr step} {
            if {![dict exists $values $site,$step]} {
                error "offsets: no decision of site $site at step $step"
            }
            lappend row [expr {[dict get $values $site,$step] > $vdd / 2.0 ? 1 : 0}]
        }
        lappend result $row
    }
    return $result
}

# Mean, sample sigma, lowest and highest of a list of offsets
proc offsets::statistics {values} {
    set n [llength $values]
    if {$n < 2} {
        error "offsets: $n samples, at least 2 are needed"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sorted [lsort -real $values]
    return [dict create n $n mean $mean sigma [expr {sqrt($squares / ($n - 1))}] \
        min [lindex $sorted 0] max [lindex $sorted end]]
}
