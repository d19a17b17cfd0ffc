CELLS := rectifier_core reference divider ota shunt comparator output_cap
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/beiloft.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
SIGNOFF := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff
CROSSINGS := sf_37,fs_37,ss_hot,ff_cold,ss_cold_bcs,ff_hot_wcs
JOBS ?= 2

NETLISTS := $(CELLS:%=build/xschem/%.spice)
SIMULATED := $(filter-out build/sim/rectifier_core.spice,$(CELLS:%=build/sim/%.spice))

.PHONY: all setup netlist layout extract layout-image check-wells check-isolbox check-mim char-core char-substrate startup efficiency onset onset-rate crossings crossing-losses envelopes envelope-rise envelope-plots test unit signoff pending clean
.DELETE_ON_ERROR:

all: netlist

# PYTHON PACKAGES
setup: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest
	touch $@

$(VENV)/.plots: $(VENV)/.done
	$(VENV)/bin/pip install -q matplotlib
	touch $@

# SCHEMATIC NETLISTS
netlist: $(NETLISTS) $(SIMULATED) build/iq_probes.inc

QUIESCENT := xdut.xref xdut.xdiv xdut.xota xdut.xcmp

build/iq_probes.inc: $(VENV)/.done $(NETLISTS) $(SIMULATED) cir/beiloft.spice benches/startup.sp meas/iq.py meas/netlist.py
	$(PYTHON) meas/iq.py --emit --netlist benches/startup.sp --netlist cir/beiloft.spice \
	    --netlist build/xschem/rectifier_core.spice $(SIMULATED:%=--netlist %) $(QUIESCENT:%=--block %) > $@

# Unit devices drawn side by side in the schematics (mirror ratios, input
# pairs) are simulated as one device with their fingers and width summed,
# which is the same circuit in less run time.
build/sim/%.spice: build/xschem/%.spice layout/merge_fingers.py
	@mkdir -p $(@D)
	python3 layout/merge_fingers.py $< $@

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# A Python with the klayout module: the machine's $PYTHON_EXE, since build/venv has none and comes
# first on PATH in signoff's runs.
KLAYOUT_PYTHON := $(firstword $(foreach python,$(PYTHON_EXE) python3,$(if $(shell $(python) -c 'import klayout.db' \
    2>/dev/null && echo found),$(python))) no-python-with-klayout)

layout: build/layout/rectifier_core.gds build/layout/rectifier_core.spice

# Magic can't draw the isolbox recognition layer, so layout/wells.py adds it to the GDS, after checking
# the well table that the layout script writes beside it against the drawn wells.
build/layout/rectifier_core.gds: layout/rectifier_core.tcl layout/wells.py
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@
	$(KLAYOUT_PYTHON) layout/wells.py mark $@ build/layout/rectifier_core.wells

# The LVS copy of the schematic drops the estimated wire loads and the well junctions, which are
# simulation loads that no layout device matches. signoff's lvs reads no isolbox, so those go too,
# and make check-isolbox holds the drawn isolboxes to the schematic's.
build/layout/rectifier_core.spice: build/xschem/rectifier_core.spice
	@mkdir -p $(@D)
	grep -v -i -E ' (cparasitic|isolbox|ddnwpsub|pnpmpa) ' $< > $@

build/layout/rectifier_core_isolbox.spice: build/xschem/rectifier_core.spice
	@mkdir -p $(@D)
	grep -v -i -E ' (cparasitic|ddnwpsub|pnpmpa) ' $< > $@

# No deep n-well may float.
check-wells: build/layout/rectifier_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/check_wells.tcl > build/layout/wells.log 2>&1 || true
	@grep -E '^(deep n-well|PASS|FAIL)' build/layout/wells.log; grep -q '^PASS' build/layout/wells.log

# The kit's KLayout deck extracts each isolbox, but leaves its deep n-well unjoined to the ring that
# ties it, so layout/check_isolbox.py traces that tie itself against the schematic's isolboxes.
KLAYOUT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs

