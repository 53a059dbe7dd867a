package require tcltest 2.5
namespace import -force ::tcltest::*

# MACRO RUNS

# Writes a macro run on VDDL 0.5 V and VDDH 1.8 V with a 2000 ns period and
# cycle 0 rising at 2000 ns, and returns the options for its data and pattern
# files. By default the pattern is the checkerboard of the macro testbench.
# Settings that change the run:
#   access  "cycle,bit" -> ns from CLK to Q in a read (200) or never
#   write   "cycle,bit" -> ns from WL to the cell (100), never or revert
#   wrong   {cycle bit} pairs whose Q is inverted from 600 ns into the cycle
#   skew    cycle -> ns added to its CLK rise, or none for no rise
#   drop    columns to leave out
#   end     ns at which the data stop
#   grid    ns between samples on an even grid, in place of the breakpoints
proc macro_run {{settings {}}} {
    set settings [dict merge {
        q_init 0x3333 words {0 0x3333 15 0xcccc}
        cycles {{W 0 0x5555} {W 15 0xaaaa} {R 0} {R 15} {W 0 0xaaaa} {W 15 0x5555} {R 0} {R 15} {N}}
        access {} write {} wrong {} skew {} drop {} end {} grid {}
    } $settings]
    dict with settings {}
    set period 2000
    set edge 0.25

    # Pattern
    set text "period_ns $period\nfirst_rise_ns 2000\nq_init $q_init\n"
    foreach {word value} $words {
        append text "word_init $word $value\n"
        set contents($word) [expr {$value}]
    }
    foreach cycle $cycles {
        append text "cycle [join $cycle]\n"
    }
    set pattern [write_file macro.pattern $text]

    # Clock
    set count [llength $cycles]
    set events(clk) {}
    for {set k 0} {$k <= $count} {incr k} {
        set rise($k) [expr {2000 + $k * $period}]
        if {[dict exists $skew $k]} {
            if {[dict get $skew $k] eq "none"} {
                continue
            }
            set rise($k) [expr {$rise($k) + [dict get $skew $k]}]
        }
        lappend events(clk) [list $rise($k) 1.8 $edge] [list [expr {$rise($k) + $period / 2}] 0.0 $edge]
    }

    # Array and outputs, as events {crossing level half-width}
    set initial(clk) 0.0
    set expected [expr {$q_init}]
    for {set b 0} {$b < 16} {incr b} {
        set initial(q$b) [expr {1.8 * (($expected >> $b) & 1)}]
        set events(q$b) {}
        foreach word {0 15} {
            set initial(n${word}_$b) [expr {0.5 * (($contents($word) >> $b) & 1)}]
            set events(n${word}_$b) {}
        }
    }
    foreach word {0 15} {
        set initial(wl$word) 0.0
        set events(wl$word) {}
    }
    set k 0
    foreach cycle $cycles {
        lassign $cycle kind word value
        set start $rise($k)
        if {$kind eq "W"} {
            # The write wordline passes VDDL/2 at 'opened' and goes on to VDDH
            # 5 ns later, so a reference at VDDH/2 would read 5 ns short.
            set opened [expr {$start + 50}]
            lappend events(wl$word) [list $opened 0.5 $edge] [list [expr {$opened + 5}] 1.8 $edge] \
                [list [expr {$start + 1000}] 0.0 $edge]
            for {set b 0} {$b < 16} {incr b} {
                set old [expr {($contents($word) >> $b) & 1}]
                set new [expr {($value >> $b) & 1}]
                set delay [expr {[dict exists $write $k,$b] ? [dict get $write $k,$b] : 100}]
                if {$old == $new || $delay eq "never"} {
                    continue
                }
                if {$delay eq "revert"} {
                    lappend events(n${word}_$b) [list [expr {$opened + 100}] [expr {0.5 * $new}] $edge] \
                        [list [expr {$start + 1500}] [expr {0.5 * $old}] $edge]
                } else {
                    lappend events(n${word}_$b) [list [expr {$opened + $delay}] [expr {0.5 * $new}] $edge]
                }
            }
            set contents($word) [expr {$value}]
        } elseif {$kind eq "R"} {
            lappend events(wl$word) [list [expr {$start + 50}] 0.5 $edge] [list [expr {$start + 1000}] 0.0 $edge]
            set before $expected
            set expected $contents($word)
            for {set b 0} {$b < 16} {incr b} {
                set new [expr {($expected >> $b) & 1}]
                set delay [expr {[dict exists $access $k,$b] ? [dict get $access $k,$b] : 200}]
                if {$new != (($before >> $b) & 1) && $delay ne "never"} {
                    lappend events(q$b) [list [expr {$start + $delay}] [expr {1.8 * $new}] $edge]
                }
            }
        }
        foreach pair $wrong {
            lassign $pair wrong_cycle b
            if {$wrong_cycle == $k} {
                set level [expr {1.8 * ((($expected >> $b) & 1) ^ 1)}]
                lappend events(q$b) [list [expr {$start + 600}] $level $edge] \
                    [list [expr {$start + $period + 10}] [expr {1.8 - $level}] $edge]
            }
        }
        incr k
    }

    # Breakpoints
    set names {time clk}
    for {set b 0} {$b < 16} {incr b} {
        lappend names q$b
    }
    lappend names wl0 wl15
    foreach word {0 15} {
        for {set b 0} {$b < 16} {incr b} {
            lappend names n${word}_$b
        }
    }
    set names [lmap name $names {expr {$name in $drop ? [continue] : $name}}]
    set signals {}
    foreach name [lrange $names 1 end] {
        set level $initial($name)
        set points [list 0 $level]
        foreach event [lsort -real -index 0 $events($name)] {
            lassign $event crossing next width
            lappend points [expr {$crossing - $width}] $level [expr {$crossing + $width}] $next
            set level $next
        }
        lappend signals $points
    }
    set stop [expr {$end ne {} ? $end : 2000 + $count * $period + 200}]
    set data [write_pwl macro.dat $names $signals $stop $grid]
    return [list --data $data --pattern $pattern --vdd 0.5 --vddh 1.8]
}

