# ---------------------------------------------------------------------------
#  netlist.mk : xschem LVS netlists of the core and bias cells
# ---------------------------------------------------------------------------
XSCHEM       ?= xschem
XSCHEM_RC     = $(KIT)/libs.tech/xschem/xschemrc
SIZES        := $(BUILD)/xschem/sizes.tcl
NETLISTS     := $(CELLS:%=$(BUILD)/netlist/%.spice)
CORE_NETLIST := $(BUILD)/netlist/swvco_core.spice
SIM_NETLIST  := $(BUILD)/netlist/sim/swvco_active.spice

# The sizes are sourced last, so that a failed source leaves "?" in the
# netlist instead of silently dropping top_subckt and lvs_netlist.
XSCHEM_STOP  :=
SUBCKT_PINS  :=
XSCHEM_TCL    = set undo_type memory; set top_subckt 1; set lvs_netlist 1; \
	set debug_tcleval 1; set xschem_libs {$(XSCHEM_STOP)}; \
	append XSCHEM_LIBRARY_PATH :[file normalize xschem]; \
	source [file normalize $(SIZES)]

.PHONY: netlist
netlist: $(NETLISTS) $(SIM_NETLIST)

# xschem exits without a netlist when HOME has no .xschem folder.
$(HOME)/.xschem:
	mkdir -p "$@"

# ---------------------------------------------------------------------------
#  LVS netlists
# ---------------------------------------------------------------------------
# xschem exits 0 after most errors, so the log and the netlist are both
# checked. A netlist that stops at a symbol lacks its last newline, which is
# added so that its .ends cannot run into the next file.
$(NETLISTS): $(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym $(SIZES) | $(HOME)/.xschem
	@mkdir -p $(@D)
	@rm -f $@ $@.log
	$(XSCHEM) --pipe -n -s -q -x --rcfile $(XSCHEM_RC) --tcl '$(XSCHEM_TCL)' \
	    -o $(@D) --netlist_filename $(@F) $< </dev/null >$@.log 2>&1 \
	  || { cat $@.log >&2; echo "netlist: xschem exited with an error" >&2; rm -f $@; exit 1; }
	@if grep -iE 'error|warning|not found|failed|couldn.t|cannot' $@.log >&2; then \
	  echo "netlist: xschem reported problems, see $@.log" >&2; rm -f $@; exit 1; fi
	@test -s $@ || { echo "netlist: xschem wrote no netlist $@" >&2; rm -f $@; exit 1; }
	@test -z "$$(tail -c 1 $@)" || echo >> $@
	@grep -qE '^\.subckt $* $(SUBCKT_PINS)' $@ \
	  || { echo "netlist: $@ has no .subckt $* line with the expected pins" >&2; rm -f $@; exit 1; }
	@if grep -nE '(^|[ =])\?|tcleval' $@ >&2; then \
	  echo "netlist: unevaluated tcleval() in $@, is $(SIZES) complete?" >&2; \
	  rm -f $@; exit 1; fi

# core netlist, stopping at swvco_active
$(CORE_NETLIST): xschem/swvco_active.sym
$(CORE_NETLIST): private XSCHEM_STOP := /swvco_active[.]sym
$(CORE_NETLIST): private SUBCKT_PINS := vdd vss vctrl ibias *$$

# ---------------------------------------------------------------------------
#  Simulation netlist
# ---------------------------------------------------------------------------
# kit devices as subcircuit calls
$(SIM_NETLIST): $(BUILD)/netlist/swvco_active.spice
	@mkdir -p $(@D)
	sed -E 's/^([MC])/X\1/' $< > $@
	@if grep -nE '^[A-WYZa-wyz]' $@ >&2; then echo "netlist: $@ holds a line that is no subcircuit call" >&2; rm -f $@; exit 1; fi
