CELLS := rectifier_core reference divider ota shunt comparator output_cap
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/beiloft.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
SIGNOFF := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff
CROSSINGS := sf_37,fs_37,ss_hot,ff_cold,ss_cold_bcs,ff_hot_wcs

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlist schematic check-generated startup efficiency onset onset-rate crossings envelopes test unit signoff pending clean
.DELETE_ON_ERROR:

all: netlist

# PYTHON PACKAGES
setup: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest
	touch $@

# SCHEMATIC NETLISTS
netlist: $(NETLISTS) build/iq_probes.inc

QUIESCENT := xdut.xref xdut.xdiv xdut.xota xdut.xcmp

build/iq_probes.inc: $(VENV)/.done $(NETLISTS) cir/beiloft.spice benches/startup.sp meas/iq.py meas/netlist.py
	$(PYTHON) meas/iq.py --emit --netlist benches/startup.sp --netlist cir/beiloft.spice \
	    $(NETLISTS:%=--netlist %) $(QUIESCENT:%=--block %) > $@

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# GENERATED SCHEMATIC
schematic: setup
	$(PYTHON) xschem/gen_rectifier_core.py

check-generated: setup
	@mkdir -p build/generated
	cp xschem/rectifier_core.sch xschem/rectifier_core.sym build/generated/
	$(PYTHON) xschem/gen_rectifier_core.py
	cmp xschem/rectifier_core.sch build/generated/rectifier_core.sch
	cmp xschem/rectifier_core.sym build/generated/rectifier_core.sym

# BENCHES WHILE DESIGNING
startup: netlist
	$(SIGNOFF) sim $(CONFIG) startup --corner $(CORNER)

onset efficiency: netlist
	$(SIGNOFF) sim $(CONFIG) onset --corner $(CORNER)

# RUNS OUTSIDE CI
onset-rate: netlist
	$(SIGNOFF) sim $(CONFIG) onset --corner $(CORNER) --at slow_rate=50 --out build/signoff/onset_rate

crossings: netlist
	$(SIGNOFF) sim benches/crossings.toml startup settle --corner $(CROSSINGS) --samples 0 \
	    --out build/signoff/crossings

envelopes: netlist
	$(SIGNOFF) sim benches/crossings.toml envelope --corner tt,ss_cold --out build/signoff/envelope_low
	$(SIGNOFF) sim benches/crossings.toml envelope --corner tt,ss_cold --at range_high=1 \
	    --out build/signoff/envelope_high

# TESTS
unit: setup
	$(PYTHON) -m pytest -q tests

signoff: netlist
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"; cat signoff/pending

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: check-generated netlist unit pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
