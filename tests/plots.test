package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join $::root scripts studies plots.tcl]

testConstraint gnuplot [expr {[auto_execok gnuplot] ne ""}]

proc rejected {script} {
    set caught [catch {uplevel 1 $script} message options]
    return [expr {$caught == 1 && [dict get $options -errorcode] in {{PLOTS FAIL} {FILES FAIL} {RUNS FAIL}}}]
}

proc read_variant {from to} {
    return [write_file read_variant.dat [string map [list $from $to] [files::read_file [case_file read_ss.dat]]]]
}

# A sign-off folder with one standby run at each corner given as {CORNER UA ...}
proc standby_folder {name runs} {
    set log [files::read_file [case_file standby_run.out]]
    foreach {label ua} $runs {
        set folder [file join [temporaryDirectory] $name spec standby $label]
        file mkdir $folder
        files::write_file [file join $folder run.log] [string map [list "idd_ua = 8.700000e-02" "idd_ua = $ua"] $log]
    }
    return [file join [temporaryDirectory] $name]
}

# WAVEFORM DATA

test plots-1.1 {columns of a read found by name} -body {
    set data [plots::columns [case_file read_ss.dat] $plots::read_columns]
    list [llength [dict get $data time]] [lindex [dict get $data time] end] \
        [lindex [dict get $data q0] end] [lindex [dict get $data bl0] 60]
} -result {121 1.2e-6 1.62 0.34}

test plots-1.2 {names written as v(name)} -body {
    set data [plots::columns [read_variant " sae " " v(sae) "] {sae}]
    lindex [dict get $data sae] 60
} -result 1.62

test plots-1.3 {a column missing} -body {
    rejected {plots::columns [read_variant " sae " " sae_l "] $plots::read_columns}
} -result 1

test plots-1.4 {a field that is not a number} -body {
    rejected {plots::columns [read_variant "1.620000000e+00" "nan"] $plots::read_columns}
} -result 1

test plots-1.5 {a row with a field missing} -body {
    set path [write_file short.dat "[files::read_file [case_file read_ss.dat]] 1.21e-06  0  0  0.5  0.5  0\n"]
    rejected {plots::columns $path $plots::read_columns}
} -result 1

test plots-1.6 {no line of names} -body {
    set text [join [lrange [split [files::read_file [case_file read_ss.dat]] \n] 3 end] \n]
    rejected {plots::columns [write_file bare.dat $text] $plots::read_columns}
} -result 1

# STANDBY

test plots-2.1 {macro standby in nA from the first folder that holds the corner} -body {
    set first [standby_folder first {tt 8.7e-02}]
    set second [standby_folder second {tt 9.1e-02 ss 1.5e-03}]
    list [plots::macro_standby [list $first $second] {tt ss}] \
        [plots::macro_standby [list $second $first] {tt ss}]
} -result {{tt 87.0 ss 1.5} {tt 91.0 ss 1.5}}

test plots-2.2 {a corner with no standby run} -body {
    rejected {plots::macro_standby [list [standby_folder only_tt {tt 8.7e-02}]] {tt ff}}
} -result 1

test plots-2.3 {a standby run whose figure is garbled} -body {
    rejected {plots::macro_standby [list [standby_folder garbled {tt 8.7e-0x2}]] {tt}}
} -result 1

test plots-2.4 {rows of macro, flip-flops and their ratio} -body {
    set rows [plots::standby_rows [plots::flipflop_standby [case_file flipflop_standby.dat]] \
        {tt 80.0 ss 1.5 ff 7000.0}]
    lmap row $rows {lmap value $row {if {[string is double $value]} {format %.3g $value} {set value}}}
} -result {{tt 80 120 0.667} {ss 1.5 3 0.5} {ff 7e+03 9e+03 0.778}}

test plots-2.5 {a flip-flop corner with no macro figure} -body {
    rejected {plots::standby_rows [plots::flipflop_standby [case_file flipflop_standby.dat]] {tt 80.0 ss 1.5}}
} -result 1

test plots-2.6 {a garbled flip-flop line} -body {
    set path [write_file garbled.dat [string map {"ss 3 low" "ss three low"} \
        [files::read_file [case_file flipflop_standby.dat]]]]
    rejected {plots::flipflop_standby $path}
} -result 1

test plots-2.7 {no flip-flop file} -body {
    rejected {plots::flipflop_standby [file join [temporaryDirectory] nothing.dat]}
} -result 1

# DRAWING

test plots-3.1 {the read plot from the made-up read, small enough for the datasheet} -constraints gnuplot -body {
    set out [file join [temporaryDirectory] png]
    set work [file join [temporaryDirectory] gp]
    file mkdir $out $work
    set png [plots::read_ss $work $out [case_file read_ss.dat]]
    list [file tail $png] [expr {[file size $png] > 1000 && [file size $png] < 61440}]
} -result {read_ss.png 1}

