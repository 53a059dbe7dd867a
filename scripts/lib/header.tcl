#!/usr/bin/env tclsh
# Model header for plain ngspice runs outside signoff (unit decks and recorded sweeps).
# Usage: tclsh scripts/lib/header.tcl PROCESS TEMP VDD VDDH ?MISMATCH? ?SEED?

lassign $argv process temp vdd vddh mismatch seed
if {$vddh eq ""} {
    puts stderr "usage: header.tcl PROCESS TEMP VDD VDDH ?MISMATCH? ?SEED?"
    exit 2
}
if {$process ni {tt ss ff sf fs}} {
    puts stderr "header.tcl: unknown process corner '$process'"
    exit 2
}
if {$mismatch eq ""} {set mismatch 0}
if {$seed eq ""} {set seed 1}

set lib $::env(PDK_ROOT)/sky130A/libs.tech/combined
set rescap [dict get {tt typical ss high ff low sf typical fs typical} $process]
set rescap_file [dict get {typical res_typical__cap_typical high res_high__cap_high low res_low__cap_low} $rescap]
set res [dict get {typical nom high high low low} $rescap]

puts "* $process corner, $temp C, VDDL $vdd V, VDDH $vddh V"
puts ".param MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
foreach file [list parameters_fet_$process parameters_res_$res parameters_cap_$res \
        models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
    puts ".include $lib/continuous/$file.spice"
}
puts ".include $lib/corners/$process.spice"
puts ".include $lib/corners/$process/specialized_cells.spice"
puts ".include $lib/rescap/$rescap_file.spice"
puts ".include $lib/rescap/${rescap_file}__lin.spice"
puts ".option seed=$seed"
puts ".temp $temp"
puts ".param vdd=$vdd vddh=$vddh"
