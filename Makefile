# Woonap build and benches

TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIG = signoff/woonap.toml

CELLS = $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS = $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist layout extract picture generate test macro sim signoff pending clean cell-study energy-split crossings

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	$(TCLSH) scripts/generate/netlist.tcl $*

# Drawn array: array.gds and the .mag files in build/layout, remade every time
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/array.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/array.gds || { tail -5 build/layout/magic.log; echo "layout: no array.gds written" >&2; exit 1; }

# Flat extraction of the drawn array by Magic (build/extracted/array.spice),
# and the project's own copy with its small couplings merged to ground
# (array_grounded.spice), which the array's extracted key gives every bench
# and which the node check of make test reads. With that key set, signoff
# extract would copy the own netlist, so it is emptied here.
extract: netlist layout
	$(SIGNOFF) extract -D own_netlist= signoff/array.toml array
	$(TCLSH) scripts/generate/ground_couplings.tcl build/extracted/array.spice build/extracted/array_grounded.spice

# Picture of the drawn array for the documents
picture: layout
	klayout -zz -rd gds=build/layout/array.gds -rd png=doc/array.png -r scripts/studies/layout_picture.py

# Committed generated files, remade on request only
generate:
	$(TCLSH) scripts/generate/gen_array.tcl > spice/array.spice
	$(TCLSH) scripts/generate/gen_ic.tcl xlow 0x5555 0xaaaa 0x3c3c > benches/ic/startup.spice
	$(TCLSH) scripts/generate/gen_ic.tcl xhigh 0x5555 0xaaaa 0x3c3c >> benches/ic/startup.spice
	$(TCLSH) scripts/generate/gen_ic.tcl xarray 0x5555 0xaaaa 0x3c3c > benches/ic/retention.spice
	$(TCLSH) scripts/generate/gen_ic.tcl --level vret xarray 0x5555 0xaaaa 0x3c3c > benches/ic/drowsy.spice
	$(TCLSH) scripts/generate/gen_stimulus.tcl --no-sense-steps benches/macro.pattern > benches/stimulus/macro.spice
	for bench in energy standby model; do $(TCLSH) scripts/generate/gen_stimulus.tcl benches/$$bench.pattern > benches/stimulus/$$bench.spice; done
	$(TCLSH) scripts/generate/gen_stimulus.tcl --sense-steps-at "1010 3010 5010 7010" > benches/stimulus/column_steps.spice
	$(TCLSH) scripts/generate/gen_stimulus.tcl --sense-steps-at "1010 23010" > benches/stimulus/latch_steps.spice
	$(TCLSH) scripts/generate/gen_stimulus.tcl --sense-steps-at "25010 27010" > benches/stimulus/drowsy_steps.spice
	$(TCLSH) scripts/generate/gen_probes.tcl xdut.xarray "0 15" q=n > benches/probes/macro.spice
	$(TCLSH) scripts/generate/gen_probes.tcl xarray all q=q qb=qb > benches/probes/retention.spice

test:
	$(TCLSH) tests/run.tcl

# Main job: the whole macro writes and reads its pattern at the typical corner
macro: extract
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

# One bench at one corner while working: make sim BENCH=column CORNER=ss
BENCH ?= macro
CORNER ?= tt
sim: extract
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: extract
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
cell-study: netlist
	$(TCLSH) scripts/studies/cell_study.tcl

# Read energy of every block at tt, matched to the energy bench within 5%
energy-split: extract
	$(SIGNOFF) sim $(CONFIG) energy --corner tt
	$(TCLSH) scripts/studies/energy_split.tcl build/signoff/woonap.sim.energy/spec/energy/tt/run.log

# Standby current split into its parts at ff 70 C and tt, and the vertical
# bipolars of the forward-biased junctions at every corner
.PHONY: standby-split bipolar
standby-split: netlist
	$(TCLSH) scripts/studies/standby_split.tcl

bipolar: netlist
	$(TCLSH) scripts/studies/bipolar_study.tcl

# Drowsy mode with the generators kept or cut and the bitlines held or
# floating, one column at every corner
.PHONY: drowsy-options
drowsy-options: netlist
	$(TCLSH) scripts/studies/drowsy_options.tcl

# Current of a level shifter holding Q at 0 and at 1 from VDDH, each device's
# share, and its delay
.PHONY: shifter-idle
shifter-idle: netlist
	$(TCLSH) scripts/studies/shifter_idle.tcl tt ff ss

# Offset sigma of the sense amplifier under mismatch, and the column bench at
# five points of the joint 4 sigma circle without mismatch
.PHONY: sense-offset sense-circle
sense-offset: netlist
	$(TCLSH) scripts/studies/sense_offset.tcl --jobs 4

sense-circle: netlist
	$(TCLSH) scripts/studies/sense_circle.tcl --jobs 4

# Each block's shortest bench at the crossings of the specification's ranges
crossings: extract
	$(TCLSH) scripts/studies/crossings.tcl

# Standby of 256 kit flip-flops on VDDH at every corner, against the macro's
.PHONY: flipflop-standby plots
flipflop-standby:
	$(TCLSH) scripts/studies/flipflop_standby.tcl --jobs 4

# Datasheet figures in doc/ from the sign-off run and the study outputs
plots:
	$(TCLSH) scripts/studies/plots.tcl

# Self-test controller: March C- bench around the timed model, reset test and
# the stock OpenROAD flow, with their runs in build/bist, build/reset and build/flow
.PHONY: bist reset-test flow
bist:
	$(TCLSH) scripts/bench/bist_bench.tcl

reset-test:
	$(TCLSH) scripts/bench/reset_test.tcl

flow:
	$(TCLSH) scripts/bench/flow.tcl
