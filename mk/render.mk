# ---------------------------------------------------------------------------
#  render.mk : generated sources and model line of the design
# ---------------------------------------------------------------------------
TEMPLATE_SOURCES := $(shell find templates -name '*.j2')
RENDERED         := $(patsubst templates/%.j2,$(BUILD)/%,$(TEMPLATE_SOURCES))
DESIGN_STAMP     := $(BUILD)/design.path
BIAS_STAMP       := $(BUILD)/bias.path
LINE_MODEL       := $(BUILD)/line/cps_line.spice
LINE_GEOMETRY    := $(BUILD)/line/geometry.toml
LINE_FROM_STAMP  := $(BUILD)/line/from
LINE_SOURCES     := imptune/model_line.py imptune/line.py

# The model line is built from the geometry measured on the drawn core.
# LINE_FROM=design builds it from the design file instead, for a trial that
# draws swvco_active alone.
LINE_FROM ?= layout
ifeq ($(filter layout design,$(LINE_FROM)),)
$(error LINE_FROM must be layout or design, not '$(LINE_FROM)')
endif

.PHONY: render line design-check
render: $(RENDERED)
line: $(LINE_MODEL)
design-check: ;

# design paths, each rewritten only when DESIGN or BIAS changes
$(DESIGN_STAMP): design-check
	@mkdir -p $(@D)
	@echo '$(DESIGN)' | cmp -s - $@ || echo '$(DESIGN)' > $@

$(BIAS_STAMP): design-check
	@mkdir -p $(@D)
	@echo '$(BIAS)' | cmp -s - $@ || echo '$(BIAS)' > $@

# one run for every generated file
$(RENDERED) &: $(DESIGN_STAMP) $(DESIGN) $(BIAS_STAMP) $(BIAS) $(TEMPLATE_SOURCES) $(wildcard imptune/*.py) | $(DEPS_STAMP)
	$(IMPTUNE) render $(DESIGN) --bias $(BIAS) --out $(BUILD)

# Source of the model line, rewritten only when LINE_FROM changes. A line
# built from the design is rebuilt when the folder next takes the measured
# form, although it is newer than geometry.toml.
$(LINE_FROM_STAMP): design-check
	@mkdir -p $(@D)
	@echo '$(LINE_FROM)' | cmp -s - $@ || echo '$(LINE_FROM)' > $@

ifeq ($(LINE_FROM),design)
$(LINE_MODEL): $(DESIGN_STAMP) $(DESIGN) $(LINE_FROM_STAMP) $(LINE_SOURCES) imptune/design.py | $(DEPS_STAMP)
	$(IMPTUNE) model-line --design $(DESIGN) --out $@
else
$(LINE_MODEL): $(LINE_GEOMETRY) $(LINE_FROM_STAMP) $(LINE_SOURCES) | $(DEPS_STAMP)
	$(IMPTUNE) model-line --geometry $(LINE_GEOMETRY) --out $@
endif

# slow and fast model lines, for the metal-corner runs outside CI
LINE_CORNERS := $(BUILD)/line/cps_line_slow.spice $(BUILD)/line/cps_line_fast.spice

$(LINE_CORNERS): $(BUILD)/line/cps_line_%.spice: $(LINE_GEOMETRY) $(LINE_SOURCES) | $(DEPS_STAMP)
	$(IMPTUNE) model-line --geometry $(LINE_GEOMETRY) --metal $* --out $@
