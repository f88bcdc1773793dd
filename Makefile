# ==============================================================================
# Makefile    Simulation, tests and sign-off of the 3.0 V rail
# ==============================================================================

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON  ?= python3

.PHONY: sim test unit signoff pending sizing clean

# ------------------------------------------------------------------------------
# Whole pump at typical
# ------------------------------------------------------------------------------
sim:
	signoff sim signoff/pump.toml regulation --corner tt --samples 0

# ------------------------------------------------------------------------------
# Project tests and sign-off
# ------------------------------------------------------------------------------
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------
sizing:
	$(PYTHON) sizing/gmid.py --corner tt
	$(PYTHON) sizing/gmid.py --corner slow
	$(PYTHON) sizing/switch.py
	$(PYTHON) sizing/delay.py

clean:
	rm -rf build
