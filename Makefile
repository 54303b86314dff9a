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

.PHONY: all generated netlists layout layout-png main test unit signoff sweep-corners sweep-mismatch sweep-cmp clean

all: netlists layout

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
# Layout
# ==============================================================================

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/comppair.mag

build/layout/comppair.mag: layout/comppair_layout.py
	@mkdir -p $(dir $@)
	cd $(dir $@) && $(PYTHON) $(CURDIR)/$< comppair > comppair.tcl
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) comppair.tcl > magic.log 2>&1
	@grep -qi 'error' $(dir $@)magic.log && { cat $(dir $@)magic.log; rm -f $@; exit 1; } || true
	@test -s $@

build/layout/comppair.gds: build/layout/comppair.mag
	cd $(dir $@) && printf 'load comppair\ngds write comppair.gds\nquit -noprompt\n' > gds.tcl
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) gds.tcl > gds.log 2>&1
	@test -s $@

# KLayout's Python module draws the picture
layout-png: build/layout/comppair.gds
	$${PYTHON_EXE:-python3} layout/plot_layout.py $< doc/img/comppair_layout.png --width 900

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

signoff: netlists layout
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

clean:
	rm -rf build
