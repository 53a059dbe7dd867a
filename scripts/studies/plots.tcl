#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts lib files.tcl]
source [file join $root scripts lib runs.tcl]
source [file join $root scripts lib offsets.tcl]

namespace eval plots {
    variable names {read_butterfly vb_corners standby_flipflops read_ss drowsy_transitions}
    variable drowsy_columns {time drowsy active retain vdda vret vb}
    variable read_columns {time clk wl0 bl0 blb0 sae q0}
    variable size {640 400}
    variable largest_bytes 61440

    # Conditions of the cell study in the order of the datasheet's table
    variable study_points {
        sf0 "sf 0 C" sf70 "sf 70 C" fs0 "fs 0 C" fs70 "fs 70 C" ss0 "ss 0 C" ss70 "ss 70 C"
        ff0 "ff 0 C" ff70 "ff 70 C" tt0 "tt 0 C" tt70 "tt 70 C" tt "tt 27 C"
    }
}

proc plots::fail {message} {
    return -code error -errorcode {PLOTS FAIL} $message
}

# INPUTS

proc plots::need {path what} {
    if {![file isfile $path]} {
        fail "no $what: $path is missing"
    }
    return $path
}

# The one file that a glob pattern finds
proc plots::single {pattern what} {
    set found [lsort [glob -nocomplain $pattern]]
    if {[llength $found] == 0} {
        fail "no $what: nothing matches $pattern"
    }
    if {[llength $found] > 1} {
        fail "more than one $what: [join $found {, }]"
    }
    return [lindex $found 0]
}

# Named columns of a wrdata file (wr_singlescale, wr_vecnames), found by
# name with or without v(). Lines starting with # are skipped.
proc plots::columns {path names} {
    set lines {}
    foreach line [split [string map {\r {}} [files::read_file $path]] \n] {
        if {[string trim $line] ne "" && [string index [string trim $line] 0] ne "#"} {
            lappend lines $line
        }
    }
    set header [lmap name [regexp -all -inline {\S+} [lindex $lines 0]] {
        regsub {^v\((.*)\)$} [string tolower $name] {\1}
    }]
    if {[llength $lines] < 2 || [string is double -strict [lindex $header 0]]} {
        fail "$path has no line of column names or no data"
    }
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header [string tolower $name]]
        if {$index < 0} {
            fail "$path has no column $name"
        }
        lappend indices $index
    }
    set result [dict create]
    set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            fail "$path data line $line_number has [llength $fields] fields, not [llength $header]"
        }
        foreach name $names index $indices {
            set value [lindex $fields $index]
            if {![regexp $number $value]} {
                fail "$path data line $line_number has '$value' for $name, not a number"
            }
            dict lappend result $name [scan $value %e]
        }
    }
    return $result
}

proc plots::figure {path name} {
    if {[catch {dict get [runs::figures [files::read_file $path] [list $name]] $name} value]} {
        fail "$path: $value"
    }
    return $value
}

# Macro standby in nA of each corner from the first of the sign-off folders
# that holds a standby run of it
proc plots::macro_standby {folders labels} {
    set result [dict create]
    foreach label $labels {
        foreach folder $folders {
            set logs [glob -nocomplain [file join $folder spec standby $label run.log]]
            if {[llength $logs]} {
                dict set result $label [expr {1e3 * [figure [lindex $logs 0] idd_ua]}]
                break
            }
        }
        if {![dict exists $result $label]} {
            fail "no macro standby run at $label in [join $folders {, }]\
                (signoff sim signoff/woonap.toml standby --corner $label)"
        }
    }
    return $result
}

# Rows of the flip-flop study's standby.dat as {CORNER NA CLOCK}
proc plots::flipflop_standby {path} {
    set rows {}
    set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    foreach line [split [files::read_file [need $path "flip-flop standby (make flipflop-standby)"]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5 || ![regexp $number [lindex $fields 1]]
                || [lindex $fields 2] ni {low high}} {
            fail "$path has a line '$line' that is not 'corner nA clock low high'"
        }
        lappend rows [lrange $fields 0 2]
    }
    if {[llength $rows] == 0} {
        fail "$path holds no corners"
    }
    return $rows
}

