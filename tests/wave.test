package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join $root scripts bench measure wave.tcl]

proc read_text {text} {
    return [wave::read [write_file wave.dat $text]]
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message options] && [dict get $options -errorcode] eq {WAVE FAIL}} {
        return $message
    }
    return "no failure"
}

# READER

test wave-1.1 {columns, names and blank lines} -body {
    set wave [read_text "time  v(a)  b\n0 1 2\n\n1e-9 -3.5e-1 +4\n"]
    list [dict get $wave names] [wave::position $wave 1] [wave::column $wave b]
} -result {{time v(a) b} {1.0 -0.35} {2.0 4.0}}

test wave-1.2 {carriage returns and a leading zero} -body {
    wave::position [read_text "x y\r\n0 010\r\n1 2\r\n"] 1
} -result {10.0 2.0}

test wave-1.3 {fields that Tcl would read as numbers are refused} -body {
    lmap field {nan -nan inf 0x10 1e 1.2.3} {
        string match "*not a number*" [failure {read_text "x y\n0 1\n1 $field\n"}]
    }
} -result {1 1 1 1 1 1}

test wave-1.4 {ragged rows, missing names, no rows} -body {
    list [string match *fields* [failure {read_text "x y\n0 1\n1\n"}]] \
        [string match *names* [failure {read_text "0 1\n1 2\n"}]] \
        [string match *rows* [failure {read_text "x y\n"}]]
} -result {1 1 1}

test wave-1.5 {scale must be strictly monotonic in either direction} -body {
    list [wave::position [read_text "x y\n2 0\n1 0\n0 0\n"] 0] \
        [string match *monotonic* [failure {read_text "x y\n0 0\n1 0\n1 0\n"}]] \
        [string match *monotonic* [failure {read_text "x y\n0 0\n2 0\n1 0\n"}]]
} -result {{2.0 1.0 0.0} 1 1}

test wave-1.6 {column names} -body {
    set wave [read_text "time v(xdut.sae) BL xdut.blb bl_x\n0 1 2 3 4\n1 1 2 3 4\n"]
    list [wave::column $wave sae] [wave::column $wave bl] [wave::column $wave blb] \
        [string match "*no column dl*" [failure {wave::column $wave dl}]]
} -result {{1.0 1.0} {2.0 2.0} {3.0 3.0} 1}

test wave-1.7 {two columns for one name} -body {
    set wave [read_text "time q x.q\n0 1 2\n1 1 2\n"]
    set other [read_text "time a.q b.q\n0 1 2\n1 1 2\n"]
    list [wave::column $wave q] [string match "*more than one*" [failure {wave::column $other q}]]
} -result {{1.0 1.0} 1}

# CROSSINGS

set times {0 1 2 3 4 5 6}
set values {0 1 0 0.5 1 0.5 0}

test wave-2.1 {rises and falls through a level} -body {
    list [wave::crossings $times $values 0.25 rise] [wave::crossings $times $values 0.25 fall] \
        [wave::crossings $times $values 0.25 both]
} -result {{0.25 2.5} {1.75 5.5} {0.25 1.75 2.5 5.5}}

test wave-2.2 {a sample on the level counts once} -body {
    list [wave::crossings $times $values 0.5 rise] [wave::crossings $times $values 0.5 fall]
} -result {{0.5 3.0} {1.5 5.0}}

test wave-2.3 {a touch from above is no crossing, one from below is two} -body {
    list [wave::crossings {0 1 2} {1 0.5 1} 0.5 both] [wave::crossings {0 1 2} {0 0.5 0} 0.5 both]
} -result {{} {1.0 1.0}}

test wave-2.4 {window and first crossing} -body {
    list [wave::crossings $times $values 0.25 rise 0.3 6] [wave::crossings $times $values 0.25 rise 0 2.5] \
        [wave::first_crossing $times $values 0.75 fall 2] [wave::first_crossing $times $values 0.75 fall 6]
} -result {2.5 0.25 4.5 {}}

test wave-2.5 {interpolation and the span of the data} -body {
    list [wave::at $times $values 3.5] [wave::at $times $values 6] \
        [string match *needed* [failure {wave::at $times $values 6.5}]]
} -result {0.75 0 1}

# OPTIONS

test wave-3.1 {options, repeats and fallbacks} -setup {
    set env(SIGNOFF_VDD) 0.55
    set env(SIGNOFF_DIR) run
} -body {
    set options [wave::options {--data a --data b --vdd 0.5} usage {vdd} {data}]
    list $options [wave::voltage $options vdd SIGNOFF_VDD] [wave::voltage {} vdd SIGNOFF_VDD] \
        [wave::data_file {} cell.dat]
} -cleanup {
    unset env(SIGNOFF_VDD) env(SIGNOFF_DIR)
} -result {{data {a b} vdd 0.5} 0.5 0.55 run/cell.dat}

test wave-3.2 {bad options} -body {
    list [string match *unknown* [failure {wave::options {--vddh 1.8} usage {vdd}}]] \
        [string match *value* [failure {wave::options {--vdd} usage {vdd}}]] \
        [string match *twice* [failure {wave::options {--vdd 1 --vdd 2} usage {vdd}}]] \
        [string match *volts* [failure {wave::voltage {vdd 0.5V} vdd SIGNOFF_VDD}]] \
        [string match *SIGNOFF_VDDH* [failure {wave::voltage {} vddh SIGNOFF_VDDH}]]
} -result {1 1 1 1 1}
