# =============================================================================
# Makefile  tanboost netlists, benches and sign-off
# =============================================================================

SHELL   := /bin/bash
CORNER  ?= tt
CONFIG  := signoff/tanboost.toml

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= $(PYTHON)
LEAVES  := bitcell replica_cell shift_latch wl_booster cpl_booster row_switch row_decoder \
           precharge write_driver sense_amp timing_control periphery_pump
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
NETLIST := build/netlist
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc \
           --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists layout picture stimuli test pattern snm wake write cpl pump column crossings long_sleep clean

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
# Drawn boost core
# -----------------------------------------------------------------------------
# The drawing is rebuilt from its script every time, since Magic writes the
# subcells beside it and a stale one would be read back.
build/layout/boost_core.mag: layout/boost_core.tcl
	rm -rf build/layout; mkdir -p build
	$(MAGIC) layout/boost_core.tcl > build/magic_boost_core.log 2>&1 || { cat build/magic_boost_core.log; exit 1; }
	@test -s $@ || { cat build/magic_boost_core.log; echo "no layout for boost_core"; exit 1; }

layout: netlists build/layout/boost_core.mag
	@signoff run signoff/boost_core.toml; status=$$?; \
	  echo "--- boost_core rows"; cat build/signoff/boost_core/spec/table.md; exit $$status

# Picture of the drawn core, generated and committed
picture: build/layout/boost_core.mag
	signoff extract signoff/boost_core.toml boost_core
	$(PYTHON_EXE) layout/plot_layout.py build/extracted/boost_core.gds doc/boost_core_layout.png boost_core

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
test: netlists build/layout/boost_core.mag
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

# A sleep of 100 ms on leakage alone at ss_cold, against the wake bench's
# bleed switches
long_sleep: netlists
	signoff sim crossings/crossings.toml long_sleep --corner ss_cold -j 1 --out build/sim/long_sleep_ss_cold
	@cat build/sim/long_sleep_ss_cold/spec/table.md

clean:
	rm -rf build
