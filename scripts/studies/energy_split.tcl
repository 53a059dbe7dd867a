#!/usr/bin/env tclsh
# Read energy of every block at tt, 27 C, 0.55 V, outside signoff. Copies of
# the macro's SPICE levels give every block rails of its own, and the energy
# bench's stimulus, window and method are run on them.
# Usage: tclsh scripts/studies/energy_split.tcl ?REFERENCE_LOG?
#   REFERENCE_LOG  run.log of the energy bench at tt, whose read_pj the sum
#                  of the blocks must match within 5%

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts lib cells.tcl]
source [file join $root scripts lib files.tcl]
source [file join $root scripts lib rail_split.tcl]
source [file join $root scripts lib runs.tcl]
set work [file join $root build study energy_split]
file mkdir $work
set reference_log [lindex $argv 0]

# BLOCKS
# Each leaf instance of the macro's SPICE levels by block, children first,
# for rail_split::split_rails. An instance that no pattern or two patterns match
# stops the run, so a new block must be placed here.
set spec {
    control control_split {
        XCLK* clock_and_delay_line {}
        XDEL* clock_and_delay_line {}
        XLC*  address_and_control_latches {}
        XLW*  address_and_control_latches {}
        XLA*  address_and_control_latches {}
        XLOP* latch_opening {}
        XDOP* latch_opening {}
        XWLE* wordline_enable {}
        XPCH* precharge_enable {}
        XWR*  write_and_read_enables {}
        XWEN* write_and_read_enables {}
        XRD*  write_and_read_enables {}
        XSAE* sense_enable {}
    }
    row_decoder row_decoder_split {
        XPL*  decoder {}
        XPH*  decoder {}
        XRG*  decoder {}
        XRWI  decoder {}
        XWD*  wordline_drivers {}
        XRWD  wordline_drivers {}
        XRWLOAD wordline_drivers {}
        XVWL  wordline_supply {}
    }
    column column_split {
        Xprecharge columns {}
        Xwrite     columns {}
        Xsense     sense_amplifiers {}
        Xshift     level_shifters {}
    }
    woonap woonap_split {
        xcontrol           control {}
        xdecoder           decoder {}
        xarray             array {}
        xwell              array {}
        xreplica_precharge columns {}
        xdata*             data_latches {}
        xcolumn*           columns {}
    }
}

set text ""
foreach name {control row_decoder column woonap} {
    append text [files::read_file [file join $root spice $name.spice]] \n
}
if {[catch {rail_split::split_rails $text $spec} split]} {
    puts stderr "energy_split: $split"
    exit 1
}
set ports [dict get $split ports woonap_split]

# SENSE LINES
# Each of the five lines across the columns leaves the sense enable gate
# through a zero-volt source of its own. The charge that flows into a line
# while it rises comes from VDDH, so VDDH times that charge is the line's own
# part of the sense enable's energy.
set lines {PASS HDR SAE SAED RST}
set text [dict get $split text]
if {![regexp -line {^xcontrol .*$} $text control]} {
    puts stderr "energy_split: no xcontrol in the split macro"
    exit 1
}
set driven $control
foreach line $lines {
    if {![regsub " $line " $driven " ${line}_DRIVE " driven]} {
        puts stderr "energy_split: xcontrol does not drive $line"
        exit 1
    }
}
set sources [join [lmap line $lines {set line "VLINE_$line ${line}_DRIVE $line 0"}] \n]
set text [string map [list $control $driven ".ends woonap_split" "$sources\n.ends woonap_split"] $text]
dict set split text $text
set rails [lmap port $ports {expr {[regexp -nocase {^vdd[lh]_} $port] ? [string tolower $port] : [continue]}}]

# WINDOW AND METHOD, from the energy bench
set energy_deck [files::read_file [file join $root benches energy.sp]]
if {![regexp {integ i\(vddl\) from=(\S+) to=(\S+)} $energy_deck -> from to]
        || ![regexp {charge_vddl / ([0-9]+)} $energy_deck -> reads]
        || [llength [regexp -all -line -inline {^\.option .*$} $energy_deck]] != 1
        || ![regexp -line {^\.option .*$} $energy_deck options]
        || [llength [regexp -all -line -inline {^tran .*$} $energy_deck]] != 1
        || ![regexp -line {^tran .*$} $energy_deck transient]} {
    puts stderr "energy_split: no window, read count, single .option line or single tran line in benches/energy.sp"
    exit 1
}

# DECK
exec tclsh [file join $root scripts lib header.tcl] tt 27 0.55 1.8 > [file join $work header.spice]
set channel [open [file join $work .spiceinit] w]
puts $channel "set ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $channel

