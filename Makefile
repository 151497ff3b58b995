# pheasant-lanes build and benches

SHELL := /bin/bash
CORNER ?= typ
PYTHON ?= python3
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/netlist/%.spice,$(CELLS))
export PDK := ihp-sg13g2

.PHONY: all setup netlists logic-lib loop dco div2 divider tdc tdc-mismatch settle cycles phases power lanes model test unit signoff logic layout datasheet clean

all: netlists logic-lib

setup:
	bash scripts/setup.sh

# XSCHEM NETLISTS
netlists: $(NETLISTS)

# Every netlist is written again on each call (subcells change under a parent), into a
# private folder first so that a reader never sees half a file.
$(BUILD)/netlist/%.spice: xschem/%.sch FORCE
	@mkdir -p $(BUILD)/netlist $(BUILD)/xschem_home/.xschem
	@tmp=$$(mktemp -d $(BUILD)/netlist/.tmp.XXXXXX); \
	HOME=$(abspath $(BUILD)/xschem_home) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $$tmp -N $*.spice $< > $$tmp/xschem.log 2>&1; \
	if grep -qi '^\.subckt $* ' $$tmp/$*.spice 2>/dev/null; then mv $$tmp/$*.spice $@; rm -rf $$tmp; \
	else echo "xschem gave no subcircuit for $* (log in $$tmp/xschem.log)"; exit 1; fi

FORCE:

# LOGIC FOR D_COSIM
logic-lib:
	$(MAKE) -C rtl

# BENCHES
loop: setup all
	signoff sim signoff/pll.toml loop --corner $(CORNER) --out $(BUILD)/signoff/loop_$(CORNER)

dco div2 divider tdc settle cycles phases power: all
	signoff sim signoff/pll.toml $@ --corner $(CORNER) --out $(BUILD)/signoff/$@_$(CORNER)

# Edges at every sampler input at 2.0, 2.5 and 2.75 GHz, outside CI; CORNER may also be
# one of the crossings of crossings/pll_crossings.toml, such as slow_cold.
lanes: all
	signoff sim crossings/pll_crossings.toml lanes --corner $(CORNER) --out $(BUILD)/signoff/lanes_$(CORNER)

# Thirty fixed-seed mismatch samples of the TDC's 1 ps sweep at typ, outside CI (about
# ten CPU minutes a sample); widest flat and reversals a sample in build/tdc_mismatch.
tdc-mismatch: all
	$(PYTHON) scripts/tdc_mismatch.py --samples 30 --out $(BUILD)/tdc_mismatch

# The model's figures at CORNER, and the output phase noise by source.
model: all
	signoff sim signoff/pll.toml model --corner $(CORNER) --out $(BUILD)/signoff/model_$(CORNER)
	$(PYTHON) scripts/plot_noise.py $(BUILD)/signoff/model_$(CORNER)/spec/model/$(CORNER)/phase_noise.csv \
	  --run "model bench, $(CORNER) corner, $$(date -u +%F)" --out $(BUILD)/plots/noise_$(CORNER).png

signoff: all
	signoff run signoff/pll.toml

unit:
	$(PYTHON) -m pytest -q tests

# The project's test: unit tests, then the whole sign-off of every configuration.
# signoff runs as many benches at once as the machine has cores. Benches that run their own
# pool of ngspice workers take one worker for every four cores, so a 2-core machine runs one
# ngspice process a bench.
JOBS ?= $(shell nproc)
WORKERS ?= $(shell echo $$(( $(JOBS) >= 4 ? $(JOBS) / 4 : 1 )))

test: setup all
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  PHEASANT_WORKERS=$(WORKERS) signoff run -j $(JOBS) $$config || exit 1; done

# The logic bench: the RTL in Icarus around the model's blocks, then the logic through the
# kit's stock OpenROAD flow.
logic: setup
	$(MAKE) -C rtl lint
	signoff sim signoff/pll.toml logic --corner typ --out $(BUILD)/signoff/logic
	signoff sim flow/pll_flow.toml flow --corner typ --out $(BUILD)/signoff/flow

# DATASHEET
# Every row's figures at each corner from a sign-off run's output. COMMIT names the commit
# that was run, when the tree has moved on since.
SIGNOFF_OUT ?= build/signoff/pll
COMMIT ?=

datasheet:
	$(PYTHON) scripts/datasheet.py --run $(SIGNOFF_OUT) --commit "$(COMMIT)" --out doc/datasheet.md

# NOT BUILT YET
layout:
	@echo "make $@: not built yet; see signoff/pending"; exit 1

clean:
	rm -rf $(BUILD)
