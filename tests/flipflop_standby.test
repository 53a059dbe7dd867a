package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join $::root scripts studies flipflop_standby.tcl]

proc rejects {script} {
    set caught [catch {uplevel 1 $script} message options]
    return [expr {$caught == 1 && [dict get $options -errorcode] in {{FLIPFLOPS FAIL} {FILES FAIL} {RUNS FAIL}}}]
}

proc deck_figures {{text {}}} {
    if {$text eq ""} {
        set text [files::read_file [case_file flipflop_deck.out]]
    }
    return [runs::figures $text [concat $flipflops::currents $flipflops::levels]]
}

proc kit_text {} {
    return [files::read_file [case_file flipflop_kit.spice]]
}

proc layout_text {} {
    return [files::read_file [case_file flipflop_layout.spice]]
}

# STANDBY OF 256

test flipflop-1.1 {mean of the two stored values at each clock level, times 256} -body {
    set result [flipflops::standby [deck_figures]]
    list [dict get $result low] [dict get $result high] [dict get $result worst]
} -result {512.0 768.0 {high 768.0}}

test flipflop-1.2 {CLK parked low is the worse level} -body {
    set figures [dict merge [deck_figures] {i0_low_na 5.0 i1_low_na 6.0}]
    dict get [flipflops::standby $figures] worst
} -result {low 1408.0}

test flipflop-1.3 {CLK parked high is the worse level} -body {
    set figures [dict merge [deck_figures] {i0_high_na 5.0 i1_high_na 6.0}]
    dict get [flipflops::standby $figures] worst
} -result {high 1408.0}

test flipflop-1.4 {a flip-flop drawing no current or current the wrong way} -body {
    list [rejects {flipflops::standby [dict merge [deck_figures] {i1_high_na 0.0}]}] \
        [rejects {flipflops::standby [dict merge [deck_figures] {i0_low_na -2.0}]}]
} -result {1 1}

test flipflop-1.5 {a current missing from the log} -body {
    set text [string map {"i1_low_na = 3.000000e+00" ""} [files::read_file [case_file flipflop_deck.out]]]
    rejects {deck_figures $text}
} -result 1

test flipflop-1.6 {a garbled current} -body {
    set text [string map {"i0_high_na = 2.000000e+00" "i0_high_na = 2.0.0"} [files::read_file [case_file flipflop_deck.out]]]
    rejects {deck_figures $text}
} -result 1

# STORED STATES

test flipflop-2.1 {every Q at the value it holds} -body {
    flipflops::check_states [deck_figures] 1.8
} -result {}

test flipflop-2.2 {a flip-flop that lost its 1} -body {
    rejects {flipflops::check_states [dict merge [deck_figures] {q1_high_v 0.9}] 1.8}
} -result 1

# JUNCTION AREAS

test flipflop-3.1 {areas from the layout, swapped where drain and source are} -body {
    flipflops::with_areas [kit_text] [layout_text] latch_cell
} -result {.subckt latch_cell D VGND VNB VPB VPWR Q
X0 VPWR D Q VPB sky130_fd_pr__pfet_01v8_hvt w=0.4200 l=0.1500 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
X1 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.6500 l=0.1500 ad=0.08775 as=0.169 pd=0.92 ps=1.82
X2 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.6500 l=0.1500 ad=0.1 as=0.2 pd=1.1 ps=2.2
.ends latch_cell
}

test flipflop-3.2 {an extracted device without a junction area} -body {
    set layout [string map {"as=0.1092 " ""} [layout_text]]
    rejects {flipflops::with_areas [kit_text] $layout latch_cell}
} -result 1

test flipflop-3.3 {a device of another width in the layout} -body {
    set layout [string map {"w=0.42 " "w=0.84 "} [layout_text]]
    rejects {flipflops::with_areas [kit_text] $layout latch_cell}
} -result 1

test flipflop-3.4 {one device more in the layout} -body {
    set layout [string map {".ends" "X3 Q D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15\n.ends"} [layout_text]]
    rejects {flipflops::with_areas [kit_text] $layout latch_cell}
} -result 1

test flipflop-3.5 {a cell that is not in the kit's netlist} -body {
    rejects {flipflops::with_areas [kit_text] [layout_text] nokit_cell}
} -result 1

test flipflop-3.6 {a size that is not a number} -body {
    set kit [string map {"w=420000u" "w=wide"} [kit_text]]
    rejects {flipflops::with_areas $kit [layout_text] latch_cell}
} -result 1
