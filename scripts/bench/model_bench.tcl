source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] .. lib files.tcl]
source [file join [file dirname [info script]] .. lib runs.tcl]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        model::fail "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc write_deck {folder title includes params body} {
    file mkdir $folder
    set text "* $title\n"
    foreach path $includes {
        append text ".include $path\n"
    }
    if {[llength $params]} {
        append text ".param [join [lmap {name value} $params {format %s=%.6g $name $value}]]\n"
    }
    append text ".include $body\n.end\n"
    files::write_file [file join $folder deck.sp] $text
}

proc run_ngspice {folders jobs {measures_may_fail {}}} {
    runs::run_decks $folders $jobs
    foreach folder $folders {
        model::check_log [files::read_file [file join $folder deck.log]] \
            [expr {$folder in $measures_may_fail}]
    }
}

if {[catch {
    set directory [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    set vddh [environment SIGNOFF_VDDH]

    # DECKS
    # The reference read of the whole macro is the longest run, so it runs
    # beside the array deck and then the read path deck, which needs the
    # array's figures.
    set spice [file join $root spice]
    set benches [file join $root benches]
    set reference [file join $directory reference]
    set array [file join $directory array]
    set path [file join $directory path]
    write_deck $reference "model reference, one read of the whole macro" \
        [list $header $netlist $spice/woonap.spice $spice/control.spice $spice/row_decoder.spice \
            $spice/column.spice $spice/well_junction.spice $benches/harness.spice \
            $benches/stimulus/model.spice] \
        {} $benches/model/macro_read.sp
    write_deck $array "model array lines" \
        [list $header $netlist $spice/column.spice $spice/well_junction.spice $benches/ic/retention.spice] \
        {} $benches/model/array_lines.sp
    set reference_run [runs::start_deck $reference]
    run_ngspice [list $array] 1

    set lines [model::array_figures [files::read_file [file join $array deck.log]]]
    lassign [model::rbl_slopes $lines] slope slope_half slope_quarter
    write_deck $path "model read path blocks" \
        [list $header $netlist $spice/control.spice $spice/row_decoder.spice] \
        [list rbl_slope $slope rbl_slope_half $slope_half rbl_slope_quarter $slope_quarter \
            c_wl [dict get $lines c_wl] c_rbl [dict get $lines c_rbl] \
            split_small $model::split_small split_large $model::split_large] \
        $benches/model/read_path.sp
    run_ngspice [list $path] 1

    # A reference read that goes wrong misses some of its measures. Its
    # pattern check below then stops the comparison.
    runs::finish_deck $reference_run $reference
    unset reference_run
    model::check_log [files::read_file [file join $reference deck.log]] 1
    set blocks [model::path_figures [files::read_file [file join $path deck.log]]]
    if {![dict get $blocks wl_settled]} {
        puts stderr [format "model_bench: the wordline is not within 10%% of VDDL %.0f ns after the clock edge, so the model's settling time and access are lower bounds" \
            [expr {1e9 * [dict get $blocks t_settle]}]]
    }

    # MODEL
    set parameters [model::parameters $lines $blocks $vdd $vddh]
    set icarus [file join $directory icarus]
    file mkdir $icarus
    set corner_file [file join $icarus corner.vh]
    files::write_file $corner_file [join [lmap {name value} $parameters {
        format "defparam dut.%s = %.6g;" $name $value
    }] \n]\n
    exec iverilog -g2012 -o [file join $icarus model_tb.vvp] "-DCORNER_FILE=\"$corner_file\"" \
        [file join $benches model model_tb.sv] [file join $root model woonap.sv] 2>@1
    set output [exec vvp -n [file join $icarus model_tb.vvp] 2>@1]
    files::write_file [file join $icarus vvp.log] $output
    set model [model::model_figures $output]

    # TRANSISTORS
    set reference_log [files::read_file [file join $reference deck.log]]
    set check [exec [info nameofexecutable] [file join $root scripts bench measure macro_check.tcl] \
        --data [file join $reference read.dat] --pattern [file join $benches model.pattern] \
        --vdd $vdd --vddh $vddh 2>@1]
    set errors [model::reference_errors $check]

    # FIGURES
    # A reference read with a wrong bit leaves the model's error unprinted,
    # so that its row fails as not measured.
    foreach {name value} $parameters {
        puts [format "%s = %.6g" [string tolower $name] $value]
    }
    puts "wordline_settled = [dict get $blocks wl_settled]"
    foreach name {wordline_ns sae_ns split_mv access_ns} {
        puts [format "%s = %.2f" $name [dict get $model $name]]
    }
    puts "transistor_errors = $errors"
    if {$errors == 0} {
        set transistors [model::reference_stages $reference_log]
        foreach name {wordline_ns sae_ns split_mv access_ns} {
            puts [format "transistor_%s = %.2f" $name [dict get $transistors $name]]
        }
        puts [format "access_error_pct = %.2f" \
            [model::error_pct [dict get $model access_ns] [dict get $transistors access_ns]]]
    } else {
        puts stderr "model_bench: the reference read gave $errors wrong bits, so the model is not compared"
    }
} message]} {
    if {[info exists reference_run]} {
        catch {exec kill {*}[pid $reference_run]}
        catch {close $reference_run}
    }
    puts stderr "model_bench: $message"
    exit 1
}
