package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join $root scripts lib spice_nodes.tcl]
source [file join $root scripts lib cells.tcl]

proc design_of {deck} {
    return [spice::read_deck {} $deck]
}

# KNOWN ANSWERS

test nodes-inner-net {an inner net of a called subcircuit resolves} -body {
    spice::missing [design_of [case_file nodes_deck.sp]] x1.n
} -result {}

test nodes-two-levels {a net two levels down resolves} -body {
    spice::missing [design_of [case_file nodes_deck.sp]] x1.xinv1.stack
} -result {}

test nodes-flat {a flat extracted name resolves, its hierarchical form does not} -body {
    set design [design_of [case_file nodes_deck.sp]]
    list [spice::missing $design x2.xinv1_n] [spice::missing $design x2.xinv1.n]
} -result {{} {x2.xinv1.n: no instance 'xinv1' in subcircuit flat}}

test nodes-port {a port named from inside is missing, since ngspice names it by the parent's net} -body {
    spice::missing [design_of [case_file nodes_deck.sp]] x1.xinv1.in
} -result {x1.xinv1.in: no net 'in' in subcircuit inverter}

test nodes-missing-instance {an instance that does not exist is reported} -body {
    spice::missing [design_of [case_file nodes_deck.sp]] x3.n
} -result {x3.n: no instance 'x3' in the top level}

test nodes-title {the deck's title line is no element} -body {
    lsort [lindex [dict get [design_of [case_file nodes_deck.sp]] ""] 0]
} -result {0 in out out2 vdd}

test nodes-named {every .ic, .nodeset, .save, save and let node is collected} -body {
    spice::named_nodes [case_file nodes_deck.sp]
} -result {out top_only x1.n x1.xinv1.stack x1.xinv2.in x2.xinv1_n}

test nodes-deck-missing {a deck's missing nodes are listed, the others are not} -body {
    spice::deck_missing [case_file nodes_deck.sp] {}
} -result {{top_only: no net 'top_only' in the top level} {x1.xinv2.in: no net 'in' in subcircuit inverter}}

test nodes-library-replaces {a library file replaces the deck's own subcircuit of that name} -body {
    set flat [write_file cell_flat.spice ".subckt cell a b vdd vss\nm1 xinv1_n a vdd vdd pmos\n.ends cell\n"]
    set design [spice::add [design_of [case_file nodes_deck.sp]] $flat]
    list [spice::missing $design x1.xinv1_n] [spice::missing $design x1.n]
} -result {{} {x1.n: no net 'n' in subcircuit cell}}

# GARBLED INPUT

test nodes-no-file {a missing file fails} -body {
    spice::add {} [file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {spice: no file *}

test nodes-no-ends {a subcircuit without .ends fails} -body {
    spice::add {} [write_file open.spice ".subckt open a b\nr1 a b 1k\n"]
} -returnCodes error -match glob -result {spice: .subckt open has no .ends in *open.spice}

test nodes-nested {a nested .subckt fails} -body {
    spice::add {} [write_file nested.spice ".subckt outer a\n.subckt inner b\n.ends\n.ends\n"]
} -returnCodes error -match glob -result {spice: nested .subckt in *}

# CELL NAMES

test cells-schematic-name {a cell node on the schematic is hierarchical} -body {
    set cells::drawn 0
    cells::node xdut.xarray xr0c3 q
} -cleanup {set cells::drawn ""} -result xdut.xarray.xr0c3.q

test cells-drawn-name {a cell node of the drawn array is flat} -body {
    set cells::drawn 1
    cells::node xdut.xarray xr0c3 q
} -cleanup {set cells::drawn ""} -result xdut.xarray.xr0c3_q

test cells-start {a 1 is high on q and low on qb} -body {
    set cells::drawn 0
    cells::start xa xr1c2 1 1
} -cleanup {set cells::drawn ""} -result ".nodeset v(xa.xr1c2.q)={vdd} v(xa.xr1c2.qb)=0\n.ic v(xa.xr1c2.q)={vdd} v(xa.xr1c2.qb)=0"

test cells-word {bit 0 of a word is column 0} -body {
    set cells::drawn 0
    lrange [split [cells::word xa 2 0x0001] \n] 0 1
} -cleanup {set cells::drawn ""} -result {{.ic v(xa.xr2c0.q)={vdd} v(xa.xr2c0.qb)=0} {.ic v(xa.xr2c1.q)=0 v(xa.xr2c1.qb)={vdd}}}

test cells-level {a cell on the retention supply starts at the vret parameter} -body {
    set cells::drawn 0
    cells::start xa xr1c2 0 0 vret
} -cleanup {set cells::drawn ""} -result ".ic v(xa.xr1c2.q)=0 v(xa.xr1c2.qb)={vret}"

test cells-bad-level {a level that is not a parameter name fails} -body {
    cells::pair a b 1 0 {0.4 }
} -returnCodes error -result {cells: level '0.4 ' is not a parameter name}

test cells-bad-bit {a bit other than 0 or 1 fails} -body {
    cells::pair a b 2
} -returnCodes error -result {cells: bit '2' is not 0 or 1}

test cells-config {the array counts as drawn only with a layout in its own cell entry} -body {
    set plain [write_file plain.toml "\[\[cell\]\]\nname = \"array\"\nschematic = \"a.spice\"\n\[\[cell\]\]\nname = \"bitcell\"\nlayout = \"b.mag\"\n"]
    set drawn [write_file drawn.toml "\[\[cell\]\]\nname = \"array\"\nlayout = \"layout/array.mag\" # drawn\n"]
    list [cells::read_drawn $plain] [cells::read_drawn $drawn]
} -result {0 1}

test cells-extracted {the array's extracted key names its netlist, Magic's by default} -body {
    set plain [write_file plain.toml "\[\[cell\]\]\nname = \"array\"\nlayout = \"a.gds\"\n\[\[cell\]\]\nname = \"bitcell\"\nextracted = \"b.spice\"\n"]
    set own [write_file own.toml "\[\[cell\]\]\nextracted = \"build/extracted/array_grounded.spice\" # own\nname = \"array\"\n\[vars\]\n"]
    list [cells::read_extracted $plain] [cells::read_extracted $own]
} -result {build/extracted/array.spice build/extracted/array_grounded.spice}

test cells-no-config {a missing configuration fails} -body {
    cells::read_drawn [file join [temporaryDirectory] none.toml]
} -returnCodes error -match glob -result {cells: no configuration *}

# BENCHES

# Every .ic, .nodeset and probe of every bench names a node that its netlist
# has: the leaf netlists of make netlist, the kit's standard cells and, once
# the array is drawn, its extraction in place of spice/array.spice.
test nodes-benches {every bench names only nodes that its netlist has} -body {
    set library [glob -nocomplain [file join $root build netlist *.spice]]
    if {[llength $library] == 0} {
        error "no leaf netlists in build/netlist (run make netlist)"
    }
    lappend library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {[cells::drawn]} {
        lappend library [file join $root [cells::extracted]]
    }
    set missing {}
    foreach deck [lsort [glob [file join $root benches *.sp]]] {
        foreach reason [spice::deck_missing $deck $library] {
            lappend missing "[file tail $deck]: $reason"
        }
    }
    join $missing \n
} -result {}

cleanupTests
