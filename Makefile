# ------------------------------------------------------------------------------
# Makefile  netlists, benches and tests of BEISAR
# ------------------------------------------------------------------------------

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := cells/xschemrc
PYTHON    ?= python3
CONFIG    := signoff/beisar.toml
CORNER    ?= tt_1v80_27C

LEAVES    := bootsw calshort cdac comppair clkgen sarreg outreg
NETLISTS  := $(LEAVES:%=build/netlists/%.spice)

.PHONY: all generated netlists main test unit signoff sweep-corners sweep-mismatch sweep-cmp crossings clean

all: netlists

# ==============================================================================
# Netlists
# ==============================================================================

netlists: $(NETLISTS)

# Schematics typed out by their generators
generated: cells/sarreg.sch cells/cdac.sch cells/comppair.sch
	cd cells/gates && $(PYTHON) gates.py

# Runs started together need the memory undo buffer and an existing ~/.xschem.
build/netlists/%.spice: cells/%.sch $(wildcard cells/gates/*.sch cells/gates/*.sym cells/*.sym)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(dir $@) -N $(notdir $@) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

cells/comppair.sch: cells/comppair_sch.py
	$(PYTHON) $< > $@

cells/sarreg.sch: cells/sarreg_sch.py
	$(PYTHON) $< > $@

cells/cdac.sch: cells/cdac_sch.py
	$(PYTHON) $< > $@

# ==============================================================================
# Main job and tests
# ==============================================================================

RUN := build/signoff/beisar.sim.ramp5/spec/ramp5/$(CORNER)

main: netlists
	signoff sim $(CONFIG) ramp5 --corner $(CORNER)
	cat $(RUN)/codes.csv
	$(PYTHON) measure/plot_codes.py $(RUN) build/ramp5_codes_$(CORNER).png
	$(PYTHON) measure/plot_conversion.py $(RUN) build/ramp5_conversion_$(CORNER).png

# What CI runs: the measurement tests, then the whole sign-off of every configuration
test: unit signoff

unit: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=$$?; done; exit $$status

# ==============================================================================
# Longer sweeps
# ==============================================================================

sweep-corners: netlists
	signoff sim $(CONFIG) ramp5 ramp1 --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_125C

sweep-mismatch: netlists
	signoff sim $(CONFIG) ramp5mm --corner ss_1v62_m40C

sweep-cmp: netlists
	signoff sim $(CONFIG) cmp --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_125C

# Block benches at the crossing corners, then the 5 MS/s ramp where the
# passives cross the transistors. The configuration is outside signoff/ so that
# CI does not run it.
CROSSING_CONFIG  := crossings/crossings.toml
CROSSING_CORNERS := ss_1v62_m40C_typ,ff_1v62_125C_typ,ss_1v62_125C_typ,ff_1v98_m40C_high,ss_1v62_m40C_low
CROSSING_BENCHES := ron cdac calshort trip outreg cmp

crossings: netlists
	@mkdir -p build/crossings
	@set -o pipefail; status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSING_CONFIG) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 3 \
	    | tee build/crossings/$$bench.txt || status=1; done; \
	signoff sim $(CROSSING_CONFIG) ramp5 --corner ff_1v98_m40C_high,ss_1v62_m40C_low -j 2 \
	  | tee build/crossings/ramp5.txt || status=1; exit $$status

clean:
	rm -rf build
