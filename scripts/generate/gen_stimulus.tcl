#!/usr/bin/env tclsh
# Writes the stimulus of a macro bench from a pattern file: the clock, the PWL
# sources that feed the input flip-flops, the start values of the words and
# breakpoints across each read's sense window.
# Usage: tclsh scripts/generate/gen_stimulus.tcl ?--view schematic|drawn? PATTERN > STIMULUS
#   --view  names the array's cell nodes for that view instead of the one that
#           signoff/woonap.toml gives

source [file join [file dirname [info script]] .. lib cells.tcl]

if {[lindex $argv 0] eq "--view"} {
    if {[catch {cells::set_view [lindex $argv 1]} message]} {
        puts stderr "gen_stimulus: $message"
        exit 2
    }
    set argv [lrange $argv 2 end]
}
set pattern_file [lindex $argv 0]
if {$pattern_file eq "" || ![file readable $pattern_file]} {
    puts stderr "usage: gen_stimulus.tcl ?--view schematic|drawn? PATTERN"
    exit 2
}

set period 2000.0
set q_init 0
set first_rise 2000.0
set words {}
set steps {}
set fh [open $pattern_file]
foreach line [split [read $fh] \n] {
    set line [string trim [regsub {#.*} $line ""]]
    if {$line eq ""} continue
    switch -- [lindex $line 0] {
        period_ns     {set period [lindex $line 1]}
        first_rise_ns {set first_rise [lindex $line 1]}
        q_init        {set q_init [expr {[lindex $line 1]}]}
        word_init     {dict set words [lindex $line 1] [expr {[lindex $line 2]}]}
        cycle         {lappend steps [lrange $line 0 end]}
        park          {lappend steps [lrange $line 0 end]}
        default       {puts stderr "gen_stimulus: unknown line '$line'"; exit 2}
    }
}
close $fh

# CLOCK EDGES
# A cycle rises, falls half a period later and is followed by the next rise.
# 'park low T' holds the clock low T longer before the next rise, and
# 'park high T' holds the previous cycle high T longer before its fall.
set rises {}
set falls {}
set cycles {}
set time $first_rise
foreach step $steps {
    if {[lindex $step 0] eq "park"} {
        lassign $step - park_level duration
        if {$park_level eq "low"} {
            set time [expr {$time + $duration}]
        } elseif {$park_level eq "high" && [llength $falls] > 0} {
            lset falls end [expr {[lindex $falls end] + $duration}]
            set time [expr {$time + $duration}]
        } else {
            puts stderr "gen_stimulus: bad park step '$step'"
            exit 2
        }
        continue
    }
    lappend cycles [lrange $step 1 end]
    lappend rises $time
    lappend falls [expr {$time + $period / 2.0}]
    set time [expr {$time + $period}]
}
lappend rises $time

# A dummy high phase with CE low closes the latches on known values before the
# first falling edge launches cycle 0.
set clock [list 0 0 [expr {$first_rise / 8.0}] 0 [expr {$first_rise / 8.0 + 1}] vddh]
set launch [list [expr {$first_rise - $period / 2.0}]]
lappend clock [lindex $launch 0] vddh [expr {[lindex $launch 0] + 1}] 0
foreach rise $rises fall $falls {
    lappend clock $rise 0 [expr {$rise + 1}] vddh
    if {$fall ne ""} {
        lappend clock $fall vddh [expr {$fall + 1}] 0
        lappend launch $fall
    }
}

# INPUT WAVEFORMS
# Each cycle's inputs change 500 ns before the falling edge that launches them.
# The rise that judges the last cycle is launched with CE low, so it starts no
# access of its own.
lappend cycles N
set signals [list ce we a0 a1 a2 a3]
for {set b 0} {$b < 16} {incr b} {lappend signals d$b}
foreach signal $signals {set level($signal) 0; set points($signal) [list 0 0]}
foreach cycle $cycles edge $launch {
    lassign $cycle op address data
    if {$address eq ""} {set address 0}
    if {$data eq ""} {set data 0}
    set value(ce) [expr {$op ne "N"}]
    set value(we) [expr {$op eq "W"}]
    for {set b 0} {$b < 4} {incr b} {set value(a$b) [expr {($address >> $b) & 1}]}
    for {set b 0} {$b < 16} {incr b} {set value(d$b) [expr {($data >> $b) & 1}]}
    set change [expr {$edge - 500.0}]
    foreach signal $signals {
        if {$value($signal) != $level($signal)} {
            lappend points($signal) $change "$level($signal)*vddh" [expr {$change + 1.0}] "$value($signal)*vddh"
            set level($signal) $value($signal)
        }
    }
}

# SENSE WINDOWS
# ngspice's step control can cross the sense enables and the latch's
# regeneration in one accepted step of a few ns and leave the latch on the
# wrong side. Every corner of a PWL source is a breakpoint, after which ngspice
# restarts at a tenth of the interval, so corners 2 ns apart bound the step to
# about 1 ns across each read's sense window and nowhere else. The window spans
# SAE over the corners, 12.9 ns after the CLK edge at ff 70 C, 0.6 V (model
# bench) to 490 ns at ss 0 C, 0.5 V (macro bench), and runs on for the
# regeneration and SAED. Corners 0.5 ns apart cost 2.5 times a macro run.
set sense_from 10.0
set sense_to 520.0
set sense_spacing 2.0
set windows {}
foreach cycle $cycles rise $rises {
    if {[lindex $cycle 0] eq "R"} {
        lappend windows [expr {$rise + $sense_from}] [expr {$rise + $sense_to}]
    }
}

proc pwl {points} {
    set out {}
    foreach {t v} $points {
        lappend out [format %gn $t] [expr {$v eq "0" ? 0 : "\{$v\}"}]
    }
    return "pwl([join $out])"
}

puts "* Generated by scripts/generate/gen_stimulus.tcl from [file tail $pattern_file], do not edit by hand"
puts "vclk clk_src 0 [pwl $clock]"
foreach signal $signals {
    puts "vin_$signal ${signal}_in 0 [pwl $points($signal)]"
}
puts "* input flip-flops start at 0"
foreach signal $signals {
    puts ".ic v(xbench.xff_$signal.a_891_413#)=0"
}
puts "* start values of every word"
dict for {word data} $words {
    puts [cells::word xdut.xarray $word $data]
}
puts "* read data held in the sense latches before the first read"
for {set b 0} {$b < 16} {incr b} {
    puts [cells::pair xdut.xcolumn$b.dl xdut.xcolumn$b.dlb [expr {($q_init >> $b) & 1}]]
}
if {[llength $windows] > 0} {
    puts "* breakpoints across each read's sense window, on a node of their own"
    set corners [list 0n 0]
    foreach {start end} $windows {
        set count [expr {round(($end - $start) / $sense_spacing)}]
        for {set k 0} {$k <= $count} {incr k} {
            lappend corners [format %.1fn [expr {$start + $k * $sense_spacing}]] [expr {$k % 2}]
        }
    }
    set rows {}
    for {set k 0} {$k < [llength $corners]} {incr k 16} {
        lappend rows [join [lrange $corners $k [expr {$k + 15}]]]
    }
    lset rows end "[lindex $rows end])"
    puts "vsense_steps sense_steps 0 pwl("
    foreach row $rows {puts "+ $row"}
    puts "rsense_steps sense_steps 0 1meg"
}
puts "* end of stimulus at [format %gn [expr {[lindex $rises end] + 100.0}]]"
