# yelmon

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG ?= signoff/yelmon.toml
CORNER ?= tt
BENCHES := transfer transfer_duty mirror mirror_sine loop ota1_loop ota2_loop supply rzdrv vcm1_drop noise \
           gate_loop mirror_eq_loop dac_charge dump_hold_loop power_up model agreement overload

.PHONY: test unit generate layout rules signoff pending crossings $(BENCHES)

# Run one bench at one corner, e.g. make loop CORNER=slow
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Write the generated cells again, for the rebuilt check
generate:
	python3 spice/generate_core.py build/generated

# Draw the core into build/gds, extract it, and join its fingers for the whole-circuit benches
layout:
	python3 layout/core.py build/gds/yelmon_core.gds
	signoff extract signoff/core.toml yelmon_core
	python3 layout/merge_fingers.py build/extracted/yelmon_core.spice build/extracted/yelmon_core.merged.spice

# Measure LU.b and the wide-metal spacing rules on the drawn core
rules:
	python3 layout/rules.py build/gds/yelmon_core.gds

# Test the project's own measurement code
unit:
	python3 -m pytest -q tests

# Sign off every configuration
signoff: generate layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Run each block's shortest bench at the crossed corners, outside CI, and write doc/crossings.md
crossings:
	python3 crossings/run.py

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*$$' signoff/pending

# Everything CI runs
test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; $(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# Run the test counter's Icarus benches, or the counter through the stock flow
.PHONY: counter flow
counter flow:
	signoff sim $(CONFIG) $@ --corner tt --samples 0
