package require tcltest 2.5
namespace import -force ::tcltest::*

# Runs scripts/generate/gen_stimulus.tcl on a pattern given as text and
# returns a dict of status, stdout and stderr.
proc stimulus {pattern} {
    set path [write_file stimulus.pattern $pattern]
    set status 0
    set stderr ""
    if {[catch {exec [info nameofexecutable] [file join $::root scripts generate gen_stimulus.tcl] \
            $path 2>@1} stdout options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $stdout
        }
        set status [lindex $code 2]
        set stderr $stdout
        set stdout ""
    }
    return [dict create status $status stdout $stdout stderr $stderr]
}

# Corners of the breakpoint source as a flat list {ns level ns level ...}.
# A stimulus without the source gives an empty list.
proc sense_corners {result} {
    if {[dict get $result status] != 0} {
        return -code error "exit status [dict get $result status]: [dict get $result stderr]"
    }
    set text [dict get $result stdout]
    if {![regexp {vsense_steps sense_steps 0 pwl\(([^)]*)\)} $text -> body]} {
        return {}
    }
    set corners {}
    foreach {time level} [string map {+ " " \n " "} $body] {
        if {![regexp {^([0-9.]+)n$} $time -> ns]} {
            return -code error "not a time: '$time'"
        }
        lappend corners $ns $level
    }
    return $corners
}

# Windows of corners that lie at most 5 ns apart, as {start end ...}.
proc windows {corners} {
    set windows {}
    set last ""
    foreach {time level} $corners {
        if {$last ne "" && $time - $last <= 5.0} {
            lset windows end $time
        } else {
            lappend windows $time $time
        }
        set last $time
    }
    return [lrange $windows 2 end]
}

set header "period_ns 2000\nfirst_rise_ns 2000\nq_init 0\nword_init 0 0x5555\n"

test stimulus-1.1 {a read gets one window after its CLK rise, corners 2 ns apart} -body {
    set corners [sense_corners [stimulus "${header}cycle W 0 0xaaaa\ncycle R 0\n"]]
    set window [windows $corners]
    set steps {}
    set levels {}
    foreach {time level} [lrange $corners 2 end] {
        if {[info exists previous]} {
            lappend steps [format %.1f [expr {$time - $previous}]]
        }
        set previous $time
        lappend levels $level
    }
    list [lindex $window 0] [expr {[lindex $window 1] >= 4490 && [lindex $window 1] <= 4700}] \
        [lsort -unique $steps] [lsort -unique $levels]
} -result {4010.0 1 2.0 {0 1}}

test stimulus-1.2 {a write and a CE-low cycle get none, and the window follows a park} -body {
    set corners [sense_corners [stimulus "${header}cycle W 0 0xaaaa\ncycle N\npark high 20000\ncycle R 0\ncycle N\n"]]
    lrange [windows $corners] 0 0
} -result {26010.0}

test stimulus-1.3 {every read has its own window} -body {
    set corners [sense_corners [stimulus "${header}cycle R 0\ncycle W 0 0xaaaa\ncycle R 0\n"]]
    set window [windows $corners]
    list [llength $window] [lindex $window 0] [lindex $window 2]
} -result {4 2010.0 6010.0}

test stimulus-1.4 {a pattern without reads writes no breakpoint source} -body {
    sense_corners [stimulus "${header}cycle W 0 0xaaaa\ncycle N\n"]
} -result {}

test stimulus-1.5 {a garbled pattern fails} -body {
    set result [stimulus "${header}cycle R 0\nreed 0\n"]
    list [dict get $result status] [string match *unknown* [dict get $result stderr]]
} -result {2 1}

# DROWSY STEPS

# Corners of the DROWSY source as a flat list {ns level ...}
proc drowsy_corners {result} {
    if {[dict get $result status] != 0} {
        return -code error "exit status [dict get $result status]: [dict get $result stderr]"
    }
    if {![regexp {vdrowsy drowsy 0 pwl\(([^)]*)\)} [dict get $result stdout] -> body]} {
        return -code error "no DROWSY source"
    }
    set corners {}
    foreach {time level} $body {
        regexp {^([0-9.]+)n$} $time -> ns
        lappend corners $ns $level
    }
    return $corners
}

# Times of the CLK source's rising edges, as the ns of each 0 -> vddh pair
proc clock_rises {result} {
    regexp {vclk clk_src 0 pwl\(([^)]*)\)} [dict get $result stdout] -> body
    set rises {}
    set previous ""
    foreach {time level} $body {
        regexp {^([0-9.]+)n$} $time -> ns
        if {$previous eq "0" && $level eq "vddh"} {
            lappend rises [expr {$ns - 1}]
        }
        set previous $level
    }
    return $rises
}

test stimulus-3.1 {DROWSY rises where the next CLK rise would come and the next rise is one period after it falls} -body {
    set result [stimulus "${header}cycle R 0\ncycle N\ndrowsy 20000\ncycle N\ncycle R 0\n"]
    list [drowsy_corners $result] [lrange [clock_rises $result] 3 end]
} -result {{0 0 6000 0 6001 vddh 26000 vddh 26001 0} {28000 30000 32000}}

test stimulus-3.2 {a pattern without a drowsy step holds DROWSY low} -body {
    drowsy_corners [stimulus "${header}cycle R 0\ncycle N\n"]
} -result {0 0}

test stimulus-3.3 {a drowsy step next to an access fails} -body {
    set result [stimulus "${header}cycle R 0\ndrowsy 20000\ncycle N\n"]
    list [dict get $result status] [string match *drowsy* [dict get $result stderr]]
} -result {2 1}

test stimulus-3.4 {a drowsy step without a duration fails} -body {
    dict get [stimulus "${header}cycle N\ndrowsy\ncycle N\n"] status
} -result 2

# OPTIONS

proc generate {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts generate gen_stimulus.tcl] \
            {*}$args 2>@1} stdout options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [dict create status $status stdout $stdout stderr $stdout]
}

test stimulus-2.1 {--no-sense-steps leaves out the breakpoint source} -body {
    set path [write_file stimulus.pattern "${header}cycle R 0\n"]
    set result [generate --no-sense-steps $path]
    list [dict get $result status] [sense_corners $result] [string match *vclk* [dict get $result stdout]]
} -result {0 {} 1}

test stimulus-2.2 {--sense-steps-at writes the source alone, one window from each time} -body {
    set result [generate --sense-steps-at "1010 3010"]
    set window [windows [sense_corners $result]]
    list [dict get $result status] $window [string match *vclk* [dict get $result stdout]]
} -result {0 {1010.0 1520.0 3010.0 3520.0} 0}

test stimulus-2.3 {--sense-steps-at refuses a time that is not a number} -body {
    dict get [generate --sense-steps-at "1010 later"] status
} -result 2

test stimulus-2.4 {an unknown option fails} -body {
    dict get [generate --steps [write_file stimulus.pattern "${header}cycle R 0\n"]] status
} -result 2

cleanupTests
