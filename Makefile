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

.PHONY: all generated netlists layout layout-png main test unit signoff cpu-table sweep-corners sweep-mismatch sweep-cmp compare-step calibration-sweep supply-table crossings params-sign params-search params-plots params-sampling model-plots model-lint cal-tb cal-flow clean

all: netlists layout

# ==============================================================================
# Netlists
# ==============================================================================

netlists: $(NETLISTS)

# Schematics typed out by their generators
generated: cells/sarreg.sch cells/cdac.sch cells/comppair.sch
	cd cells/gates && $(PYTHON) gates.py

# Runs started together need the memory undo buffer and an existing ~/.xschem.
build/netlists/%.spice: cells/%.sch $(wildcard cells/*.sch cells/gates/*.sch cells/gates/*.sym cells/*.sym)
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

layout: build/layout/comppair.mag build/layout/comppair_merged.spice

build/layout/comppair.mag: layout/comppair_layout.py
	@mkdir -p $(dir $@)
	cd $(dir $@) && $(PYTHON) $(CURDIR)/$< comppair > comppair.tcl
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) comppair.tcl > magic.log 2>&1
	@grep -qi 'error' $(dir $@)magic.log && { cat $(dir $@)magic.log; rm -f $@; exit 1; } || true
	@test -s $@

# The netlist that every bench simulates: Magic's capacitance-only extraction
# with the parallel units of each trim bit merged (layout/extract_merged.py)
build/layout/comppair_merged.spice: build/layout/comppair.mag build/netlists/comppair.spice layout/extract_merged.py
	$(PYTHON) layout/extract_merged.py build/layout/comppair.mag build/netlists/comppair.spice $@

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

# A four-conversion ramp at CORNER. Each code is printed when its conversion
# ends, from the run's log, and then the figures, the plots and the paths.
MAIN_OUT := build/main
MAIN_RUN := $(MAIN_OUT)/spec/ramp4/$(CORNER)

MAIN_TITLE = ramp4, $(CORNER), extracted comppair with schematic blocks, $(shell date -u +%F)

main: netlists layout
	$(PYTHON) measure/follow.py --log $(MAIN_RUN)/run.log --match '^conversion ' --least 4 -- \
	  signoff sim benches/main.toml ramp4 --corner $(CORNER) --out $(MAIN_OUT) -j 1
	$(PYTHON) measure/plot_codes.py $(MAIN_RUN) $(MAIN_OUT)/ramp4_codes_$(CORNER).png "$(MAIN_TITLE)"
	$(PYTHON) measure/plot_conversion.py $(MAIN_RUN) $(MAIN_OUT)/ramp4_conversion_$(CORNER).png 2 "$(MAIN_TITLE)"
	@echo "written: $(MAIN_RUN)/run.sp, run.log, codes.csv and ramp.txt"
	@echo "written: $(MAIN_OUT)/ramp4_codes_$(CORNER).png, $(MAIN_OUT)/ramp4_conversion_$(CORNER).png"

# What CI runs: the measurement tests, then the whole sign-off of every configuration
test: unit signoff

unit: netlists layout
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=$$?; done; exit $$status

# Run time of every bench of the last sign-offs; TIMES names the output of the
# shell's times at the end of .ci/run
cpu-table:
	$(PYTHON) measure/cpu_table.py build/signoff/beisar build/signoff/comppair $(if $(TIMES),--times $(TIMES))

# ==============================================================================
# Longer sweeps
# ==============================================================================

sweep-corners: netlists
	signoff sim $(CONFIG) ramp5 ramp1 --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_125C

sweep-mismatch: netlists
	signoff sim $(CONFIG) ramp5mm --corner ss_1v62_m40C

sweep-cmp: netlists
	signoff sim $(CONFIG) cmp --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_125C

# Comparator runs of the document Recorded runs. They simulate the schematic pair,
# and RUNS_NETLIST= (empty) selects the extracted pair after make layout.
RUNS_CONFIG  := runs/runs.toml
RUNS_NETLIST ?= --schematic

.PHONY: hold-trim cmp-burst calibration-sweep-mismatch cal-cosim

hold-trim: netlists
	signoff sim $(RUNS_CONFIG) holdtrim --corner tt_1v80_27C,ss_1v62_27C $(RUNS_NETLIST) --samples 0 --out build/runs/holdtrim_nominal -j 2
	signoff sim $(RUNS_CONFIG) holdtrim --corner tt_1v80_27C,ss_1v62_27C $(RUNS_NETLIST) --samples 5 --out build/runs/holdtrim -j 2

cmp-burst: netlists
	signoff sim $(RUNS_CONFIG) burst --corner tt_1v80_27C,ss_1v62_m40C $(RUNS_NETLIST) --samples 0 --out build/runs/burst -j 2

# One run a seed holds the input at -1.2, 0 and +1.2 V in turn, so the three
# searches share the sample's mismatch.
calibration-sweep-mismatch: netlists
	signoff sim $(RUNS_CONFIG) calsweep --corner ss_1v62_m40C $(RUNS_NETLIST) --samples 0 --out build/runs/calsweep_nominal -j 2
	signoff sim $(RUNS_CONFIG) calsweep --corner ss_1v62_m40C $(RUNS_NETLIST) --samples 3 --out build/runs/calsweep -j 2

# ==============================================================================
# Step comparison and calibration sweep
# ==============================================================================
# The six-conversion ramp with the benches' own step limit must give exactly
# the codes of a run limited to 0.05 ns, at the typical and the slow corner.

STEP_CORNERS := tt_1v80_27C ss_1v62_m40C

compare-step: netlists
	@status=0; for corner in $(STEP_CORNERS); do \
	  signoff sim benches/compare.toml ramp6 --corner $$corner --out build/step/deck_$$corner -j 1 || status=1; \
	  signoff sim benches/compare.toml ramp6 --corner $$corner --at step_limit=0.05n --out build/step/fine_$$corner -j 1 || status=1; \
	  deck=$$(ls build/step/deck_$$corner/spec/ramp6/*/codes.csv 2>/dev/null); \
	  fine=$$(ls build/step/fine_$$corner/spec/ramp6/*/codes.csv 2>/dev/null); \
	  if [ -z "$$deck" ] || [ -z "$$fine" ] || [ $$(wc -l < $$deck) -ne 7 ] || [ $$(wc -l < $$fine) -ne 7 ]; then \
	    echo "$$corner: a run left no codes"; status=1; continue; fi; \
	  if diff <(cut -d, -f2 $$deck) <(cut -d, -f2 $$fine) >/dev/null; then \
	    echo "$$corner: codes equal:" $$(tail -n +2 $$deck | cut -d, -f2); \
	  else echo "$$corner: codes differ"; paste -d' ' <(cut -d, -f2 $$deck) <(cut -d, -f2 $$fine); status=1; fi; \
	done; exit $$status

# beisar_cal through d_cosim on the converter with the drawn pair, two seeds at
# the slow corner (Recorded runs, section 2). Each takes over an hour.
cal-cosim: netlists layout
	mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/calcosim.vvp benches/calcosim_top.sv rtl/beisar_cal.sv
	signoff sim $(RUNS_CONFIG) calcosim --corner ss_1v62_m40C --samples 2 --out build/cosim/run -j 2

# The trim search of ramp5mm at the slow corner, with the input held at -1.2, 0
# and +1.2 V; both trim codes must agree within one step. signoff sim takes no
# single sample, so this runs without mismatch.

calibration-sweep: netlists
	@rm -f build/calsweep/codes.txt; status=0; \
	signoff sim benches/compare.toml calsweep --corner ss_1v62_m40C --at cal_fixed=-1.2,0,1.2 --out build/calsweep -j 3 || status=1; \
	for level in -1.2 0 1.2; do \
	  log=$$(ls build/calsweep/spec/calsweep/ss_1v62_m40C_cal_fixed_$$level*/run.log 2>/dev/null | head -1); \
	  codes=$$(awk '$$1 ~ /^(code_a|code_b|cal_missed)$$/ && $$2 == "=" {printf "%d ", $$3}' $$log 2>/dev/null); \
	  echo "$$level V: code_a code_b cal_missed = $$codes"; echo "$$codes" >> build/calsweep/codes.txt; \
	done; \
	awk 'NF != 3 {bad = 1} NF == 3 {if (NR == 1 || $$1 < la) la = $$1; if (NR == 1 || $$1 > ha) ha = $$1; \
	  if (NR == 1 || $$2 < lb) lb = $$2; if (NR == 1 || $$2 > hb) hb = $$2; if ($$3 != 0) bad = 1} \
	  END {if (bad || NR != 3 || ha - la > 1 || hb - lb > 1) {print "trims disagree, or a run failed"; exit 1} \
	  print "trims agree within one step"}' build/calsweep/codes.txt || status=1; \
	exit $$status

