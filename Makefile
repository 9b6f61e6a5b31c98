# ==========================================================================
# Makefile  RIEL build, unit tests and sign-off
# ==========================================================================

KIT      ?= sky130
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
BUILD    := build/$(KIT)
CELL     := lg_comparator
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := decision energy balance offset

.PHONY: all size rebuilt netlist layout datasheet unit test clean

# --------------------------------------------------------------------------
# Main job
# --------------------------------------------------------------------------

all: size netlist layout datasheet

# The sizes come from the committed characterisation, so the views are
# rewritten in place and stay equal to the committed ones.
size:
	tclsh bin/riel size $(KIT) --views

# A copy for the sign-off's rebuilt check, which compares it with the
# committed views
rebuilt:
	tclsh bin/riel size $(KIT) --views --out $(BUILD)/riel

netlist: cells/$(KIT)/$(CELL).spice
	tclsh benches/netlist_check.tcl cells/$(KIT)/$(CELL).spice $(CELL)

layout: $(BUILD)/$(CELL).gds

$(BUILD)/$(CELL).gds: layout/$(CELL).tcl layout/$(KIT)/params.tcl cells/$(KIT)/$(CELL).spice
	mkdir -p $(BUILD)
	KIT=$(KIT) OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(CELL).tcl </dev/null >$(BUILD)/layout.log 2>&1 \
	    || { tail -40 $(BUILD)/layout.log; exit 1; }
	test -s $@

datasheet: netlist
	tclsh benches/datasheet.tcl signoff/comparator_$(KIT).toml tt $(BENCHES)

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

unit:
	tclsh tests/all.tcl

# Each stage prints its wall time, for the CI budget in the datasheet, and
# a stage that fails ends the run with its status.
UNIT ?= $(MAKE) --no-print-directory unit

test:
	@start=$$(date +%s); $(UNIT) || exit 1; \
	echo "ci-stage unit $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory layout || exit 1; \
	echo "ci-stage layout $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory rebuilt || exit 1; \
	echo "ci-stage rebuilt $$(( $$(date +%s) - start )) s"
	@status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    start=$$(date +%s); \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	    echo "ci-stage signoff-$$name $$(( $$(date +%s) - start )) s"; \
	    echo "== capacitance match $$name"; \
	    tclsh benches/capacitance_match.tcl build/signoff/$$name/netlists/$(CELL).spice || status=1; \
	    echo "== wiring table $$name"; \
	    tclsh bin/riel wiring-check $${name#comparator_} build/signoff/$$name/netlists/$(CELL).spice || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