proc macro {{settings {}}} {
    return [measure macro_check {*}[macro_run $settings]]
}

# KNOWN ANSWERS

test macro-1.1 {checkerboard pattern with nominal timing} -body {
    figures [macro]
} -result {errors 0 access_ns 200.000 write_ns 100.000}

test macro-1.2 {two Q bits at 300 and 420 ns, slower bit lower} -body {
    figures [macro {
        q_init 0x0000 words {0 0x0000 15 0x0000}
        cycles {{W 0 0x8001} {R 0} {N}}
        access {1,0 420 1,15 300}
    }]
} -result {errors 0 access_ns 420.000 write_ns 100.000}

test macro-1.3 {two Q bits at 300 and 420 ns, slower bit higher} -body {
    figures [macro {
        q_init 0x0000 words {0 0x0000 15 0x0000}
        cycles {{W 0 0x8001} {R 0} {N}}
        access {1,0 300 1,15 420}
    }]
} -result {errors 0 access_ns 420.000 write_ns 100.000}

test macro-1.4 {slowest read first and last in the pattern} -body {
    list [figures [macro {access {2,5 650 7,5 310}}]] [figures [macro {access {2,5 310 7,5 650}}]]
} -result {{errors 0 access_ns 650.000 write_ns 100.000} {errors 0 access_ns 650.000 write_ns 100.000}}

test macro-1.5 {slowest cell first and last in the pattern} -body {
    list [figures [macro {write {0,1 380 5,14 150}}]] [figures [macro {write {0,1 150 5,14 380}}]]
} -result {{errors 0 access_ns 200.000 write_ns 380.000} {errors 0 access_ns 200.000 write_ns 380.000}}

test macro-1.6 {access is taken from the actual CLK rise} -body {
    figures [macro {skew {2 70 3 -40} access {2,4 300 3,4 300}}]
} -result {errors 0 access_ns 300.000 write_ns 100.000}

test macro-1.7 {supplies and data file from the signoff environment} -setup {
    set env(SIGNOFF_VDD) 0.5
    set env(SIGNOFF_VDDH) 1.8
    set env(SIGNOFF_DIR) [temporaryDirectory]
} -body {
    set options [macro_run {access {7,2 333}}]
    figures [measure macro_check --pattern [dict get $options --pattern]]
} -cleanup {
    unset env(SIGNOFF_VDD) env(SIGNOFF_VDDH) env(SIGNOFF_DIR)
} -result {errors 0 access_ns 333.000 write_ns 100.000}

# FUNCTIONAL FAILURES

test macro-2.1 {a cell that never flips leaves write_ns out} -body {
    set result [macro {write {4,3 never}}]
    list [figures $result] [string match {*bit 3 of word 0*} [dict get $result stderr]]
} -result {{errors 0 access_ns 200.000} 1}

test macro-2.2 {a cell that flips back before the cycle ends is not written} -body {
    figures [macro {write {1,6 revert}}]
} -result {errors 0 access_ns 200.000}

test macro-2.3 {a write that flips no cell leaves write_ns unmeasured} -body {
    set result [macro {
        q_init 0x0000 words {0 0x5555 15 0x0000}
        cycles {{W 0 0x5555} {R 0} {N}}
    }]
    list [figures $result] [string match *write_ns* [dict get $result stderr]]
} -result {{errors 0 access_ns 200.000} 1}

test macro-2.4 {a wrong Q bit in the CE-low cycle is one error} -body {
    figures [macro {wrong {{8 11}}}]
} -result {errors 1 access_ns 200.000 write_ns 100.000}

test macro-2.5 {a wrong Q bit during a write is one error} -body {
    figures [macro {wrong {{4 0}}}]
} -result {errors 1 access_ns 200.000 write_ns 100.000}

