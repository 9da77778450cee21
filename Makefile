# =============================================================================
# Makefile
# gist-floor flow, one target per stage and per cell
# =============================================================================

TCLSH     ?= tclsh
export PDK_ROOT ?= /opt/pdk
BUILD     ?= build
JOBS      ?=
CONFIG    ?= config/default.tcl
GF         = $(TCLSH) bin/gist-floor
GF_FLAGS   = -config $(CONFIG) -build $(BUILD) $(if $(JOBS),-jobs $(JOBS))
FULL      ?=
FULL_FLAG  = $(if $(FULL),-full 1)

CELLS        := $(shell $(GF) config -config $(CONFIG) -key cells)
ANCHOR_CELLS := $(shell $(GF) config -config $(CONFIG) -key anchor_cells)
NOMINAL_LIB   = $(BUILD)/lib/nominal/gist_floor_tt_1p20V_25C.lib
SAMPLE_LIB    = doc/liberty/gist_floor_tt_1p20V_25C.lib

.PHONY: all setup flow kit function extract predict chains model check full anchor lib nt design design-nt report sample test signoff clean
.DELETE_ON_ERROR:

# The flow runs in a second make, so that the cell list is read after set-up.
all: setup
	$(MAKE) flow

flow: design nt design-nt report

# ---- set-up ------------------------------------------------------------------
# Tcl, tcllib and gnuplot come from Debian's packages; ngspice, Yosys,
# OpenSTA, signoff and the kit are the machine's own.
setup:
	@if ! echo 'package require sha256; package require tcltest' | $(TCLSH) >/dev/null 2>&1; then \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl tcllib; \
	fi
	@if ! command -v gnuplot >/dev/null; then \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; \
	fi
	@for tool in $(TCLSH) ngspice yosys sta sha256sum gnuplot; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "missing kit: $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2"; exit 1; }

# ---- stages ------------------------------------------------------------------

kit: $(BUILD)/kit/cells.tcl
$(BUILD)/kit/cells.tcl: $(CONFIG) lib/kit/kit.tcl
	$(GF) kit $(GF_FLAGS)

function: $(BUILD)/function/.done
$(BUILD)/function/.done: $(BUILD)/kit/cells.tcl decks/function.sp.tpl lib/extract/function.tcl lib/extract/logic.tcl
	$(GF) function $(GF_FLAGS)
	touch $@

extract: $(foreach cell,$(CELLS),$(BUILD)/extract/$(cell).tcl)
$(BUILD)/extract/%.tcl: $(BUILD)/function/.done decks/stage.sp.tpl decks/transfer.sp.tpl \
		lib/extract/stages.tcl lib/extract/fit.tcl lib/extract/curve.tcl lib/extract/extract.tcl \
		lib/variation/sigma.tcl
	$(GF) extract -cell $* $(GF_FLAGS)

predict: $(BUILD)/vddmin/predict.tcl
$(BUILD)/vddmin/predict.tcl: $(foreach cell,$(CELLS),$(BUILD)/extract/$(cell).tcl) \
		lib/variation/sigma.tcl lib/vddmin/normal.tcl lib/vddmin/predict.tcl
	$(GF) predict $(GF_FLAGS) $(FULL_FLAG)

# The chain study reads the predictions for the top of its sweep; the check
# reads the training rows of the study for the calibrated intercept.
chains: $(BUILD)/mc/chains.tcl
$(BUILD)/mc/chains.tcl: $(BUILD)/vddmin/predict.tcl decks/chains.sp.tpl decks/chains_ramp.sp.tpl lib/vddmin/chains.tcl
	$(GF) chains $(GF_FLAGS) $(FULL_FLAG)

# Model chains search the supplies of the chain study's sweep, whose top the
# predictions set; they run no ngspice deck.
model: $(BUILD)/vddmin/model.tcl
$(BUILD)/vddmin/model.tcl: $(BUILD)/vddmin/predict.tcl lib/vddmin/model.tcl
	$(GF) model $(GF_FLAGS) $(FULL_FLAG)

check: $(BUILD)/vddmin/check.tcl
$(BUILD)/vddmin/check.tcl: $(BUILD)/mc/chains.tcl $(BUILD)/vddmin/model.tcl lib/vddmin/check.tcl
	$(GF) check $(GF_FLAGS) $(FULL_FLAG)

# Lengths 243 and 729 and every chain kind, outside CI, in a build of its own.
full: setup
	$(MAKE) FULL=1 BUILD=$(BUILD)/full flow

anchor: $(foreach cell,$(ANCHOR_CELLS),$(BUILD)/anchor/$(cell).tcl)
$(BUILD)/anchor/%.tcl: $(BUILD)/function/.done decks/anchor.sp.tpl lib/timing/anchor.tcl
	$(GF) anchor -cell $* $(GF_FLAGS)

