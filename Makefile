PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
JOBS ?= 6
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist schematics check-schematics layout rules pex layout-png sim test check clean startup-grid startup-seeds crossings population tc-codes supply-dips flow plots

all: netlist

GENERATORS := cells/make_arrays.py benches/make_test_logic_stimulus.py
GENERATED ?= build/generated

# GENERATED SCHEMATICS AND STIMULUS
schematics:
	for script in $(GENERATORS); do $(PYTHON) $$script || exit 1; done

# The committed files must equal a fresh run of their generators.
check-schematics:
	rm -rf $(GENERATED) && mkdir -p $(GENERATED)
	for script in $(GENERATORS); do $(PYTHON) $$script $(GENERATED) || exit 1; done
	for file in $(GENERATED)/*; do \
	  case $$file in *.sch) committed=cells/$${file##*/} ;; *) committed=benches/$${file##*/} ;; esac; \
	  cmp -s $$file $$committed || { echo "$$committed differs from its generator, run make schematics"; exit 1; }; \
	done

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

# LAYOUT OF THE DRAWN LEAVES
# Magic exits 0 after a script error, so its log is searched and the GDS must be new.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := npn_array trim_string core_res error_amp
LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl build/cells/%.spice layout/extblock.py
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	! grep -q "^Error" build/layout/$*.log || { grep "^Error" build/layout/$*.log; exit 1; }
	test -s $@
	$(PYTHON) layout/extblock.py $@

# Own LU.b and wide-metal spacing scripts on every drawn leaf
rules: layout
	for cell in $(DRAWN); do $(PYTHON) layout/rules.py build/layout/$$cell.gds --top $$cell || exit 1; done

# EXTRACTED NPN ARRAY FOR THE WHOLE CHIP
# Magic's extraction with the kit's self-heating turned off on every npn13G2, as in the schematic, because the
# whole-chip transients stall on the self-heating nodes. signoff/crivet.toml names it as the array's extraction.
pex: build/pex/npn_array.spice

build/pex/npn_array.spice: build/layout/npn_array.gds layout/selft_off.py
	signoff extract signoff/crivet_core.toml npn_array
	$(PYTHON) layout/selft_off.py build/extracted/npn_array.spice $@

# TEST LOGIC THROUGH THE OPENROAD FLOW
# Synthesis to routed GDS in build/flow/, then the violation counts and the derated slack at both corners.
flow:
	bash flow/run.sh

# WHOLE CIRCUIT AT TYPICAL
sim: netlist layout pex
	signoff sim signoff/crivet.toml system --corner tt
	signoff sim signoff/crivet.toml supply --corner tt

# TESTS, THEN SIGN-OFF OF EVERY CONFIGURATION
test: netlist check-schematics
	$(PYTHON) -m pytest -q tests

# signoff exits 1 on FAIL and 2 on ERROR; OPEN and PASS exit 0.
check: test rules pex
	cat signoff/pending
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# RECORDED RUNS OUTSIDE CI
# Their results go into doc/ with the commit they ran on. The start-up grid is 7 temperatures by 3 supplies at
# each corner, two runs at a time, about 35 minutes on 2 cores.
startup-grid: netlist layout pex
	$(PYTHON) benches/startup_sweep.py grid --out build/startup_grid --table build/startup_grid/table.md

startup-seeds: netlist layout pex
	$(PYTHON) benches/startup_sweep.py seeds --out build/startup_seeds --table build/startup_seeds/table.md

crossings: netlist layout pex
	bash benches/crossings.sh

tc-codes: netlist layout pex
	for corner in tt ss_cold ff_hot; do \
	  signoff sim benches/records.toml tc_codes --corner $$corner --out build/tc_codes/$$corner || exit 1; \
	done

# Supply dips of 10 us to 0.9, 1.2 and 1.6 V at every corner, three runs at a time.
supply-dips: netlist layout pex
	rm -rf build/supply_dips && mkdir -p build/supply_dips
	for corner in tt ss_cold ff_hot; do \
	  for dip in 0.9 1.2 1.6; do \
	    signoff sim benches/records.toml supply_dip --corner $$corner --at dip=$$dip --out build/supply_dips/$${dip}_$$corner > build/supply_dips/$${dip}_$$corner.log 2>&1 & \
	  done; \
	  wait; \
	done
	grep -h "^supply_dip" build/supply_dips/*.log | tee build/supply_dips/summary.txt

population: netlist layout pex
	signoff sim benches/records.toml population --corner tt --samples 50 -j $(JOBS) --out build/population > build/population.log 2>&1 || true
	$(PYTHON) benches/population.py build/population | tee build/population.md

# DATASHEET PLOTS
# Runs its benches into build/plots/, three at a time, and redraws the PNGs in doc/ (about 7 minutes).
plots: netlist layout pex
	$(PYTHON) doc/plots.py

# PICTURE OF THE DRAWN LEAVES
# doc/layout.png is committed; this remakes it from the layouts.
layout-png: layout
	$(PYTHON) layout/plot.py doc/layout.png $(LAYOUTS)