test macro-2.6 {a Q bit that a read does not change is wrong until the next read sets it} -body {
    set result [macro {access {3,9 never}}]
    list [figures $result] [string match *q9* [dict get $result stderr]]
} -result {{errors 4 write_ns 100.000} 1}

test macro-2.7 {Q that arrives after the next rise is an error} -body {
    figures [macro {access {7,7 2100}}]
} -result {errors 1 write_ns 100.000}

# NATIVE TIME POINTS
# The samples lie 0.5 ns apart around each edge and up to hundreds of ns
# apart elsewhere, as ngspice writes them.

test macro-4.1 {crossings timed to a fraction of a nanosecond} -body {
    figures [macro {access {2,5 200.7} write {0,1 100.3}}]
} -result {errors 0 access_ns 200.700 write_ns 100.300}

test macro-4.2 {reads under a nanosecond apart, slower one first and last} -body {
    list [figures [macro {access {2,5 200.7 7,12 200.2}}]] [figures [macro {access {2,5 200.2 7,12 200.7}}]] \
        [figures [macro {access {2,5 200.7 2,9 200.2}}]] [figures [macro {access {2,5 200.2 2,9 200.7}}]]
} -result {{errors 0 access_ns 200.700 write_ns 100.000} {errors 0 access_ns 200.700 write_ns 100.000} {errors 0 access_ns 200.700 write_ns 100.000} {errors 0 access_ns 200.700 write_ns 100.000}}

test macro-4.3 {writes under a nanosecond apart, slower one first and last} -body {
    list [figures [macro {write {0,1 100.8 5,14 100.1}}]] [figures [macro {write {0,1 100.1 5,14 100.8}}]]
} -result {{errors 0 access_ns 200.000 write_ns 100.800} {errors 0 access_ns 200.000 write_ns 100.800}}

set short {q_init 0x0000 words {0 0x0000 15 0x0000} cycles {{W 0 0x8001} {R 0} {N}}}

test macro-4.4 {samples 2 ns apart time the crossings, samples further apart do not} -body {
    set fine [macro [dict merge $short {grid 2}]]
    set coarse [macro [dict merge $short {grid 2.5}]]
    list [dict keys [figures $fine]] [figures $coarse] [string match "*more than 2 ns apart*" [dict get $coarse stderr]]
} -result {{errors access_ns write_ns} {errors 0} 1}

test macro-4.5 {linearized data on a 5 ns grid still count errors and time nothing} -body {
    set result [macro [dict merge $short {grid 5 wrong {{2 4}}}]]
    list [figures $result] [string match "*q0 or CLK*more than 2 ns apart*" [dict get $result stderr]] \
        [string match "*bit 0 of word 0 between samples more than 2 ns apart*" [dict get $result stderr]]
} -result {{errors 1} 1 1}

test macro-4.6 {a time point written twice or out of order is refused} -body {
    set options [macro_run]
    set channel [open [dict get $options --data]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set twice $options
    dict set twice --data [write_file twice.dat [join [linsert $lines 40 [lindex $lines 40]] \n]]
    set swapped $options
    dict set swapped --data [write_file swapped.dat [join [lreplace $lines 40 41 [lindex $lines 41] [lindex $lines 40]] \n]]
    list [refused [measure macro_check {*}$twice]] [refused [measure macro_check {*}$swapped]]
} -result {1 1}

# BAD INPUT

test macro-3.1 {a missing CLK rise} -body {
    refused [macro {skew {4 none}}]
} -result 1

test macro-3.2 {data that end before the rise after the last cycle} -body {
    refused [macro {end 19500}]
} -result 1

test macro-3.3 {missing columns} -body {
    list [refused [macro {drop n15_7}]] [refused [macro {drop q12}]] [refused [macro {drop wl15}]]
} -result {1 1 1}

test macro-3.4 {missing data file} -body {
    set options [macro_run]
    dict set options --data [file join [temporaryDirectory] absent.dat]
    refused [measure macro_check {*}$options]
} -result 1

test macro-3.5 {missing or unreadable pattern} -body {
    set options [macro_run]
    set missing [dict remove $options --pattern]
    set garbled $options
    dict set garbled --pattern [write_file bad.pattern "period_ns 2000\ncycle X 0\n"]
    list [refused [measure macro_check {*}$missing]] [refused [measure macro_check {*}$garbled]]
} -result {1 1}

test macro-3.6 {non-numeric and ragged rows} -body {
    set options [macro_run]
    set channel [open [dict get $options --data]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set broken $options
    dict set broken --data [write_file broken.dat [join [lreplace $lines 9 9 [lreplace [lindex $lines 9] 5 5 NaN]] \n]]
    set ragged $options
    dict set ragged --data [write_file ragged.dat [join [lreplace $lines 9 9 [lrange [lindex $lines 9] 0 end-1]] \n]]
    list [refused [measure macro_check {*}$broken]] [refused [measure macro_check {*}$ragged]]
} -result {1 1}

test macro-3.7 {no VDDH} -body {
    set options [dict remove [macro_run] --vddh]
    refused [measure macro_check {*}$options]
} -result 1