# The merged library is the header, every cell file and the closing brace.
lib: $(NOMINAL_LIB)
$(NOMINAL_LIB): $(foreach cell,$(ANCHOR_CELLS),$(BUILD)/anchor/$(cell).tcl) lib/liberty/writer.tcl
	$(GF) liberty -corner nominal $(GF_FLAGS)
	{ cat $(BUILD)/lib/nominal/header.lib; \
	  find $(BUILD)/lib/nominal/cells -name '*.lib' | sort | xargs -r cat; \
	  echo "}"; } > $@

# The near-threshold stage sets its supply by the rule, writes its library
# and the sign-off configuration that signoff/near_threshold.toml must equal.
nt: $(BUILD)/nt/results.tcl
$(BUILD)/nt/results.tcl: $(foreach cell,$(ANCHOR_CELLS),$(BUILD)/anchor/$(cell).tcl) \
		$(BUILD)/vddmin/predict.tcl $(BUILD)/vddmin/model.tcl decks/grid.sp.tpl \
		lib/nt/supply.tcl lib/nt/grid.tcl lib/nt/emodel.tcl lib/nt/tables.tcl lib/nt/stage.tcl lib/nt/pool.tcl \
		lib/nt/nodes.tcl lib/nt/devices.tcl decks/device.sp.tpl decks/capacitance.sp.tpl
	$(GF) nt $(GF_FLAGS) $(FULL_FLAG)

DESIGN_FILES = designs/adder4.v sta/timing.tcl sta/map.ys.tpl lib/design/design.tcl

design: $(BUILD)/design/nominal/result.tcl
$(BUILD)/design/nominal/result.tcl: $(NOMINAL_LIB) $(DESIGN_FILES)
	$(GF) design -corner nominal $(GF_FLAGS)

# The near-threshold stage writes the library and the k_grid that scales the
# design's input slew.
design-nt: $(BUILD)/design/near_threshold/result.tcl
$(BUILD)/design/near_threshold/result.tcl: $(BUILD)/nt/results.tcl $(DESIGN_FILES)
	$(GF) design -corner near_threshold $(GF_FLAGS)

report: $(BUILD)/report/results.md
$(BUILD)/report/results.md: $(NOMINAL_LIB) $(foreach cell,$(CELLS),$(BUILD)/extract/$(cell).tcl) \
		$(BUILD)/vddmin/predict.tcl $(BUILD)/vddmin/model.tcl $(BUILD)/vddmin/check.tcl \
		$(BUILD)/design/nominal/result.tcl $(BUILD)/design/near_threshold/result.tcl $(BUILD)/nt/results.tcl \
		lib/report/results.tcl lib/report/extraction.tcl lib/report/vddmin.tcl lib/report/chains.tcl
	$(GF) report $(GF_FLAGS)

# The committed Liberty sample and report are regenerated by this target;
# signoff compares the sample with the built library.
sample: $(NOMINAL_LIB) $(BUILD)/report/results.md $(BUILD)/nt/results.tcl
	mkdir -p $(dir $(SAMPLE_LIB))
	cp $(NOMINAL_LIB) $(SAMPLE_LIB)
	cp $(BUILD)/lib/near_threshold/gist_floor_*.lib $(dir $(SAMPLE_LIB))
	cp $(BUILD)/nt/near_threshold.toml signoff/near_threshold.toml
	cp $(BUILD)/report/results.md doc/results.md

# ---- checks ------------------------------------------------------------------

# The tests read the extraction, the predictions, the chain study, the model
# chains, the check stage, the anchor library and the near-threshold stage of
# the build, and
# share its cache.
test: setup extract predict chains model check lib nt
	$(MAKE) -j2 -Otarget test-first test-rest

# Most tests run one deck or none at a time, so the test files run in two
# processes at once: the first group named here, and every other file.
TEST_FILES := $(notdir $(wildcard tests/*.test))
TEST_FIRST := chains_runs.test vddmin.test nt.test extract.test report.test usage.test data.test \
              pending.test kit.test logic.test function.test design.test liberty.test
TEST_REST   = $(filter-out $(TEST_FIRST),$(TEST_FILES))

.PHONY: test-first test-rest
test-first:
	@for file in $(TEST_FIRST); do \
	    test -f tests/$$file || { echo "missing test file tests/$$file"; exit 1; }; \
	done
	$(TCLSH) tests/all.tcl -file "$(TEST_FIRST)"
test-rest:
	$(TCLSH) tests/all.tcl -file "$(TEST_REST)"

signoff: $(NOMINAL_LIB) $(BUILD)/nt/results.tcl
	signoff run signoff/nominal.toml
	signoff run signoff/near_threshold.toml

clean:
	rm -rf $(BUILD)
