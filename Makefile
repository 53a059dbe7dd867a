# Woonap build and benches

TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIG = signoff/woonap.toml

CELLS = $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS = $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist generate test macro sim signoff pending clean cell-study

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	$(TCLSH) scripts/netlist.tcl $*

# Committed generated files, remade on request only
generate:
	$(TCLSH) scripts/gen_array.tcl > spice/array.spice
	$(TCLSH) scripts/gen_ic.tcl xlow 0x5555 0xaaaa 0x3c3c > benches/ic/startup.spice
	$(TCLSH) scripts/gen_ic.tcl xhigh 0x5555 0xaaaa 0x3c3c >> benches/ic/startup.spice
	$(TCLSH) scripts/gen_ic.tcl xarray 0x5555 0xaaaa 0x3c3c > benches/ic/retention.spice
	for bench in macro energy standby; do $(TCLSH) scripts/gen_stimulus.tcl benches/$$bench.pattern > benches/stimulus/$$bench.spice; done

test:
	$(TCLSH) tests/run.tcl

# Main job: the whole macro writes and reads its pattern at the typical corner
macro: netlist
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

# One bench at one corner while working: make sim BENCH=column CORNER=ss
BENCH ?= macro
CORNER ?= tt
sim: netlist
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlist
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
cell-study: netlist
	$(TCLSH) scripts/cell_study.tcl

# Standby current split into its parts at ff 70 C and tt, and the vertical
# bipolars of the forward-biased junctions at every corner
.PHONY: standby-split bipolar
standby-split: netlist
	$(TCLSH) scripts/standby_split.tcl

bipolar: netlist
	$(TCLSH) scripts/bipolar_study.tcl
