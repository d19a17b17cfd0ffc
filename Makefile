CELLS := rectifier_core reference divider ota shunt comparator output_cap
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/beiloft.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlist startup efficiency onset test unit signoff pending clean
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

# BENCHES WHILE DESIGNING
startup: netlist
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) startup --corner $(CORNER)

onset efficiency: netlist
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) onset --corner $(CORNER)

# TESTS
unit: setup
	$(PYTHON) -m pytest -q tests

signoff: netlist
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"; cat signoff/pending

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlist unit pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; \
	    PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || exit 1; done

clean:
	rm -rf build
