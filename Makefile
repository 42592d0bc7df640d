PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist sim check clean

all: netlist

# XSCHEM NETLISTS
netlist: $(NETLISTS) build/cells/all.spice

# One file with every cell, for running a bench by hand
build/cells/all.spice: $(NETLISTS) $(wildcard netlist/*.spice)
	cat $^ > $@

build/cells/%.spice: cells/%.sch | build/cells
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells -N $*.spice $<
	grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

build/cells:
	mkdir -p $@

clean:
	rm -rf build
