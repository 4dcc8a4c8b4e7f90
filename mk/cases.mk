# ---------------------------------------------------------------------------
#  cases.mk : size-range corners drawn and signed off one by one
# ---------------------------------------------------------------------------
CASES_DIR  := build/cases
SIZE_CASES := $(sort $(basename $(notdir $(wildcard tests/cases/size_*.toml))))
CASE        =
CASE_BUILD  = $(CASES_DIR)/$(CASE)
CASE_VIEWS  = $(CASE_BUILD)/gds/swvco_active.gds $(CASE_BUILD)/gds/swvco_core.gds \
              $(CASE_BUILD)/netlist/swvco_active.spice $(CASE_BUILD)/netlist/swvco_core.spice

.PHONY: size-corners size-case

# every case runs, and the target fails after the last when any failed
size-corners: | $(DEPS_STAMP)
	@test -n "$(SIZE_CASES)" || { echo "size-corners: no tests/cases/size_*.toml" >&2; exit 1; }
	@start=$$SECONDS; failed=0; \
	for name in $(SIZE_CASES); do \
	  $(MAKE) --no-print-directory size-case CASE=$$name || failed=$$((failed + 1)); \
	done; \
	echo "size-corners: $(words $(SIZE_CASES)) cases, $$failed failed, $$((SECONDS - start)) s"; \
	test $$failed -eq 0

# One case: GDS and LVS netlists only, then drc, lvs and pex, whose exit
# status decides the case. Each run writes its own --out folder, so it cannot
# collide with a sign-off of the default design. The core's area is read
# from report.json as it stands.
CASE_AREA = $(PYTHON) -c 'import json, sys; print("%.0f um2" % json.load(open(sys.argv[1]))["figures"]["swvco_core.area_um2"])'

size-case: | $(DEPS_STAMP)
	@test -n "$(CASE)" || { echo "size-case: CASE is not set" >&2; exit 1; }
	@test -f tests/cases/$(CASE).toml || { echo "size-case: no tests/cases/$(CASE).toml" >&2; exit 1; }
	@mkdir -p $(CASE_BUILD)
	@start=$$SECONDS; \
	if ! $(MAKE) --no-print-directory BUILD=$(CASE_BUILD) DESIGN=tests/cases/$(CASE).toml \
	     $(CASE_VIEWS) > $(CASE_BUILD)/views.log 2>&1; then \
	  printf '%-22s FAIL  build, see %s\n' $(CASE) $(CASE_BUILD)/views.log; exit 1; \
	fi; \
	rm -f $(CASE_BUILD)/signoff/report.json; \
	status=0; \
	signoff run signoff/swvco.toml -D build=$(CASE_BUILD) -D reduced= --only drc,lvs,pex \
	  --out $(CASE_BUILD)/signoff > $(CASE_BUILD)/signoff.log 2>&1 || status=$$?; \
	area=$$($(CASE_AREA) $(CASE_BUILD)/signoff/report.json 2>/dev/null) || area="no area"; \
	if [ $$status -eq 0 ]; then result=pass; else result=FAIL; fi; \
	printf '%-22s %-5s signoff exit %d  %-10s %5d s  %s\n' $(CASE) $$result $$status "$$area" \
	  $$((SECONDS - start)) $(CASE_BUILD)/signoff.log; \
	exit $$status
