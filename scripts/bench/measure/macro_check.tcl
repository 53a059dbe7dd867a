source [file join [file dirname [info script]] wave.tcl]

set usage {usage: tclsh macro_check.tcl ?--data FILE? ?--pattern FILE? ?--vdd VOLTS? ?--vddh VOLTS?

Prints errors, access_ns and write_ns for a run of the whole macro. FILE is
a transient with the columns time, clk, q0 to q15, wl<W> and n<W>_0 to
n<W>_15 for each word W that the pattern writes, found by name. The default
is $SIGNOFF_DIR/macro.dat. n<W>_<B> is the storage node on the BL side of
bit B of word W, which is high when the bit holds a 1. VDDL is --vdd or
$SIGNOFF_VDD, and VDDH is --vddh or $SIGNOFF_VDDH.

The pattern file holds one statement a line, with # comments:
    period_ns 2000          clock period
    first_rise_ns 2000      CLK rise that starts cycle 0
    q_init 0x3333           Q before the first read
    word_init 0 0x3333      contents of a word before the first cycle
    cycle W 0 0x5555        write a word
    cycle R 0               read a word
    cycle N                 CE low, no access
It has no default.

Each cycle starts at the CLK rise nearest its nominal time and is judged
1 ns before the next rise, so the data must reach past the rise after the
last cycle. errors counts the wrong Q bits over all cycles. access_ns is the
longest time from CLK to a Q bit that a read changes, and write_ns the
longest time from the wordline's rise through VDDL/2 to a cell flip. The
data must keep the simulator's own time points around each crossing. Either
figure is left out, with a note on stderr and exit status 0, when a
transition that it needs is missing or lies between samples more than 2 ns
apart, a flipped cell has not kept its value at the end of the cycle, or the
pattern has no such transition at all.}

set bits 16

# A crossing is interpolated between the samples on either side of it, so one
# between samples further apart than this is not timed. On a linearized 5 ns
# grid access_ns moved in steps of 5 ns. ngspice's own points lie at most
# 0.53 ns apart around any crossing timed at ss 0 C, and 2 ns leaves room for
# the slower corners.
set widest_step 2e-9

# PATTERN

proc pattern_integer {text what limit} {
    set value [wave::integer $text]
    if {$value eq ""} {
        wave::fail "pattern: $what '$text' is not an integer"
    }
    if {$value > $limit} {
        wave::fail "pattern: $what $text is above $limit"
    }
    return $value
}

