# ==============================================================================
# Makefile    Simulation, tests and sign-off of the 3.0 V rail
# ==============================================================================

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON  ?= python3

.PHONY: sim test generate build scans unit signoff pending sizing clean

SCAN := $(PYTHON) scripts/stress_scan.py

# ------------------------------------------------------------------------------
# Whole pump at typical
# ------------------------------------------------------------------------------
sim:
	signoff sim signoff/pump.toml regulation --corner tt --samples 0

# ------------------------------------------------------------------------------
# Project tests and sign-off
# ------------------------------------------------------------------------------
test: build unit signoff pending

# ------------------------------------------------------------------------------
# Generated scans
# ------------------------------------------------------------------------------
# The device stress scans are typed out from the netlists and committed. The
# build writes them again under build/ and stops if the committed ones differ.

generate:
	@mkdir -p build/scans
	$(SCAN) --netlist spice/*.sp --top "xpump clk en vref vout vdd 0 pump" \
		--scan build/scans/startup_scan.inc --save build/scans/startup_save.inc
	$(SCAN) --netlist spice/doubler1.sp --top "xdut ph1 ph1b ph2 ph2b vdd vmid 0 doubler1" \
		--scan build/scans/doubler1_scan.inc --save build/scans/doubler1_save.inc
	$(SCAN) --netlist spice/doubler2.sp --top "xdut p1 p1b p2 p2b vmid vout 0 doubler2" \
		--scan build/scans/doubler2_scan.inc --save build/scans/doubler2_save.inc

build: generate
	@for file in build/scans/*.inc; do \
		cmp -s $$file benches/$$(basename $$file) || { echo "stale: benches/$$(basename $$file), run make scans"; exit 1; }; \
	done

scans: generate
	cp build/scans/*.inc benches/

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
	@for corner in tt slow fast; do \
		$(PYTHON) sizing/gmid.py $$corner || exit 1; \
		$(PYTHON) sizing/switch.py $$corner || exit 1; \
		$(PYTHON) sizing/delay.py $$corner || exit 1; \
	done
	$(PYTHON) sizing/plot.py

clean:
	rm -rf build
