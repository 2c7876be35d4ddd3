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

.PHONY: system check test

# system testbench at the typical corner
system: rtl
	signoff sim signoff/mira.toml system --corner typical

test: rtl
	python3 -m pytest -q tests

check: test
	signoff run signoff/mira.toml

.PHONY: mismatch

MISMATCH_SAMPLES ?= 100
MISMATCH_CORNERS ?= typical slow_cold
JOBS ?= 2
SEARCH_RUNS := build/signoff/mira.sim.dcsearch/spec/dcsearch

# trim search over fixed mismatch seeds, outside CI
# a failing seed is a result here, so the summary runs whatever signoff returns
mismatch: rtl
	mkdir -p build/mismatch
	for corner in $(MISMATCH_CORNERS); do \
		signoff sim signoff/mira.toml dcsearch --corner $$corner --samples $(MISMATCH_SAMPLES) -j $(JOBS) > build/mismatch/$$corner.log 2>&1; \
		python3 benches/mismatch.py $(SEARCH_RUNS) $$corner $(MISMATCH_SAMPLES) > build/mismatch/$$corner.txt || exit 1; \
		cat build/mismatch/$$corner.txt; \
	done