# Supply current of each block at tt, 5 MS/s and 1 MS/s
supply-table: netlists build/supply/beisar_core_probed.spice
	@status=0; for bench in supply5 supply1; do \
	  signoff sim benches/supply.toml $$bench --corner tt_1v80_27C --out build/supply/$$bench -j 1 || status=1; \
	done; exit $$status

build/supply/beisar_core_probed.spice: cells/beisar_core.spice benches/supply_core.py
	mkdir -p build/supply
	$(PYTHON) benches/supply_core.py $< > $@

# ==============================================================================
# Crossing corners
# ==============================================================================
# Block benches at the crossing corners, then the 5 MS/s ramp where the
# passives cross the transistors. The skewed corners run the benches of the
# ratioed circuits (trip, cmp) and the ramp. The configuration is outside
# signoff/ so that CI does not run it.
CROSSING_CONFIG  := crossings/crossings.toml
CROSSING_CORNERS := ss_1v62_m40C_typ,ff_1v62_125C_typ,ss_1v62_125C_typ,ff_1v98_m40C_high,ss_1v62_m40C_low
SKEWED_CORNERS   := sf_1v62_m40C,fs_1v62_m40C,sf_1v98_125C,fs_1v98_125C
CROSSING_BENCHES := ron cdac calshort trip outreg cmp
SKEWED_BENCHES   := trip cmp

