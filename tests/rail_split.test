package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join $::root scripts lib files.tcl]
source [file join $::root scripts lib rail_split.tcl]

proc refuses {script} {
    set caught [catch {uplevel 1 $script} message options]
    return [expr {$caught == 1 && [dict get $options -errorcode] in {{RAIL_SPLIT FAIL} {NETLIST_READER FAIL}}}]
}

proc macro_text {} {
    return [files::read_file [case_file rail_split_macro.spice]]
}

set macro_spec {
    col col_split {xpre col {} xshift shift {}}
    top top_split {xctl ctl {} xmem mem VSS xcol* col {}}
}

# RAIL SPLIT

test rail_split-1.1 {each group gets its own rails and a split child takes them} -body {
    dict get [rail_split::split_rails [macro_text] $macro_spec] text
} -result {.subckt col_split BL PCH Q VSS VDDH_SHIFT VDDL_COL VDDL_SHIFT
Xpre BL PCH VDDL_COL pre
Xshift BL Q VDDL_SHIFT VDDH_SHIFT VSS shifter
.ends col_split

.subckt top_split CLK Q0 Q1 VSS VDDH_CTL VDDH_SHIFT VDDL_COL VDDL_CTL VDDL_MEM VDDL_SHIFT VSS_MEM
xctl CLK PCH VDDL_CTL VDDH_CTL VSS ctl
xmem BL0 BL1 VDDL_MEM VSS_MEM mem
xcol0 BL0 PCH Q0 VSS VDDH_SHIFT VDDL_COL VDDL_SHIFT col_split
xcol1 BL1 PCH Q1 VSS VDDH_SHIFT VDDL_COL VDDL_SHIFT col_split
.ends top_split

}

test rail_split-1.2 {ports of the split subcircuits} -body {
    dict get [rail_split::split_rails [macro_text] $macro_spec] ports top_split
} -result {CLK Q0 Q1 VSS VDDH_CTL VDDH_SHIFT VDDL_COL VDDL_CTL VDDL_MEM VDDL_SHIFT VSS_MEM}

test rail_split-1.3 {an instance in no group} -body {
    refuses {rail_split::split_rails [macro_text] {col col_split {xpre col {} xshift shift {}}
        top top_split {xmem mem VSS xcol* col {}}}}
} -result 1

test rail_split-1.4 {an instance in two groups} -body {
    refuses {rail_split::split_rails [macro_text] {col col_split {xpre col {} xshift shift {} x* col {}}}}
} -result 1

test rail_split-1.5 {a subcircuit that is not there} -body {
    refuses {rail_split::split_rails [macro_text] {core core_split {x* core {}}}}
} -result 1

test rail_split-1.6 {a parent split before its child} -body {
    refuses {rail_split::split_rails [macro_text] [lreverse [lrange $macro_spec 0 end]]}
} -result 1

test rail_split-1.7 {a split child called with a node missing} -body {
    set text [string map {"xcol1 BL1 PCH Q1" "xcol1 BL1 Q1"} [macro_text]]
    refuses {rail_split::split_rails $text $macro_spec}
} -result 1

test rail_split-1.8 {a subcircuit with no .ends} -body {
    set text [string map {".ends top" ""} [macro_text]]
    refuses {rail_split::split_rails $text $macro_spec}
} -result 1

# WIRE LOADS

test rail_split-2.1 {a wire load to a signal stays as it is, without its inline comment} -body {
    set text [string map {"xcol1 BL1 PCH Q1 VDDL VDDH VSS col" "xcol1 BL1 PCH Q1 VDDL VDDH VSS col\nCPCH PCH VSS 12f $ across the columns"} [macro_text]]
    set split [dict get [rail_split::split_rails $text $macro_spec] text]
    regexp -line -inline {^CPCH.*$} $split
} -result {{CPCH PCH VSS 12f}}

test rail_split-2.2 {a capacitor on a supply cannot be given to a group} -body {
    set text [string map {"Xpre BL PCH VDDL pre" "Xpre BL PCH VDDL pre\nCDEC VDDL VSS 1p"} [macro_text]]
    refuses {rail_split::split_rails $text $macro_spec}
} -result 1

test rail_split-2.3 {inline comments after ' $ ' and ';' are dropped, a word holding $ is kept} -body {
    netlist_reader::lines "C1 A VSS 1f \$ wire, 10 um\nC2 B VSS 2f ; wire\nR1 A B {\$value}"
} -result {{C1 A VSS 1f} {C2 B VSS 2f} {R1 A B {$value}}}
