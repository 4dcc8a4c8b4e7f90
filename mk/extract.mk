# ---------------------------------------------------------------------------
#  extract.mk : Magic extraction and the merged-finger netlist
# ---------------------------------------------------------------------------
MAGIC_NETLIST   := $(BUILD)/extracted/swvco_active.spice
REDUCED_NETLIST := $(BUILD)/reduced/swvco_active.spice

.PHONY: extract reduced
extract: $(MAGIC_NETLIST)
reduced: $(REDUCED_NETLIST)

# The configuration names the merged netlist as the extraction of
# swvco_active, so it is set empty here to get Magic's own.
$(MAGIC_NETLIST): $(BUILD)/gds/swvco_active.gds $(BUILD)/netlist/swvco_active.spice signoff/swvco.toml signoff/swvco.common.toml
	@mkdir -p $(@D)
	signoff extract signoff/swvco.toml swvco_active -D build=$(BUILD) -D reduced= --to $(@D) --out $(BUILD)/extract_log
	test -s $@

$(REDUCED_NETLIST): $(MAGIC_NETLIST) imptune/reduce.py | $(DEPS_STAMP)
	$(IMPTUNE) reduce $< --out $@
