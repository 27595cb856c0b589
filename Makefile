# =============================================================================
# Makefile  tanboost netlists, benches and sign-off
# =============================================================================

SHELL   := /bin/bash
CORNER  ?= tt
CONFIG  := signoff/tanboost.toml

LEAVES  := bitcell replica_cell shift_latch wl_booster cpl_booster row_switch row_decoder \
           precharge write_driver sense_amp timing_control periphery_pump
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
NETLIST := build/netlist
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc \
           --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists stimuli test pattern snm wake write cpl pump column crossings clean

all: netlists

# -----------------------------------------------------------------------------
# Netlists from the schematics
# -----------------------------------------------------------------------------
netlists: $(LEAVES:%=$(NETLIST)/%.spice) $(NETLIST)/boost_core.spice

# xschem exits 1 with no netlist when HOME has no .xschem folder.
$(NETLIST)/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	$(XSCHEM) -o $(NETLIST) -N $*.spice $< > $(NETLIST)/$*.log 2>&1 || { cat $(NETLIST)/$*.log; exit 1; }
	@test -s $@ || { echo "no netlist for $*"; exit 1; }

# The drawn unit: its own SPICE over the booster and row-switch netlists.
$(NETLIST)/boost_core.spice: spice/boost_core.spice $(NETLIST)/wl_booster.spice \
                             $(NETLIST)/cpl_booster.spice $(NETLIST)/row_switch.spice
	cat $^ > $@

# -----------------------------------------------------------------------------
# Bench stimuli, generated and committed
# -----------------------------------------------------------------------------
stimuli:
	$(PYTHON) -m measure.pattern stimulus > benches/pattern_stimulus.sp
	$(PYTHON) -m measure.wake stimulus > benches/wake_stimulus.sp
	$(PYTHON) -m measure.cpl stimulus > benches/cpl_stimulus.sp

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: netlists
	$(PYTHON) -m unittest discover -s tests -t .
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "--- signoff/pending"; cat signoff/pending

# -----------------------------------------------------------------------------
# Benches at one corner, each printing its table
# -----------------------------------------------------------------------------
pattern snm wake write cpl pump column: netlists
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out build/sim/$@_$(CORNER)
	@cat build/sim/$@_$(CORNER)/spec/table.md

# -----------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# -----------------------------------------------------------------------------
# Each block's shortest bench once at every crossing; four runs at a time, one
# thread each. A run that misses a row or fails to simulate is named, and the
# target fails after printing every table.
CROSSINGS        := sf_cold fs_hot ff_0v8_hot ss_0v9_cold ss_cold_high_rc
CROSSING_BENCHES := pump column cpl write snm sa_offset pattern
CROSSING_RUNS    := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),$(b)@$(c)))

crossings: netlists
	@mkdir -p build/crossings
	@status=0; \
	printf '%s\n' $(CROSSING_RUNS) | xargs -P 4 -I{} sh -c \
	  'bench=$${1%@*}; corner=$${1#*@}; \
	   signoff sim crossings/crossings.toml $$bench --corner $$corner -j 1 --out build/crossings/$$1 \
	     > build/crossings/$$1.log 2>&1 || { echo "$$1: a row missed or the run failed, see build/crossings/$$1.log"; exit 1; }' _ {} \
	  || status=1; \
	for run in $(CROSSING_RUNS); do echo "### $$run"; cat build/crossings/$$run/spec/table.md || status=1; done; \
	exit $$status

clean:
	rm -rf build
