#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts bench selftest.tcl]

set work [selftest::work_folder $root flow]

if {[catch {
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || ![file isdirectory $env($name)]} {
            selftest::fail "$name does not name a folder"
        }
    }

    # FLOW
    # A fresh folder for each run, since make would keep stale stages.
    # Yosys writes its temporary files under TMPDIR.
    set flow_dir [file join $work flow]
    file delete -force $flow_dir
    file mkdir $flow_dir
    set cores [expr {min(4, [selftest::run nproc])}]
    set env(TMPDIR) /tmp
    set make [list make -C $flow_dir -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$flow_dir NUM_CORES=$cores]
    set flow_log [file join $work flow.log]
    set started [clock milliseconds]
    set status [catch {exec {*}$make finish >$flow_log 2>@1}]
    set minutes [expr {([clock milliseconds] - $started) / 60000.0}]
    if {$status} {
        selftest::fail "the flow failed after [format %.1f $minutes] minutes, see $flow_log"
    }

    set results [file join $flow_dir results sky130hd woonap_bist base]
    set logs [file join $flow_dir logs sky130hd woonap_bist base]
    set final_odb [file join $results 6_final.odb]
    set final_spef [file join $results 6_final.spef]
    foreach path [list $final_odb $final_spef] {
        if {![file isfile $path]} {
            selftest::fail "the flow wrote no [file tail $path]"
        }
    }

    # ROUTING
    set violations [selftest::router_violations \
        [selftest::read_file [file join $logs 5_2_route.log]]]

    # TIMING
    # Each corner of the flow's configuration is loaded on its own, with the
    # routed parasitics and the constraints as written, derate included.
    set settings [selftest::make_settings \
        [selftest::run {*}$make -s print-CORNERS print-SLOW_LIB_FILES print-FAST_LIB_FILES] \
        {CORNERS SLOW_LIB_FILES FAST_LIB_FILES}]
    set corners [dict get $settings CORNERS]
    set slack_text ""
    foreach corner $corners {
        set env(FINAL_ODB) $final_odb
        set env(FINAL_SPEF) $final_spef
        set env(FLOW_SDC) [file join $root flow constraint.sdc]
        set env(CORNER_NAME) $corner
        set env(CORNER_LIBRARIES) [dict get $settings [string toupper $corner]_LIB_FILES]
        set output [selftest::run openroad -exit -no_init -threads 1 \
            [file join $root scripts bench flow_slack.tcl]]
        files::write_file [file join $work slack_$corner.log] $output\n
        append slack_text $output \n
    }
    set worst [selftest::worst_slack $slack_text $corners]
} message]} {
    puts stderr "flow: $message"
    exit 1
}

puts [format "flow run %.1f minutes on %d cores" $minutes $cores]
foreach line [split $slack_text \n] {
    if {[regexp {^\S+ (setup|hold) } $line]} {
        puts $line
    }
}
puts "router_violations = $violations"
puts "setup_slack_ns = [dict get $worst setup]"
puts "hold_slack_ns = [dict get $worst hold]"
