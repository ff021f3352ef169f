# ==============================================================================
# Makefile
# Simulation, tests and sign-off of the ADC column
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: sim test check crossings pending clean

# whole column at one corner
sim:
	$(SIGNOFF) sim signoff/adc.toml conversion --corner $(CORNER)

# product code and logic tests
test:
	$(PYTHON) -m pytest -q tests

# tests, then every configuration signed off whole
check: test
	@status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# shortest bench of each block at the corner crossings, outside CI
crossings:
	$(PYTHON) benches/crossings.py

pending:
	@echo "== signoff/pending =="
	@cat signoff/pending

clean:
	rm -rf build