crossings: netlists layout
	@mkdir -p build/crossings
	@set -o pipefail; status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSING_CONFIG) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 3 \
	    | tee build/crossings/$$bench.txt || status=1; done; \
	for bench in $(SKEWED_BENCHES); do \
	  signoff sim $(CROSSING_CONFIG) $$bench --corner $(SKEWED_CORNERS) --samples 0 -j 4 \
	    | tee build/crossings/$${bench}_skewed.txt || status=1; done; \
	signoff sim $(CROSSING_CONFIG) ramp5 --corner ff_1v98_m40C_high,ss_1v62_m40C_low,$(SKEWED_CORNERS) -j 3 \
	  | tee build/crossings/ramp5.txt || status=1; exit $$status

# ==============================================================================
# Model parameters
# ==============================================================================
# The parameter file against the cmp bench at one corner, without mismatch:
# both comparators' trips at code 32 and the trim span must agree.

PARAMS_CORNER ?= tt_1v80_27C
PARAMS_RUNS   := build/params

params-sign: netlists layout
	signoff sim $(CONFIG) cmp --corner $(PARAMS_CORNER) --samples 0 --out $(PARAMS_RUNS)/cmp -j 1
	signoff sim $(PLOTS_CONFIG) params --corner $(PARAMS_CORNER) --samples 0 --out $(PARAMS_RUNS)/params -j 1
	$(PYTHON) model/model_params.py --check-cmp $(PARAMS_RUNS)/cmp/spec/cmp/$(PARAMS_CORNER)/run.log \
	  $(PARAMS_RUNS)/params/spec/params/$(PARAMS_CORNER)/params.txt

