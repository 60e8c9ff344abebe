# beadriver

PYTHON ?= python3
XSCHEM ?= xschem
CONFIG := signoff/beadriver.toml
CELLS := comp_n comp_p bias stage1 stage2 stage3 chain chain16 rangesw chopdrv
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := build/venv
XSCHEM_HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)

# Benches and post scripts run the venv's python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlist synth logic flow layout model plot plots datasheet-tables sizing kit test crossings thd-sweep clean

all: netlist layout model $(VENV)/ready
	signoff sim $(CONFIG) function --corner tt

netlist: $(NETLISTS) build/netlist/core.spice build/netlist/control.spice

# The core and every subcircuit under it, in one file for LVS
CORE_PARTS := $(addprefix build/netlist/,comp_n.spice comp_p.spice stage1.spice stage2.spice stage3.spice) spice/core.spice
build/netlist/core.spice: $(CORE_PARTS)
	cat $^ > $@

# Synthesise the control logic to the kit's cells, and write it as transistors for the benches
synth: build/netlist/control.spice
build/netlist/control.json: rtl/control.sv rtl/synth.tcl
	@mkdir -p build/netlist
	yosys -q -l build/netlist/control.log -c rtl/synth.tcl
build/netlist/control.v: build/netlist/control.json ;
build/netlist/control.spice: build/netlist/control.json rtl/spice.py
	python3 rtl/spice.py $< $@

# The control logic's testbench in Icarus, and its flow through OpenROAD
logic: build/netlist/control.v
	python3 benches/logic.py
flow:
	python3 benches/flow.py

# Draw the core with the kit's device generators
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/core.gds
build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl > build/layout/core.log 2>&1 \
		|| { tail -20 build/layout/core.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/core.log; echo "no GDS written"; exit 1; }

# The core's behavioural model
model: build/models/beadriver.osdi
build/models/beadriver.osdi: models/beadriver.va
	@mkdir -p build/models
	openvaf $< -o $@

# The layout's picture in the documents
plot: build/layout/core.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

# Datasheet plots and tables from a whole run; RUNS may name signoff sim folders in its place
RUNS ?= build/signoff/beadriver
FIGURES ?=
plots: $(VENV)/ready
	python3 doc/plots.py $(RUNS)

datasheet-tables: $(VENV)/ready
	python3 doc/tables.py $(RUNS) $(if $(FIGURES),--figures $(FIGURES)) --output doc/datasheet-tables.md

# Netlist each leaf cell as its own subcircuit; symbols of lower cells are primitives.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) $(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

sizing: $(VENV)/ready
	python3 -m sizing

kit: $(VENV)/ready
	python3 -m sizing.kit

test: netlist layout model $(VENV)/ready
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

# Shortest benches at the crossings outside CI, recorded in doc/crossings.md
crossings: netlist layout model $(VENV)/ready
	bash crossings/record.sh

# THD over frequency on the model, with transistor points, recorded in doc/thd-sweep.md
thd-sweep: netlist layout model $(VENV)/ready
	python3 -m sweeps.thd

clean:
	rm -rf build/netlist build/layout build/models build/signoff build/crossings build/thd-sweep build/logic build/flow