proc pattern_time {text what} {
    if {![regexp {^[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$} $text]
            || ($what eq "period_ns" && [scan $text %e] == 0)} {
        wave::fail "pattern: $what '$text' is not a time in ns"
    }
    return [expr {1e-9 * [scan $text %e]}]
}

proc read_pattern {path} {
    if {![file isfile $path]} {
        wave::fail "no pattern file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set pattern [dict create words {} cycles {}]
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} [regsub {#.*} $line {}]]
        if {[llength $fields] == 0} {
            continue
        }
        set where "$path line $line_number"
        set fields [lassign $fields keyword]
        switch -- $keyword/[llength $fields] {
            period_ns/1 - first_rise_ns/1 {
                dict set pattern $keyword [pattern_time [lindex $fields 0] $keyword]
            }
            q_init/1 {
                dict set pattern q_init [pattern_integer [lindex $fields 0] "q_init" 0xffff]
            }
            word_init/2 {
                set word [pattern_integer [lindex $fields 0] "word" 15]
                dict set pattern words $word [pattern_integer [lindex $fields 1] "word_init" 0xffff]
            }
            cycle/1 - cycle/2 - cycle/3 {
                lassign $fields kind word value
                switch -- $kind/[llength $fields] {
                    N/1 {
                        dict lappend pattern cycles [list N]
                    }
                    R/2 {
                        dict lappend pattern cycles [list R [pattern_integer $word "word" 15]]
                    }
                    W/3 {
                        dict lappend pattern cycles \
                            [list W [pattern_integer $word "word" 15] [pattern_integer $value "data" 0xffff]]
                    }
                    default {
                        wave::fail "$where: a cycle is 'W word data', 'R word' or 'N'"
                    }
                }
            }
            default {
                wave::fail "$where: cannot read '$keyword [join $fields]'"
            }
        }
    }
    foreach key {period_ns first_rise_ns q_init} {
        if {![dict exists $pattern $key]} {
            wave::fail "pattern $path sets no $key"
        }
    }
    if {[llength [dict get $pattern cycles]] == 0} {
        wave::fail "pattern $path has no cycles"
    }
    return $pattern
}

# CLOCK EDGES

# Edge k is the CLK rise nearest its nominal time. One that is more than half
# a period away is taken as missing, since it would belong to another cycle.
proc clock_edges {times clk vddh pattern} {
    set period [dict get $pattern period_ns]
    set first [dict get $pattern first_rise_ns]
    set rises [wave::crossings $times $clk [expr {$vddh / 2.0}] rise]
    set count [llength [dict get $pattern cycles]]
    set edges {}
    for {set k 0} {$k <= $count} {incr k} {
        set nominal [expr {$first + $k * $period}]
        set nearest {}
        foreach rise $rises {
            if {abs($rise - $nominal) < $period / 2.0
                    && ($nearest eq {} || abs($rise - $nominal) < abs($nearest - $nominal))} {
                set nearest $rise
            }
        }
        if {$nearest eq {}} {
            if {$k == $count} {
                wave::fail [format "no CLK rise near %g ns to close the last cycle (data end at %g ns)" \
                    [expr {1e9 * $nominal}] [expr {1e9 * [lindex $times end]}]]
            }
            wave::fail [format "no CLK rise near %g ns, where cycle %d starts" [expr {1e9 * $nominal}] $k]
        }
        lappend edges $nearest
    }
    return $edges
}

# CHECKS

proc bit {value index} {
    return [expr {($value >> $index) & 1}]
}

# Whether the samples on either side of every crossing time are close enough.
# A crossing that falls on a sample counts with the step before it, in which
# it was found, and a step equal to the limit passes whatever its rounding.
proc resolved {times args} {
    global widest_step
    foreach t $args {
        set index [wave::index $times $t]
        if {$index > 0 && [lindex $times $index] - [lindex $times $index-1] > 1.000001 * $widest_step} {
            return 0
        }
    }
    return 1
}

proc check {wave pattern vdd vddh} {
    global bits widest_step
    set times [wave::time $wave]
    set edges [clock_edges $times [wave::column $wave clk] $vddh $pattern]
    for {set b 0} {$b < $bits} {incr b} {
        set q($b) [wave::column $wave q$b]
    }
    foreach cycle [dict get $pattern cycles] {
        lassign $cycle kind word
        if {$kind eq "W" && ![info exists wordline($word)]} {
            set wordline($word) [wave::column $wave wl$word]
            for {set b 0} {$b < $bits} {incr b} {
                set node($word,$b) [wave::column $wave n${word}_$b]
            }
        }
    }

    set contents [dict get $pattern words]
    set expected [dict get $pattern q_init]
    set errors 0
    set access {}
    set access_missing 0
    set write {}
    set write_missing 0
    set flips 0
    set k 0
    foreach cycle [dict get $pattern cycles] start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        lassign $cycle kind word value
        set sample [expr {$stop - 1e-9}]
        set before $expected
        if {$kind ne "N" && ![dict exists $contents $word]} {
            wave::fail "pattern: cycle $k uses word $word, which has no word_init"
        }

        if {$kind eq "W"} {
            set changed [expr {$value ^ [dict get $contents $word]}]
            set opened [wave::first_crossing $times $wordline($word) [expr {$vdd / 2.0}] rise $start $stop]
            for {set b 0} {$b < $bits} {incr b} {
                if {![bit $changed $b]} {
                    continue
                }
                incr flips
                set written [bit $value $b]
                set edge [expr {$written ? "rise" : "fall"}]
                set flipped [wave::first_crossing $times $node($word,$b) [expr {$vdd / 2.0}] $edge $start $stop]
                set kept [expr {([wave::at $times $node($word,$b) $sample] > $vdd / 2.0) == $written}]
                if {$opened eq {} || $flipped eq {} || !$kept} {
                    wave::note "cycle $k does not write bit $b of word $word"
                    incr write_missing
                } elseif {![resolved $times $opened $flipped]} {
                    wave::note [format "cycle %d writes bit %d of word %d between samples more than %g ns apart" \
                        $k $b $word [expr {1e9 * $widest_step}]]
                    incr write_missing
                } else {
                    lappend write [expr {$flipped - $opened}]
                }
            }
            dict set contents $word $value
        } elseif {$kind eq "R"} {
            set expected [dict get $contents $word]
        }

        for {set b 0} {$b < $bits} {incr b} {
            set read [expr {[wave::at $times $q($b) $sample] > $vddh / 2.0}]
            if {$read != [bit $expected $b]} {
                incr errors
            }
            if {$kind eq "R" && [bit $expected $b] != [bit $before $b]} {
                set edge [expr {[bit $expected $b] ? "rise" : "fall"}]
                set arrival [wave::first_crossing $times $q($b) [expr {$vddh / 2.0}] $edge $start $stop]
                if {$arrival eq {}} {
                    wave::note "q$b does not change in read cycle $k"
                    incr access_missing
                } elseif {![resolved $times $start $arrival]} {
                    wave::note [format "q%d or CLK changes in read cycle %d between samples more than %g ns apart" \
                        $b $k [expr {1e9 * $widest_step}]]
                    incr access_missing
                } else {
                    lappend access [expr {$arrival - $start}]
                }
            }
        }
        incr k
    }

    wave::figure errors $errors %d
    if {[llength $access] == 0 && $access_missing == 0} {
        wave::note "no read changes Q, so access_ns is not measured"
    } elseif {$access_missing == 0} {
        wave::figure access_ns [expr {1e9 * [tcl::mathfunc::max {*}$access]}]
    }
    if {$flips == 0} {
        wave::note "no write flips a cell, so write_ns is not measured"
    } elseif {$write_missing == 0} {
        wave::figure write_ns [expr {1e9 * [tcl::mathfunc::max {*}$write]}]
    }
}

# MAIN

wave::main {
    set options [wave::options $argv $usage {data pattern vdd vddh}]
    if {![dict exists $options pattern]} {
        wave::fail "no --pattern given"
    }
    set pattern [read_pattern [dict get $options pattern]]
    set vdd [wave::voltage $options vdd SIGNOFF_VDD]
    set vddh [wave::voltage $options vddh SIGNOFF_VDDH]
    check [wave::read [wave::data_file $options macro.dat]] $pattern $vdd $vddh
}