# Rows of {CORNER MACRO_NA FLIPFLOPS_NA RATIO}, the ratio being macro over
# flip-flops, in the flip-flop file's order
proc plots::standby_rows {flipflops macro} {
    set rows {}
    foreach row $flipflops {
        lassign $row label flipflop_na
        if {![dict exists $macro $label]} {
            fail "no macro standby at $label"
        }
        set macro_na [dict get $macro $label]
        if {$macro_na <= 0 || $flipflop_na <= 0} {
            fail [format "standby at %s is %.4g nA for the macro and %.4g nA for the flip-flops" \
                $label $macro_na $flipflop_na]
        }
        lappend rows [list $label $macro_na $flipflop_na [expr {$macro_na / $flipflop_na}]]
    }
    return $rows
}

# GNUPLOT

proc plots::draw {work name out script data} {
    variable size
    variable largest_bytes
    set png [file join $out $name.png]
    set text "set terminal pngcairo size [join $size ,] font 'Sans,10'\nset output '$png'\n$script"
    foreach {file rows} $data {
        files::write_file [file join $work $file] [join $rows \n]\n
    }
    files::write_file [file join $work $name.gp] $text
    if {[catch {exec sh -c "cd '$work' && exec gnuplot $name.gp" 2>@1} message]} {
        fail "gnuplot failed on [file join $work $name.gp]: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
    if {[file size $png] > $largest_bytes} {
        fail "$png is [file size $png] bytes, more than $largest_bytes"
    }
    return $png
}

# Cell runs at sf 0 C and 0.5 V in the order of their samples (a run
# without mismatch counts as sample 0)
proc plots::cell_runs {run} {
    set found {}
    foreach folder [glob -nocomplain -directory [file join $run spec cell] sf_temp_0*] {
        if {[regexp {^sf_temp_0(?:\.0+)?_vdd_0\.5(?:_sample_([0-9]+))?$} [file tail $folder] -> sample]} {
            lappend found [list $folder [expr {$sample eq "" ? 0 : $sample}]]
        }
    }
    if {[llength $found] == 0} {
        fail "no cell run at sf 0 C in $run (signoff sim signoff/woonap.toml cell --corner sf --at temp=0)"
    }
    return [lmap item [lsort -integer -index 1 $found] {lindex $item 0}]
}

# The item {NAME VALUE} of the lowest value, the first one on a tie
proc plots::lowest {items} {
    if {[llength $items] == 0} {
        fail "nothing to pick the lowest from"
    }
    set worst [lindex $items 0]
    foreach item [lrange $items 1 end] {
        if {[lindex $item 1] < [lindex $worst 1]} {
            set worst $item
        }
    }
    return $worst
}

# Mean and sample sigma (n - 1), as sign-off gives them
proc plots::mean_sigma {values} {
    if {[catch {offsets::statistics $values} statistics]} {
        fail $statistics
    }
    return [list [dict get $statistics mean] [dict get $statistics sigma]]
}

proc plots::read_butterfly {work out run} {
    set margins {}
    set curves {}
    foreach folder [cell_runs $run] {
        set data [columns [need [file join $folder cell_read.dat] "read butterfly data"] {v-sweep dc1.fa dc2.fb}]
        lappend margins [list $folder [figure [need [file join $folder post.log] "cell measurement log"] read_snm_mv]]
        set rows [lmap x [dict get $data v-sweep] a [dict get $data dc1.fa] b [dict get $data dc2.fb] {
            format "%.5g %.5g %.5g" $x $a $b
        }]
        dict set curves $folder [concat $rows {{}}]
    }
    lassign [lowest $margins] worst snm
    set all [concat {*}[dict values $curves]]
    set count [llength $margins]
    set runs [expr {$count == 1 ? "one run" : "$count samples"}]
    set label ""
    if {$count > 1} {
        lassign [mean_sigma [lmap item $margins {lindex $item 1}]] mean sigma
        set label [format "set label \"read SNM mean %.1f mV\\nsigma %.1f mV\" at screen 0.655, 0.7 left" $mean $sigma]
    }

    # Curve A is Q with QB forced to the sweep, curve B QB with Q forced
    set script [format {set title 'Read butterfly, sf, 0 C, VDDL 0.5 V, wordline at VDDL'
set xlabel 'Q (V)'
set ylabel 'QB (V)'
set lmargin at screen 0.11
set rmargin at screen 0.6
set bmargin at screen 0.12
set tmargin at screen 0.9
set xrange [0:0.5]
set yrange [0:0.5]
set grid
set key at screen 0.64, 0.86 left Left reverse
%s
plot 'all.dat' using 2:1 with lines lw 2 lc rgb '#c8c8c8' title '%s', \
     '' using 1:3 with lines lw 2 lc rgb '#c8c8c8' notitle, \
     'worst.dat' using 2:1 with lines lw 2 lc rgb '#c03020' title 'lowest read SNM, %.1f mV', \
     '' using 1:3 with lines lw 2 lc rgb '#c03020' notitle
} $label $runs $snm]
    return [draw $work read_butterfly $out $script [list all.dat $all worst.dat [dict get $curves $worst]]]
}

proc plots::vb_corners {work out study} {
    variable study_points
    set rows {}
    foreach {label title} $study_points {
        set with [figure [need [file join $study pu_l0.6_gen40 $label deck.log] "cell study run (make cell-study)"] vb_mv]
        set without [figure [need [file join $study pu_l0.6_nogen $label deck.log] "cell study run (make cell-study)"] vb_mv]
        lappend rows [format "\"%s\" %.1f %.1f" $title $with $without]
    }
    set script {set title 'VB of one column at each corner and temperature (0.5 V, tt 27 C at 0.55 V)'
set ylabel 'VB (mV)'
set yrange [0:500]
set grid ytics
set style data histograms
set style histogram cluster gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set xtics rotate by 30 right nomirror
set key top right opaque
plot 'vb.dat' using 2:xtic(1) title 'with generators', '' using 3 title 'junctions only'
}
    return [draw $work vb_corners $out $script [list vb.dat $rows]]
}

proc plots::standby_flipflops {work out folders flipflop_path} {
    set flipflops [flipflop_standby $flipflop_path]
    set labels [lmap row $flipflops {lindex $row 0}]
    set rows [standby_rows $flipflops [macro_standby $folders $labels]]
    set data [lmap row $rows {
        lassign $row label macro flipflop
        lassign [runs::corner $label] process temperature vddl vddh
        format "\"%s %s C\" %.6g %.6g" $label $temperature $macro $flipflop
    }]
    set script {set title 'Standby current, macro against 256 dfxtp_1 flip-flops' noenhanced
set ylabel 'Current (nA)'
set logscale y
set format y '10^{%L}'
set yrange [0.1:100000]
set grid ytics
set style data histograms
set style histogram cluster gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set key top left
plot 'standby.dat' using 2:xtic(1) title 'macro (VDDL and VDDH)', '' using 3 title '256 flip-flops (VDDH)'
}
    return [draw $work standby_flipflops $out $script [list standby.dat $data]]
}

proc plots::read_ss {work out path} {
    variable read_columns
    set data [columns [need $path "read waveform data"] $read_columns]
    set rows [lmap t [dict get $data time] clk [dict get $data clk] wl [dict get $data wl0] \
            bl [dict get $data bl0] blb [dict get $data blb0] sae [dict get $data sae] q [dict get $data q0] {
        format "%.6g %.6g %.6g %.6g %.6g %.6g %.6g" [expr {1e9 * $t}] $clk $wl $bl $blb $sae $q
    }]
    set script {set multiplot layout 2,1 title 'Read at ss, 0 C, VDDL 0.5 V, VDDH 1.62 V'
set grid
set key outside right
set offsets 0, 0, graph 0.08, graph 0.04
set ylabel 'VDDH side (V)'
set format x ''
set lmargin 8
set rmargin 14
plot 'read.dat' using 1:2 with lines lw 2 title 'CLK', \
     '' using 1:6 with lines lw 2 title 'SAE', \
     '' using 1:7 with lines lw 2 title 'Q0'
set format x '%g'
set xlabel 'Time (ns)'
set ylabel 'VDDL side (V)'
plot '' using 1:3 with lines lw 2 title 'WL0', \
     '' using 1:4 with lines lw 2 title 'BL0', \
     '' using 1:5 with lines lw 2 title 'BLB0'
unset multiplot
}
    return [draw $work read_ss $out $script [list read.dat $rows]]
}

# Drowsy bench at one corner: the whole run, and the entry at 3 us
proc plots::drowsy_transitions {work out path} {
    variable drowsy_columns
    set data [columns [need $path "drowsy waveform data"] $drowsy_columns]
    set rows [lmap t [dict get $data time] drowsy [dict get $data drowsy] active [dict get $data active] \
            retain [dict get $data retain] vdda [dict get $data vdda] vret [dict get $data vret] vb [dict get $data vb] {
        format "%.6g %.6g %.6g %.6g %.6g %.6g %.6g" [expr {1e6 * $t}] $drowsy $active $retain $vdda \
            [expr {1000.0 * $vret}] $vb
    }]
    set script {set multiplot layout 2,1 title 'Drowsy bench at tt, 27 C, VDDL 0.55 V, VRET 0.4 V'
set grid
set key below horizontal
set lmargin 9
set rmargin 16
set xlabel 'Time (us)'
set ylabel 'V'
set y2label 'VRET (mV)'
set y2tics
set ytics nomirror
plot 'drowsy.dat' using 1:5 with lines lw 2 title 'VDDA', \
     '' using 1:7 with lines lw 2 title 'VB', \
     '' using 1:6 axes x1y2 with lines lw 2 title 'VRET'
unset y2label
unset y2tics
set ytics mirror
set key outside right
set xrange [2.99:3.08]
set xlabel 'Time (us), drowsy entry'
plot 'drowsy.dat' using 1:2 with lines lw 2 title 'DROWSY', \
     '' using 1:3 with lines lw 2 title 'ACTIVE', \
     '' using 1:4 with lines lw 2 title 'RETAIN', \
     '' using 1:5 with lines lw 2 title 'VDDA'
unset multiplot
}
    return [draw $work drowsy_transitions $out $script [list drowsy.dat $rows]]
}

# MAIN

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set run [file join $root build signoff woonap]
    set standby_folders {}
    set read_path ""
    set out [file join $root doc]
    set selected {}
    set arguments $argv
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word in {--run --standby --read --out}} {
            if {[llength $arguments] == 0} {
                puts stderr "plots: $word needs a value"
                exit 2
            }
            set arguments [lassign $arguments value]
            switch -- $word {
                --run {set run [file normalize $value]}
                --standby {lappend standby_folders [file normalize $value]}
                --read {set read_path [file normalize $value]}
                --out {set out [file normalize $value]}
            }
        } elseif {$word in $plots::names} {
            lappend selected $word
        } else {
            puts stderr "plots: '$word' is neither an option nor a plot ([join $plots::names {, }])"
            exit 2
        }
    }
    if {[llength $selected] == 0} {
        set selected $plots::names
    }
    # CI's run holds the standby bench at tt and ff only, so the other
    # corners come from a run of the bench on its own.
    lappend standby_folders $run [file join $root build signoff woonap.sim.standby]
    if {$read_path eq ""} {
        set read_path [file join $run spec model ss reference read.dat]
    }
    set drowsy_path [file join $run spec drowsy tt drowsy_supply.dat]

    if {[auto_execok gnuplot] eq ""} {
        puts stderr "plots: gnuplot is not installed (apt-get install gnuplot-nox)"
        exit 1
    }
    set work [file join $root build plots]
    file mkdir $work $out
    set failed 0
    foreach name $selected {
        set arguments [dict get [dict create \
            read_butterfly [list $run] \
            vb_corners [list [file join $root build study]] \
            standby_flipflops [list $standby_folders [file join $root build study flipflop standby.dat]] \
            read_ss [list $read_path] \
            drowsy_transitions [list $drowsy_path]] $name]
        if {[catch {plots::$name $work $out {*}$arguments} message]} {
            puts stderr "plots: $name: $message"
            set failed 1
        } else {
            puts "$name: $message ([file size $message] bytes)"
        }
    }
    exit $failed
}
