# PARZEL build

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist rtl test clean

all: netlist rtl layout

# Netlists of the leaf cells
netlist: $(NETLISTS)

# xschem needs a writable .xschem folder, and one run at a time keeps hierarchical netlists whole.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Alignment logic for the co-simulation
rtl: build/rtl/align_correct_cosim

build/rtl/align_correct_cosim: rtl/align_correct_cosim.sv rtl/align_correct.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Unit tests of the measurements
test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# Block benches and sweeps, one fragment a block family
-include mk/*.mk