if {[catch {runs::leaf_design $root scripts/studies/energy_split.tcl} design]} {
    puts stderr "energy_split: $design"
    exit 1
}
files::write_file [file join $work design.spice] $design
set deck [list "energy split: read energy of every block" ".include header.spice" ".include design.spice"]
set array [expr {[cells::drawn] ? [cells::extracted] : "spice/array.spice"}]
foreach path [list $array spice/well_junction.spice benches/harness.spice benches/stimulus/energy.spice] {
    lappend deck ".include [file join $root $path]"
}
lappend deck ".include split.spice"
lappend deck "vss vss 0 0" "vddh_bench vddh_bench 0 {vddh}"
foreach rail $rails {
    set level [expr {[string match vddh_* $rail] ? "{vddh}" : "{vdd}"}]
    lappend deck "v$rail $rail 0 $level"
}
lappend deck "xbench clk_src ce_in we_in a0_in a1_in a2_in a3_in d0_in d1_in d2_in d3_in d4_in d5_in d6_in d7_in d8_in d9_in d10_in d11_in d12_in d13_in d14_in d15_in"
lappend deck "+ clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15"
lappend deck "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddh_bench vss harness"
lappend deck "xdut [string tolower [join $ports]] woonap_split"
lappend deck ".csparam vdd={vdd}" ".csparam vddh={vddh}" $options
set saved [concat [lmap rail $rails {set rail i(v$rail)}] [lmap line $lines {string tolower "i(v.xdut.vline_$line)"}]]
lappend deck ".control" "set num_threads=1" "save [join $saved]" $transient
foreach line [string tolower $lines] {
    lappend deck "let rise_$line = (i(v.xdut.vline_$line) + abs(i(v.xdut.vline_$line))) / 2"
    lappend deck "meas tran charge_line_$line integ rise_$line from=$from to=$to"
    lappend deck "let pj_line_$line = 1e12 * vddh * charge_line_$line / $reads"
    lappend deck "print pj_line_$line"
}
foreach rail $rails {
    set level [expr {[string match vddh_* $rail] ? "vddh" : "vdd"}]
    lappend deck "meas tran charge_$rail integ i(v$rail) from=$from to=$to"
    lappend deck "let pj_$rail = -1e12 * $level * charge_$rail / $reads"
    lappend deck "print pj_$rail"
}
lappend deck ".endc" ".end"
files::write_file [file join $work split.spice] "* Written by scripts/studies/energy_split.tcl\n[dict get $split text]"
files::write_file [file join $work deck.sp] [join $deck \n]\n

# RUN
if {[catch {exec sh -c "cd [file join $work] && ngspice -b deck.sp > deck.log 2>&1"} message]} {
    puts stderr "energy_split: ngspice failed, see [file join $work deck.log]"
    exit 1
}
set channel [open [file join $work deck.log]]
set log [read $channel]
close $channel

# TABLE
set total 0.0
puts [format "%-30s %8s %8s" block vddl_pj vddh_pj]
set missing 0
foreach rail $rails {
    if {![regexp "pj_$rail = (\\S+)" $log -> value]} {
        puts stderr "energy_split: no energy for $rail in [file join $work deck.log]"
        set missing 1
        continue
    }
    regexp {^(vddl|vddh)_(.*)$} $rail -> supply block
    dict set table $block $supply $value
    set total [expr {$total + $value}]
}
if {$missing} {
    exit 1
}
dict for {block energies} $table {
    set low [expr {[dict exists $energies vddl] ? [format %.3f [expr {abs([dict get $energies vddl]) < 5e-4 ? 0.0 : [dict get $energies vddl]}]] : "-"}]
    set high [expr {[dict exists $energies vddh] ? [format %.3f [expr {abs([dict get $energies vddh]) < 5e-4 ? 0.0 : [dict get $energies vddh]}]] : "-"}]
    puts [format "%-30s %8s %8s" $block $low $high]
}
puts [format "%-30s %8.3f" total $total]
puts "of which the sense lines, from VDDH:"
foreach line [string tolower $lines] {
    if {![regexp "pj_line_$line = (\\S+)" $log -> value]} {
        puts stderr "energy_split: no energy for line $line in [file join $work deck.log]"
        exit 1
    }
    puts [format "  %-28s %8s %8.3f" "$line line" "" $value]
}

if {$reference_log ne ""} {
    set channel [open $reference_log]
    set text [read $channel]
    close $channel
    if {![regexp {read_pj = (\S+)} $text -> reference]} {
        puts stderr "energy_split: no read_pj in $reference_log"
        exit 1
    }
    set difference [expr {100.0 * ($total - $reference) / $reference}]
    puts [format "energy bench %.3f pJ, sum of blocks %+.1f%%" $reference $difference]
    if {abs($difference) > 5.0} {
        puts stderr "energy_split: the blocks add up to more than 5% away from the energy bench"
        exit 1
    }
}
