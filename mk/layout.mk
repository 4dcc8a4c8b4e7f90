# ---------------------------------------------------------------------------
#  layout.mk : Magic layouts drawn in batch from generated Tcl
# ---------------------------------------------------------------------------
MAGIC_RC = $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
GDS     := $(CELLS:%=$(BUILD)/gds/%.gds)

.PHONY: layout
layout: $(GDS)

# the core script draws the active cell first
$(BUILD)/gds/swvco_core.gds: $(BUILD)/layout/swvco_active.tcl

# Magic exits 0 after a script error, so its log is searched as well.
$(GDS): $(BUILD)/gds/%.gds: $(BUILD)/layout/%.tcl layout/draw.tcl layout/run.tcl
	mkdir -p $(@D) $(BUILD)/magic/$*
	rm -f $@
	cd $(BUILD)/magic/$* && LAYOUT_DIR=$(CURDIR)/layout LAYOUT_SCRIPT=$(abspath $<) GDS_OUT=$(abspath $@) \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/run.tcl </dev/null > magic.log 2>&1 \
	  || { tail -n 30 magic.log; exit 1; }
	if grep -A20 -E '^error' $(BUILD)/magic/$*/magic.log; then rm -f $@; exit 1; fi
	test -s $@

# ---------------------------------------------------------------------------
#  Line check
# ---------------------------------------------------------------------------
LINE_CHECK := layout/line_check.py

.PHONY: line-check

# geometry of the drawn line, which the model line is built from
$(LINE_GEOMETRY): $(BUILD)/gds/swvco_core.gds $(LINE_CHECK) $(DESIGN_STAMP) $(DESIGN) | $(DEPS_STAMP)
	$(PYTHON) $(LINE_CHECK) $< $(DESIGN) --out $@

# the check alone, with its report, on the core as built
line-check: $(BUILD)/gds/swvco_core.gds | $(DEPS_STAMP)
	$(PYTHON) $(LINE_CHECK) $< $(DESIGN)
