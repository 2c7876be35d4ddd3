IVERILOG ?= iverilog
IVERILOG_FLAGS ?= -g2012 -Wall

BUILD ?= build
RTL_BUILD := $(BUILD)/rtl

CAL_SOURCES := rtl/mira_cal.sv
CAL_VVP := $(RTL_BUILD)/mira_cal.vvp
CAL_COSIM := $(RTL_BUILD)/cal_cosim.inc

.PHONY: rtl clean

.DEFAULT_GOAL := system

rtl: $(CAL_VVP) $(CAL_COSIM)

$(CAL_VVP): $(CAL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -o $@ $(CAL_SOURCES)

# decks run in other folders, so the vvp path must be absolute
$(CAL_COSIM): benches/cal_cosim.inc.in $(CAL_VVP)
	printf '* made by make rtl from benches/cal_cosim.inc.in, edit the template instead\n' > $@.tmp
	sed -e 's|@MIRA_CAL_VVP@|$(abspath $(CAL_VVP))|g' $< >> $@.tmp
	mv $@.tmp $@

$(RTL_BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)

.PHONY: layout layout-png

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CORE_GDS := $(BUILD)/layout/mira_core.gds
CORE_FLAT := $(BUILD)/layout/mira_core_flat.spice
CORE_NETLIST := $(BUILD)/layout/mira_core.spice

# magic stays at its prompt after a script error, so stdin is closed and its output checked
layout:
	mkdir -p $(BUILD)/layout
	rm -f $(CORE_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mira_core.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	test -s $(CORE_GDS) || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(CORE_GDS)
	rm -f $(CORE_FLAT) $(CORE_NETLIST)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > $(BUILD)/layout/extract.log 2>&1
	test -s $(CORE_FLAT) || { tail -20 $(BUILD)/layout/extract.log; exit 1; }
	$(PYTHON_EXE) layout/extnetlist.py $(CORE_FLAT) ip/core.spice $(CORE_NETLIST)

layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py $(CORE_GDS) doc/mira_core_layout.png

.PHONY: model

MODEL_OSDI := $(BUILD)/model/mira_model.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): ip/mira_model.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

.PHONY: system check test

# system testbench at the typical corner
system: rtl layout
	signoff sim signoff/mira.toml system --corner typical

test: rtl model
	python3 -m pytest -q tests

# every configuration in signoff/, each run whole even when one before it fails
check: test layout
	status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; \
	echo "signoff/pending, the rows still open:"; \
	if grep -q . signoff/pending; then cat signoff/pending; else echo "(none)"; fi; \
	exit $$status

.PHONY: flow

# stock OpenROAD flow for mira_cal, outputs in build/flow
flow:
	python3 benches/flow.py

.PHONY: crossings

CROSSING_CORNERS := fast_hot_low fast_cold_high slow_cold_bcs fast_hot_wcs
CROSSING_BENCHES := trim loop noise comp comp_noise

# each block's shortest testbench at the crossings of the specification's ranges,
# run once outside CI, with a log a run in build/crossings
crossings:
	mkdir -p $(BUILD)/crossings
	failed=0; \
	for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			log=$(BUILD)/crossings/$$corner.$$bench.log; \
			signoff sim benches/crossings.toml $$bench --corner $$corner -j 2 > $$log 2>&1 || failed=1; \
			grep -v '^Not a sign-off' $$log; \
		done; \
	done; \
	exit $$failed

.PHONY: mismatch

MISMATCH_SAMPLES ?= 100
MISMATCH_CORNERS ?= typical slow_cold
JOBS ?= 2
MISMATCH_FLAGS ?=
SEARCH_RUNS := build/signoff/mira.sim.dcsearch/spec/dcsearch

# trim search over fixed mismatch seeds, outside CI
# a failing seed is a result here, so the summary runs whatever signoff returns
mismatch: rtl
	mkdir -p build/mismatch
	for corner in $(MISMATCH_CORNERS); do \
		signoff sim signoff/mira.toml dcsearch --corner $$corner --samples $(MISMATCH_SAMPLES) -j $(JOBS) $(MISMATCH_FLAGS) > build/mismatch/$$corner.log 2>&1; \
		python3 benches/mismatch.py $(SEARCH_RUNS) $$corner $(MISMATCH_SAMPLES) > build/mismatch/$$corner.txt || exit 1; \
		cat build/mismatch/$$corner.txt; \
	done

.PHONY: plots

# each datasheet curve as BENCH:CORNER, corners separated by commas; the burst of
# conversions is shown at the corner where the kick testbench's bit-window deviation
# is largest, the rejection at typical and at the corner of its lowest figure
PLOT_RUNS := system:typical kick:slow_hot model:typical enob:typical loop:typical noise:typical trimcurve:typical psr:typical,slow_hot track:typical
PLOT_JOBS ?= 4

# datasheet curves, each bench in its own folder under build/plots
plots: rtl model layout
	mkdir -p $(BUILD)/plots
	for run in $(PLOT_RUNS); do \
		bench=$${run%%:*}; corner=$${run#*:}; \
		signoff sim doc/plots.toml $$bench --corner $$corner -j $(PLOT_JOBS) --out $(BUILD)/plots/$$bench > $(BUILD)/plots/$$bench.log 2>&1 \
			|| { tail -20 $(BUILD)/plots/$$bench.log; exit 1; }; \
	done
	python3 doc/plots.py $(BUILD)/plots doc $(PLOT_RUNS)

.PHONY: wiring

WIRING_CORNERS ?= typical slow_cold slow_hot fast_hot

# error before trim with the core's wiring resistance extracted, outside CI
wiring: rtl layout
	mkdir -p $(BUILD)/wiring
	for corner in $(WIRING_CORNERS); do \
		signoff sim doc/wiring.toml wiring --corner $$corner --out $(BUILD)/wiring/$$corner > $(BUILD)/wiring/$$corner.log 2>&1 \
			|| { tail -20 $(BUILD)/wiring/$$corner.log; exit 1; }; \
		grep "^wiring " $(BUILD)/wiring/$$corner.log; \
	done
