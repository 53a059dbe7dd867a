package require tcltest 2.5
namespace import -force ::tcltest::*

# HELPERS

# Runs a deck of PWL sources through ngspice with one of the latch measures
# included, and returns what it printed. Times are in ns.
proc latch_deck {name sources control measure} {
    set deck "latch measure test\n.param vdd=0.5 vddh=1.8\n.csparam vdd={vdd}\n.csparam vddh={vddh}\n"
    foreach {node points} $sources {
        set pwl {}
        foreach {t v} $points {
            lappend pwl ${t}n $v
        }
        append deck "v$node $node 0 pwl([join $pwl { }])\n"
    }
    append deck ".control\nset num_threads=1\ntran 0.01n 1000n\n$control\n.endc\n"
    append deck ".include [file join $::root benches measure $measure.spice]\n.end\n"
    set path [write_file $name $deck]
    catch {exec ngspice -b $path 2>@1} output
    return $output
}

# The value printed under name, or none.
proc printed {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return [format %.3f $value]
    }
    return none
}

# Two reads: RDEN is high from 100 to 200 ns and from 400 to 500 ns. The
# first reads a 1 (DL at 0.5 V), the second a 0, set at 450 ns.
proc rden_two {} {
    return {0 0 100 0 101 1.8 200 1.8 201 0 400 0 401 1.8 500 1.8 501 0 1000 0}
}

# A node at level from 0 to 450 ns and at after from 451 ns, with a
# triangular excursion of first volts at 205 ns and second volts at 505 ns.
proc kicked {level first after second} {
    return [list 0 $level 203 $level 205 [expr {$level + $first}] 207 $level \
        450 $level 451 $after 503 $after 505 [expr {$after + $second}] 507 $after 1000 $after]
}

# LATCH KICK: KNOWN ANSWERS

test latch_kick-1.1 {a dip on the held high after the first read} -body {
    set output [latch_deck kick.sp [list rden [rden_two] dl [kicked 0.5 -0.030 0 -0.008] \
        dlb [kicked 0 -0.012 0.5 -0.010]] "let kick_reads = 2" latch_kick]
    printed $output latch_kick_mv
} -result 30.000

test latch_kick-1.2 {the worst in the second read and on DLB} -body {
    set output [latch_deck kick.sp [list rden [rden_two] dl [kicked 0.5 -0.004 0 -0.008] \
        dlb [kicked 0 -0.012 0.5 -0.021]] "let kick_reads = 2" latch_kick]
    printed $output latch_kick_mv
} -result 21.000

test latch_kick-1.3 {a rise above the held level counts as much as a dip} -body {
    set output [latch_deck kick.sp [list rden [rden_two] dl [kicked 0.5 -0.004 0 0.017] \
        dlb [kicked 0 -0.012 0.5 -0.006]] "let kick_reads = 2" latch_kick]
    printed $output latch_kick_mv
} -result 17.000

test latch_kick-1.4 {taken from the level held at the end of the read, not the rail} -body {
    set output [latch_deck kick.sp [list rden [rden_two] dl [kicked 0.48 -0.009 0.02 -0.004] \
        dlb [kicked 0.03 -0.006 0.47 -0.005]] "let kick_reads = 2" latch_kick]
    printed $output latch_kick_mv
} -result 9.000

test latch_kick-1.5 {the set of the next read lies outside the window} -body {
    # DL moves by 0.5 V at 450 ns, inside the second read.
    set output [latch_deck kick.sp [list rden [rden_two] dl [kicked 0.5 -0.011 0 -0.002] \
        dlb [kicked 0 -0.003 0.5 -0.002]] "let kick_reads = 2" latch_kick]
    printed $output latch_kick_mv
} -result 11.000

# LATCH KICK: MISSING INPUT

test latch_kick-2.1 {more reads expected than RDEN makes} -body {
    set output [latch_deck kick.sp [list rden [rden_two] dl [kicked 0.5 -0.030 0 -0.008] \
        dlb [kicked 0 -0.012 0.5 -0.010]] "let kick_reads = 3" latch_kick]
    list [printed $output latch_kick_mv] [string match "*latch_kick_mv is not printed*" $output]
} -result {none 1}

test latch_kick-2.2 {no DLB in the run} -body {
    set output [latch_deck kick.sp [list rden [rden_two] dl [kicked 0.5 -0.030 0 -0.008]] \
        "let kick_reads = 2" latch_kick]
    printed $output latch_kick_mv
} -result none

test latch_kick-2.3 {no RDEN in the run} -body {
    set output [latch_deck kick.sp [list dl [kicked 0.5 -0.030 0 -0.008] \
        dlb [kicked 0 -0.012 0.5 -0.010]] "let kick_reads = 2" latch_kick]
    printed $output latch_kick_mv
} -result none

# LATCH HOLD: KNOWN ANSWERS

# DL holds dl1 and DLB dlb1 until 500 ns, then dl2 and dlb2.
proc held {dl1 dlb1 dl2 dlb2} {
    return [list dl [list 0 $dl1 500 $dl1 501 $dl2 1000 $dl2] dlb [list 0 $dlb1 500 $dlb1 501 $dlb2 1000 $dlb2]]
}

test latch_hold-1.1 {a high that has sagged, first} -body {
    set output [latch_deck hold.sp [held 0.47 0.004 0.012 0.49] \
        "compose hold_at values 400e-9 900e-9\ncompose hold_bits values 1 0" latch_hold]
    printed $output latch_hold_mv
} -result 30.000

test latch_hold-1.2 {a low that has crept up on DLB, second} -body {
    set output [latch_deck hold.sp [held 0.49 0.004 0.012 0.49] \
        "compose hold_at values 400e-9 900e-9\ncompose hold_bits values 1 0" latch_hold]
    printed $output latch_hold_mv
} -result 12.000

test latch_hold-1.3 {a low on DLB in the first hold, bits the other way round} -body {
    set output [latch_deck hold.sp [held 0.003 0.46 0.49 0.008] \
        "compose hold_at values 400e-9 900e-9\ncompose hold_bits values 0 1" latch_hold]
    printed $output latch_hold_mv
} -result 40.000

test latch_hold-1.4 {a word read wrongly is a whole supply off} -body {
    set output [latch_deck hold.sp [held 0.5 0 0.5 0] \
        "compose hold_at values 400e-9 900e-9\ncompose hold_bits values 1 0" latch_hold]
    printed $output latch_hold_mv
} -result 500.000

# LATCH HOLD: MISSING INPUT

test latch_hold-2.1 {a hold time beyond the run} -body {
    set output [latch_deck hold.sp [held 0.49 0.004 0.012 0.49] \
        "compose hold_at values 400e-9 1900e-9\ncompose hold_bits values 1 0" latch_hold]
    list [printed $output latch_hold_mv] [string match "*latch_hold_mv is not printed*" $output]
} -result {none 1}

test latch_hold-2.2 {fewer bits than hold times} -body {
    set output [latch_deck hold.sp [held 0.49 0.004 0.012 0.49] \
        "compose hold_at values 400e-9 900e-9\ncompose hold_bits values 1" latch_hold]
    printed $output latch_hold_mv
} -result none

test latch_hold-2.3 {no DL in the run} -body {
    set output [latch_deck hold.sp [lrange [held 0.49 0.004 0.012 0.49] 2 3] \
        "compose hold_at values 400e-9 900e-9\ncompose hold_bits values 1 0" latch_hold]
    printed $output latch_hold_mv
} -result none

cleanupTests
