# ==============================================================================
# Makefile
# Simulation, tests and sign-off of the ADC column
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= python3
SIGNOFF    ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: sim test layout flow check crossings plots pending clean

# whole column at one corner, on the drawn comparator
sim: layout
	$(SIGNOFF) sim signoff/adc.toml conversion --corner $(CORNER)

# product code and logic tests
test:
	$(PYTHON) -m pytest -q tests

# drawn comparator, GDS into build/
layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/comparator.py $@

# stock OpenROAD flow of the logic into build/flow, unless its results are
# fresh; the logic_flow bench runs it the same way, one run at a time
flow:
	$(PYTHON) benches/logic_flow.py --build

# tests, then every configuration signed off whole. The flow, the longest
# single run, is started first in the background; the logic_flow bench waits
# for it and judges its results, or runs it again if they are stale.
check:
	@mkdir -p build; \
	$(PYTHON) benches/logic_flow.py --build > build/flow_build.log 2>&1 & flow=$$!; \
	status=0; \
	if $(MAKE) --no-print-directory test layout; then \
		for config in $(CONFIGS); do \
			$(SIGNOFF) run $$config || status=1; \
		done; \
	else \
		status=1; \
	fi; \
	wait $$flow || echo "check: the flow build failed, see build/flow_build.log" >&2; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# shortest bench of each block at the corner crossings, outside CI
crossings:
	$(PYTHON) benches/crossings.py

# datasheet curves from the last sign-off run, outside CI (needs matplotlib)
plots:
	$(PYTHON) doc/plot_curves.py
	$(PYTHON_EXE) layout/plot.py build/layout/comparator.gds doc/plots/comparator_layout.png

pending:
	@echo "== signoff/pending =="
	@cat signoff/pending

clean:
	rm -rf build
