# beadriver

PYTHON ?= python3
XSCHEM ?= xschem
CONFIG := signoff/beadriver.toml
CELLS := comp_n comp_p bias stage1 stage2 stage3 chain rangesw
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist test clean

all: netlist
	signoff sim $(CONFIG) function --corner tt

netlist: $(NETLISTS)

# Netlist each leaf cell as its own subcircuit; symbols of lower cells are primitives.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

test: netlist
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build/netlist build/signoff