# ramp5mm's trim search against the parameter runs of the same samples: the
# trip of each file must cross zero within a tenth of a step of the interval
# from the code found to the next one.

SEARCH_CORNER ?= ss_1v62_m40C

params-search: netlists layout
	signoff sim $(CONFIG) ramp5mm --corner $(SEARCH_CORNER) --samples 2 --out $(PARAMS_RUNS)/ramp5mm -j 2
	signoff sim $(PLOTS_CONFIG) params --corner $(SEARCH_CORNER) --samples 2 --out $(PARAMS_RUNS)/search -j 2
	@status=0; for sample in 1 2; do \
	  $(PYTHON) model/model_params.py --check-search \
	    $(PARAMS_RUNS)/ramp5mm/spec/ramp5mm/$(SEARCH_CORNER)_sample_$$sample/run.log \
	    $(PARAMS_RUNS)/search/spec/params/$(SEARCH_CORNER)_sample_$$sample/params.txt || status=1; \
	done; exit $$status

# Decision time against overdrive at ss and tt, and the trim transfer at the
# three corners, both on the extracted pair, for the datasheet
PLOTS_CONFIG := model/params/plots.toml

params-plots: netlists layout
	signoff sim $(PLOTS_CONFIG) decision_sweep --corner ss_1v62_m40C,tt_1v80_27C --samples 0 --out $(PARAMS_RUNS)/plots -j 2
	signoff sim $(PLOTS_CONFIG) trim_sweep --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_125C --samples 0 --out $(PARAMS_RUNS)/trim -j 2
	$(PYTHON) measure/plot_params.py decision $(PARAMS_RUNS)/plots doc/img/decision_time.png ss_1v62_m40C tt_1v80_27C
	$(PYTHON) measure/plot_params.py trim $(PARAMS_RUNS)/trim doc/img/trim_transfer.png

# Sampling gain and the plate that a bit-9 step sees, both comparators in reset
params-sampling: netlists layout
	signoff sim $(PLOTS_CONFIG) sampling --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_125C --samples 0 --out $(PARAMS_RUNS)/sampling -j 2

# ==============================================================================
# Calibration logic
# ==============================================================================
# The self-checking bench on the model after the parameter runs of each
# corner, and the ORFS flow with its slack at the slow and fast corners

cal-tb: netlists layout
	signoff sim $(CONFIG) cal_tb --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_125C -j 2

cal-flow:
	signoff sim $(CONFIG) cal_flow --corner tt_1v80_27C -j 2

# ==============================================================================
# Real-number model
# ==============================================================================
# The plots take the parameter file of the model bench's nominal run at tt, then run
# the model again with a sine histogram of HISTOGRAM samples. MODEL_PARAMS=FILE
# uses another parameter file and skips the bench run.

MODEL_RUN    := build/signoff/beisar.sim.model/spec/model/tt_1v80_27C
MODEL_PARAMS ?=
HISTOGRAM    ?= 131072

model-plots: netlists
	$(if $(MODEL_PARAMS),,signoff sim $(CONFIG) model --corner tt_1v80_27C --samples 0)
	$(PYTHON) benches/model.py --folder build/model_plots --histogram $(HISTOGRAM) \
	  --params $(or $(MODEL_PARAMS),$(MODEL_RUN)/params.txt)
	$(PYTHON) measure/plot_model.py build/model_plots doc/img --cycles 4091 \
	  --title "model, tt_1v80_27C, $(or $(MODEL_PARAMS),parameters of the model bench at tt)"

# Verilator reads the model as well as Icarus
model-lint:
	verilator --lint-only --timing --no-sched-zero-delay model/beisar_model.sv

clean:
	rm -rf build