check-isolbox: build/layout/rectifier_core.gds build/layout/rectifier_core_isolbox.spice
	@mkdir -p build/isolbox && rm -f build/isolbox/extracted.cir
	klayout -b -r $(KLAYOUT_LVS) -rd input=$(CURDIR)/build/layout/rectifier_core.gds -rd topcell=rectifier_core \
	    -rd target_netlist=$(CURDIR)/build/isolbox/extracted.cir -rd run_mode=flat -rd thr=1 -rd net_only=true \
	    -rd report=$(CURDIR)/build/isolbox/core.lvsdb > build/isolbox/deck.log 2>&1 || { tail -5 build/isolbox/deck.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/check_isolbox.py build/isolbox/extracted.cir build/layout/rectifier_core.gds \
	    build/layout/rectifier_core.wells build/layout/rectifier_core_isolbox.spice

# The kit's rule MIM.gR allows 174,800 um2 of MIM a chip. Only the core is drawn, so the whole IP is
# summed from its schematics.
check-mim: netlist
	$(PYTHON) meas/mim.py --max 174800 --netlist benches/startup.sp --netlist cir/beiloft.spice \
	    --netlist build/xschem/rectifier_core.spice $(SIMULATED:%=--netlist %)

# Magic's extraction lists every finger and MIM unit apart. Merged, the core
# simulates as fast as its schematic.
extract: build/extracted/rectifier_core_merged.spice

# signoff simulates only what the LVS copy also holds, and wiring, so its netlist takes the well junctions
# as capacitors at zero bias. The kit's diodes, isolboxes and PNPs go into a second netlist for the
# benches that are run by hand (benches/char/core.sp, benches/char/substrate.sp).
build/extracted/rectifier_core_merged.spice: build/layout/rectifier_core.gds build/layout/rectifier_core.spice \
    layout/merge_fingers.py layout/wells.py
	$(SIGNOFF) extract -D core_extracted= signoff/rectifier_core.toml rectifier_core
	python3 layout/merge_fingers.py build/extracted/rectifier_core.spice build/extracted/rectifier_core_fingers.spice
	python3 layout/wells.py junctions --form capacitors build/layout/rectifier_core.wells \
	    build/extracted/rectifier_core_fingers.spice $@
	python3 layout/wells.py junctions --form devices build/layout/rectifier_core.wells \
	    build/extracted/rectifier_core_fingers.spice build/extracted/rectifier_core_junctions.spice

# Labelled overview and a zoom of the CCR and LCPp level 1, drawn over KLayout's pictures
layout-image: build/layout/rectifier_core.gds $(VENV)/.plots
	klayout -zz -rd gds=$< -rd out=build/layout/render -rd width=1400 -rd zoom_width=1400 -r layout/render.py
	$(PYTHON) layout/annotate.py build/layout/render --source $< \
	    --overview doc/rectifier_core_layout.png --zoom doc/rectifier_core_zoom.png

# BENCHES WHILE DESIGNING
startup: netlist extract
	$(SIGNOFF) sim $(CONFIG) startup --corner $(CORNER)

onset efficiency: netlist extract
	$(SIGNOFF) sim $(CONFIG) onset --corner $(CORNER)

# RUNS OUTSIDE CI
onset-rate: netlist extract
	$(SIGNOFF) sim $(CONFIG) onset --corner $(CORNER) --at slow_rate=100 --out build/signoff/onset_rate

crossings: netlist extract
	$(SIGNOFF) sim benches/crossings.toml startup settle --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	    --out build/signoff/crossings

# A high-range carrier lost for 10 to 30 us and restored at once or over 5 us
crossing-losses: netlist extract
	$(SIGNOFF) sim benches/crossings.toml loss --corner ss_hot,ff_cold --samples 0 -j $(JOBS) \
	    --at gap=10e-6,15e-6,20e-6,25e-6,30e-6 --at ramp=10e-9,5e-6 --out build/signoff/crossings_loss

envelopes: netlist extract
	$(SIGNOFF) sim benches/crossings.toml envelope --corner tt,ss_cold -j $(JOBS) --out build/signoff/envelope_low
	$(SIGNOFF) sim benches/crossings.toml envelope --corner tt,ss_cold -j $(JOBS) --at range_high=1 \
	    --out build/signoff/envelope_high

# The slow rise alone, each run cut short soon after pgood first rises
envelope-rise: netlist extract
	$(SIGNOFF) sim benches/crossings.toml envelope --corner tt -j $(JOBS) --at stop=260e-6 \
	    --out build/signoff/envelope_rise_low
	$(SIGNOFF) sim benches/crossings.toml envelope --corner tt -j $(JOBS) --at range_high=1 --at stop=200e-6 \
	    --out build/signoff/envelope_rise_high

envelope-plots: $(VENV)/.plots
	$(PYTHON) runs/plot_envelopes.py --out runs/envelopes build/signoff/envelope_low build/signoff/envelope_high

# BENCHES ON THE CORE WITH ITS JUNCTION DEVICES
# signoff can't simulate the kit's junction devices in the drawn core (see the extract rule), so
# benches/char/core.sp and benches/char/substrate.sp run here in ngspice at CORNER (tt, ss_cold or
# ff_hot). NETLIST=merged runs them on the netlist that signoff simulates.
NETLIST ?= junctions
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
CHAR_tt := mos_tt res_typ cap_typ hbt_typ dio_tt 37
CHAR_ss_cold := mos_ss res_wcs cap_wcs hbt_wcs dio_ss 0
CHAR_ff_hot := mos_ff res_bcs cap_bcs hbt_bcs dio_ff 70
PARAMS := carrier_hz=10e6 coil_l=1e-6 coil_q=20 amp_low=0.35 amp_high=0.70 iload=5e-6

char-core char-substrate: char-%: netlist extract
	@test -n "$(CHAR_$(CORNER))" || { echo "no corner $(CORNER) for hand runs"; exit 1; }
	@mkdir -p build/char/$*_$(NETLIST)_$(CORNER)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/char/$*_$(NETLIST)_$(CORNER)/
	set -- $(CHAR_$(CORNER)); { echo "* benches/char/$*.sp on the $(NETLIST) core at $(CORNER)"; \
	    for lib in MOSlv:$$1 MOShv:$$1 RES:$$2 CAP:$$3 HBT:$$4 DIO:$$5; do \
	        echo ".lib $(MODELS)/corner$${lib%%:*}.lib $${lib#*:}"; done; \
	    echo ".temp $$6"; echo ".param vdd=1.0 $(PARAMS)"; \
	    echo ".include $(CURDIR)/build/extracted/rectifier_core_$(NETLIST).spice"; \
	    for cell in $(SIMULATED); do echo ".include $(CURDIR)/$$cell"; done; \
	    sed 's|\$$ROOT|$(CURDIR)|g' benches/char/$*.sp; } > build/char/$*_$(NETLIST)_$(CORNER)/top.sp
	cd build/char/$*_$(NETLIST)_$(CORNER) && PDK=ihp-sg13g2 ngspice -b top.sp > log.txt 2>&1
	@grep -E '^[a-z_0-9]+ = ' build/char/$*_$(NETLIST)_$(CORNER)/log.txt

# TESTS
unit: setup
	$(PYTHON) -m pytest -q tests

signoff: netlist
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"; cat signoff/pending

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations and the unit tests run side by side, because the drawn
# core's own run is one onset simulation and its layout checks, which would
# otherwise wait for the whole of beiloft. It gets one core beside beiloft's.
CORES ?= $(shell nproc)

test: netlist layout check-wells check-isolbox check-mim extract setup pending
	@mkdir -p build/ci && rm -f build/ci/*.status build/ci/*.log
	@( $(PYTHON) -m pytest -q tests > build/ci/unit.log 2>&1; echo $$? > build/ci/unit.status ) & \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    if [ $$name = beiloft ]; then cores=$(CORES); else cores=1; fi; \
	    ( $(SIGNOFF) run -j $$cores $$config > build/ci/$$name.log 2>&1; \
	      echo $$? > build/ci/$$name.status ) & \
	done; wait
	@echo "== unit tests"; cat build/ci/unit.log
	@status=0; [ "$$(cat build/ci/unit.status)" = 0 ] || status=1; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/ci/$$name.log; \
	    [ "$$(cat build/ci/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

clean:
	rm -rf build
