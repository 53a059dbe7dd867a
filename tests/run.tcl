# tcltest reads argv as its own flags, so the names of test files are taken
# out first.
set selection $argv
set argv {}
package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# The scripts fall back on these, so none may leak in from the caller.
foreach name [array names env SIGNOFF_*] {
    unset env($name)
}

close [file tempfile scratch measure_tests]
file delete $scratch
file mkdir $scratch
tcltest::configure -tmpdir $scratch

# Whatever a test file wrote into the temporary folder goes when the file
# ends, so that no file is left behind for the next one.
proc tcltest::cleanupTestsHook {} {
    foreach path [glob -nocomplain -directory [temporaryDirectory] *] {
        file delete -force -- $path
    }
}
tcltest::testConstraint knownMiss 1

# HELPERS

proc measure {script args} {
    global root scratch
    set out [file join $scratch stdout.txt]
    set err [file join $scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root scripts bench measure $script.tcl] {*}$args >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status [lindex $code 2]
    }
    set result [dict create status $status]
    foreach {key path} [list stdout $out stderr $err] {
        set channel [open $path]
        dict set result $key [string trim [read $channel]]
        close $channel
    }
    return $result
}

# Figures of a run that must succeed, as a dictionary. Any line that is not
# a figure is an error, so stray output fails the test.
proc figures {result} {
    if {[dict get $result status] != 0} {
        return -code error "exit status [dict get $result status]: [dict get $result stderr]"
    }
    set figures [dict create]
    foreach line [split [dict get $result stdout] \n] {
        if {![regexp {^([a-z_0-9]+) = (-?[0-9]+(?:\.[0-9]+)?)$} $line -> name value]} {
            return -code error "not a figure: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# A run that must fail prints nothing on stdout and says why on stderr.
proc refused {result} {
    return [expr {[dict get $result status] != 0 && [dict get $result stdout] eq ""
        && [dict get $result stderr] ne ""}]
}

proc case_file {name} {
    return [file join $::root tests cases $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc write_file {name text} {
    set path [file join [tcltest::temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames.
proc write_data {name names columns} {
    set text [join $names "  "]\n
    set count [llength [lindex $columns 0]]
    for {set row 0} {$row < $count} {incr row} {
        set fields {}
        foreach column $columns {
            lappend fields [format %.9e [lindex $column $row]]
        }
        append text [join $fields "  "]\n
    }
    return [write_file $name $text]
}

# Signals given as breakpoints {t v t v ...} in ns, resampled onto the union
# of their times up to stop, or onto a grid of that step in ns from zero, and
# held flat outside their own span.
proc write_pwl {name names signals {stop Inf} {grid {}}} {
    set times {}
    if {$grid ne {}} {
        for {set index 0} {$index * $grid < $stop} {incr index} {
            lappend times [expr {$index * $grid}]
        }
    } else {
        foreach signal $signals {
            foreach {t v} $signal {
                if {$t < $stop} {
                    lappend times $t
                }
            }
        }
    }
    if {$stop < Inf} {
        lappend times $stop
    }
    set times [lsort -real -unique $times]
    set columns [list [lmap t $times {expr {1e-9 * $t}}]]
    foreach signal $signals {
        set column {}
        set index 0
        set last [expr {[llength $signal] / 2 - 1}]
        foreach t $times {
            while {$index < $last && [lindex $signal [expr {2 * $index + 2}]] <= $t} {
                incr index
            }
            lassign [lrange $signal [expr {2 * $index}] [expr {2 * $index + 3}]] t0 v0 t1 v1
            if {$t <= $t0 || $index == $last} {
                lappend column $v0
            } else {
                lappend column [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
            }
        }
        lappend columns $column
    }
    return [write_data $name $names $columns]
}

# KNOWN MISSES

set passed 0
set failed 0
set missed {}
set recovered {}

rename ::tcltest::test ::tcltest::PlainTest
proc ::tcltest::test {name description args} {
    variable numTests
    set failures $numTests(Failed)
    set passes $numTests(Passed)
    uplevel 1 [list ::tcltest::PlainTest $name $description {*}$args]
    set known [expr {[llength $args] % 2 == 0 && [dict exists $args -constraints]
        && "knownMiss" in [dict get $args -constraints]}]
    if {$numTests(Failed) > $failures} {
        if {$known} {
            lappend ::missed $name
        } else {
            incr ::failed
        }
    } elseif {$numTests(Passed) > $passes} {
        incr ::passed
        if {$known} {
            lappend ::recovered $name
        }
    }
}

# RUN

set files [lsort [glob -directory [file join $root tests] *.test]]
# A name that matches no test file is an error, never a run of nothing.
foreach name $selection {
    if {$name ni [lmap file $files {file rootname [file tail $file]}]} {
        puts "no test file tests/$name.test (give names without .test)"
        exit 1
    }
}
foreach file $files {
    if {[llength $selection] > 0 && [file rootname [file tail $file]] ni $selection} {
        continue
    }
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file]: $message"
        incr failed
    }
}

file delete -force $scratch
if {[llength $recovered] > 0} {
    puts "Known misses that now pass: [join $recovered {, }]"
}
if {[llength $missed] > 0} {
    puts "Known misses:"
    foreach name $missed {
        puts "    $name"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
