#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts bench selftest.tcl]

set work [selftest::work_folder $root reset]

set binary [file join $work reset_tb.vvp]
if {[catch {
    selftest::run iverilog -g2012 -Wall -Wno-timescale -s reset_tb -o $binary \
        [file join $root rtl woonap_bist.sv] [file join $root benches bist reset_tb.sv]
    set output [selftest::run vvp -n $binary]
    files::write_file [file join $work reset.log] $output\n
    set unknown [selftest::parse_reset $output]
} message]} {
    puts stderr "reset_test: $message"
    exit 1
}

foreach line [split $output \n] {
    if {[string match "unknown output*" $line]} {
        puts $line
    }
}
puts "unknown_outputs = $unknown"