test plots-3.2 {no read data} -body {
    rejected {plots::read_ss [temporaryDirectory] [temporaryDirectory] [file join [temporaryDirectory] read.dat]}
} -result 1

test plots-3.3 {the drowsy plot from the made-up entry and exit} -constraints gnuplot -body {
    set out [file join [temporaryDirectory] png]
    set work [file join [temporaryDirectory] gp]
    file mkdir $out $work
    set png [plots::drowsy_transitions $work $out [case_file drowsy_supply.dat]]
    list [file tail $png] [expr {[file size $png] > 1000 && [file size $png] < 61440}]
} -result {drowsy_transitions.png 1}

test plots-3.4 {no drowsy data} -body {
    rejected {plots::drowsy_transitions [temporaryDirectory] [temporaryDirectory] [file join [temporaryDirectory] drowsy.dat]}
} -result 1

test plots-3.5 {drowsy data without the VRET column} -body {
    set path [write_file no_vret.dat [string map {v(vret) v(other)} [files::read_file [case_file drowsy_supply.dat]]]]
    rejected {plots::drowsy_transitions [temporaryDirectory] [temporaryDirectory] $path}
} -result 1

# BUTTERFLY

# A cell run folder for each {NAME SNM} under spec/cell of a made-up run
proc cell_run {name runs} {
    set data [files::read_file [case_file butterfly_coarse.dat]]
    foreach {folder snm} $runs {
        set path [file join [temporaryDirectory] $name spec cell $folder]
        file mkdir $path
        files::write_file [file join $path cell_read.dat] $data
        files::write_file [file join $path post.log] "read_snm_mv = $snm\nwrite_margin_mv = 500.000\n"
    }
    return [file join [temporaryDirectory] $name]
}

test plots-4.1 {samples at sf 0 C in the order of their numbers, other conditions left out} -body {
    set run [cell_run samples {sf_temp_0.0_vdd_0.5_sample_10 70 sf_temp_0.0_vdd_0.5_sample_2 71
        sf_temp_0.0_vdd_0.5_sample_1 72 sf_temp_70.0_vdd_0.5_sample_1 90 sf_temp_0_vdd_0.55 80}]
    lmap folder [plots::cell_runs $run] {file tail $folder}
} -result {sf_temp_0.0_vdd_0.5_sample_1 sf_temp_0.0_vdd_0.5_sample_2 sf_temp_0.0_vdd_0.5_sample_10}

test plots-4.2 {a run without samples, named as sign-off names it} -body {
    lmap folder [plots::cell_runs [cell_run nominal {sf_temp_0_vdd_0.5 80}]] {file tail $folder}
} -result sf_temp_0_vdd_0.5

test plots-4.3 {no cell run at sf 0 C} -body {
    rejected {plots::cell_runs [cell_run hot {sf_temp_70_vdd_0.5 90}]}
} -result 1

test plots-4.4 {the lowest SNM, whichever order} -body {
    list [plots::lowest {{a 80.1} {b 66.2} {c 70.0}}] [plots::lowest {{c 70.0} {b 66.2} {a 80.1}}]
} -result {{b 66.2} {b 66.2}}

test plots-4.5 {the first of two equal lowest} -body {
    plots::lowest {{a 70.0} {b 66.2} {c 66.2}}
} -result {b 66.2}

test plots-4.6 {the butterfly drawn with the lowest sample picked} -constraints gnuplot -body {
    set run [cell_run drawn {sf_temp_0.0_vdd_0.5_sample_1 72.5 sf_temp_0.0_vdd_0.5_sample_2 61.5}]
    set work [file join [temporaryDirectory] butterfly]
    file mkdir $work
    set png [plots::read_butterfly $work $work $run]
    set script [files::read_file [file join $work read_butterfly.gp]]
    list [file exists $png] [string match "*lowest read SNM, 61.5 mV*" $script] \
        [string match "*'2 samples'*" $script]
} -result {1 1 1}

test plots-4.7 {a sample whose SNM is missing} -body {
    set run [cell_run unmeasured {sf_temp_0.0_vdd_0.5_sample_1 72.5}]
    files::write_file [file join $run spec cell sf_temp_0.0_vdd_0.5_sample_1 post.log] "write_margin_mv = 500.000\n"
    rejected {plots::read_butterfly [temporaryDirectory] [temporaryDirectory] $run}
} -result 1

test plots-4.8 {mean and sample sigma} -body {
    lmap value [plots::mean_sigma {1 2 3 4}] {format %.5f $value}
} -result {2.50000 1.29099}

test plots-4.9 {one value has no sigma} -body {
    rejected {plots::mean_sigma {76.3}}
} -result 1
