# ---------------------------------------------------------------------------
#  Makefile : build, test and sign-off of the LO core
# ---------------------------------------------------------------------------
DESIGN ?= designs/lo24.toml
BIAS   ?= designs/bmr_bias.toml
BUILD  ?= build
PYTHON ?= python3

# The machine's default PDK names another kit, and the kit tools read this.
export PDK := ihp-sg13g2

SHELL       := bash
.SHELLFLAGS := -eu -o pipefail -c

.DEFAULT_GOAL := all
.DELETE_ON_ERROR:
.PHONY: all deps views test size size-random size-cases search-cases predict-cases crossings metal-corners metal-slow metal-fast summary clean lock

# shared names
CELLS      := swvco_active swvco_core bmr_bias
IMPTUNE    := $(PYTHON) -m imptune.cli
DEPS_STAMP := build/.deps

# KIT stops the build when PDK_ROOT is unset, instead of giving a path under
# /ihp-sg13g2. It is expanded in recipes only, so clean and deps still run.
KIT = $(if $(PDK_ROOT),$(PDK_ROOT)/ihp-sg13g2,$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2))

include mk/render.mk mk/netlist.mk mk/layout.mk mk/extract.mk mk/varactor.mk mk/benches.mk mk/cases.mk

# ---------------------------------------------------------------------------
#  Default
# ---------------------------------------------------------------------------

all: deps
	$(MAKE) views

# ---------------------------------------------------------------------------
#  Python dependencies
# ---------------------------------------------------------------------------

deps: $(DEPS_STAMP)

$(DEPS_STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p $(@D)
	touch $@

# ---------------------------------------------------------------------------
#  Views
# ---------------------------------------------------------------------------

VIEWS := $(NETLISTS) $(SIM_NETLIST) $(GDS) $(REDUCED_NETLIST) $(LINE_MODEL) $(VARACTOR_BUILT)

# every view non-empty
views: $(VIEWS)
	for view in $^; do test -s $$view; done

# ---------------------------------------------------------------------------
#  Tests and sign-off
# ---------------------------------------------------------------------------

test: views
	$(MAKE) --no-print-directory line-check
	$(PYTHON) -m pytest -q -m 'not after_signoff'
	signoff run signoff/swvco.toml
	$(PYTHON) -m pytest -q -m after_signoff

# The search and the sizing checks run on a developer's machine, never in CI.
SPEC          ?= specs/lo24.toml
SEARCH_TRIALS ?= 40
SEARCH_SEED   ?= 24
SIZE_CASES_SPECS := $(SPEC) $(sort $(wildcard tests/cases/spec_*.toml))

size: | $(DEPS_STAMP)
	$(IMPTUNE) search $(SPEC) --trials $(SEARCH_TRIALS) --seed $(SEARCH_SEED) --out $(DESIGN) --build $(BUILD)/search

# the same search with Optuna's random sampler, for comparison
size-random: | $(DEPS_STAMP)
	$(IMPTUNE) search $(SPEC) --trials $(SEARCH_TRIALS) --seed $(SEARCH_SEED) --sampler random \
	    --out $(BUILD)/search/random.toml --build $(BUILD)/search_random

# search and 5 % check on every specification case of tests/cases, fewer
# trials, CASE_JOBS cases at a time
CASE_TRIALS ?= 8
CASE_JOBS   ?= 3
CASE_SPECS  := $(sort $(wildcard tests/cases/spec_*.toml))

search-cases: | $(DEPS_STAMP)
	$(IMPTUNE) cases $(CASE_SPECS) --search --trials $(CASE_TRIALS) --seed $(SEARCH_SEED) \
	    --jobs $(CASE_JOBS) --build $(BUILD)/search_cases

# Spec rows at the crossings of signoff/corners/crossings.toml and the seven
# corners of the limits, on the views in build/, outside CI. Only spec runs,
# because lock, drc, lvs, pex, lef, rebuilt and faults judge no corner and
# the whole run covers them. SIGNOFF_FLAGS passes more options (-j 6).
crossings: | $(DEPS_STAMP)
	signoff run signoff/swvco.toml -D corners=crossings --only spec \
	    --out $(BUILD)/signoff/swvco-crossings $(SIGNOFF_FLAGS)

# Spec rows with the model line at its slow and its fast metal corner, each
# in its own run with its MIM corner added at tt, -40 and 85 C
# (signoff/corners/line_slow.toml and line_fast.toml), outside CI.
metal-corners: metal-slow metal-fast

metal-slow metal-fast: metal-%: $(BUILD)/line/cps_line_%.spice | $(DEPS_STAMP)
	signoff run signoff/swvco.toml -D corners=line_$* -D line=cps_line_$*.spice --only spec \
	    --out $(BUILD)/signoff/swvco-line-$* $(SIGNOFF_FLAGS)

# equation step and its 5 % check on every specification case
size-cases: | $(DEPS_STAMP)
	$(IMPTUNE) cases $(SIZE_CASES_SPECS) --jobs $(CASE_JOBS) --build $(BUILD)/size_cases

# equation step and its check on every case, also where the report would
# refuse it, with the ends predicted over each tap's swing beside them
predict-cases: | $(DEPS_STAMP)
	$(IMPTUNE) cases $(SIZE_CASES_SPECS) --no-refuse --jobs $(CASE_JOBS) --build $(BUILD)/predict_cases

# Corner table of a finished signoff run for the datasheet. RUN names the
# run in the table's first line, such as "signoff run of commit 3e3368d".
SUMMARY_RUN     ?= $(BUILD)/signoff/swvco
SUMMARY_CORNERS ?=
SUMMARY_OUT     ?= doc/corner_summary.rst

summary: | $(DEPS_STAMP)
	$(if $(RUN),,$(error RUN must name the signoff run that $(SUMMARY_RUN) holds))
	$(IMPTUNE) summary $(SUMMARY_RUN) --run '$(RUN)' --out $(SUMMARY_OUT) \
	    $(addprefix --corners ,$(SUMMARY_CORNERS))

clean:
	rm -rf $(BUILD)

# locked files, not the pending list
lock:
	rsync -rl --exclude pending ../shared/lock/ .
