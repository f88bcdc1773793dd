# ==============================================================================
# Makefile    Simulation, tests and sign-off of the 3.0 V rail
# ==============================================================================

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON  ?= python3

.PHONY: sim test generate build scans unit layout extract signoff pending sizing mismatch crossings figures clean

SCAN := $(PYTHON) scripts/stress_scan.py

# ------------------------------------------------------------------------------
# Whole pump at typical
# ------------------------------------------------------------------------------
sim:
	signoff sim signoff/pump.toml regulation --corner tt --samples 0

# ------------------------------------------------------------------------------
# Project tests and sign-off
# ------------------------------------------------------------------------------
test: build unit layout extract signoff pending

# ------------------------------------------------------------------------------
# Generated scans
# ------------------------------------------------------------------------------
# The device stress scans are typed out from the netlists and committed. The
# build writes them again under build/ and stops if the committed ones differ.

STARTUP_WINDOWS := --window enlow=0:2u,14u:15u --window startup=2u:10u,15u:16u \
	--window regulation=10u:14u,16u:22u --window release=22u:24u
STARTUP_GROUPS  := --group switches=*.xd?.mn[ab],*.xd?.mp[ab],*.xd?.ms*,*.xd?.mpre?,*.xd?.mclamp?,*.xd?.mhol?,*.xd?.xiso? \
	--group shifters=*.xls?.*

generate:
	@mkdir -p build/scans
	$(SCAN) --netlist spice/*.sp --top "xpump clk en vref vout vdd 0 pump" $(STARTUP_WINDOWS) $(STARTUP_GROUPS) \
		--scan build/scans/startup_scan.inc --save build/scans/startup_save.inc
	$(SCAN) --netlist spice/lvlshift.sp --top "xdut1 ph1 ph1b p1 p1b vmid 0 lvlshift" \
		--top "xdut2 ph2 ph2b p2 p2b vmid 0 lvlshift" \
		--scan build/scans/lvlshift_scan.inc --save build/scans/lvlshift_save.inc
	$(SCAN) --netlist spice/doubler1.sp spice/doubler2.sp spice/lvlshift.sp \
		--top "xdut ph1 ph1b ph2 ph2b en vdd vmid 0 doubler1" --top "xls1 ph1 ph1b p1 p1b vmid 0 lvlshift" \
		--top "xls2 ph2 ph2b p2 p2b vmid 0 lvlshift" --top "xd2 p1 p1b p2 p2b vmid vout 0 doubler2" \
		--window burst=1u:4.97u --window disable=4.97u:6.5u \
		--scan build/scans/doubler1_scan.inc --save build/scans/doubler1_save.inc
	$(SCAN) --netlist spice/doubler2.sp spice/lvlshift.sp --top "xls1 ph1 ph1b p1 p1b vmid 0 lvlshift" \
		--top "xls2 ph2 ph2b p2 p2b vmid 0 lvlshift" --top "xdut p1 p1b p2 p2b vmid vout 0 doubler2" \
		--window rise=0:2u --window open=2u:6u --window load=6u:12u \
		--scan build/scans/doubler2_scan.inc --save build/scans/doubler2_save.inc
	$(SCAN) --netlist spice/core.sp spice/doubler1.sp spice/doubler2.sp spice/lvlshift.sp \
		--top "xcore ph1 ph1b ph2 ph2b en vdd vmid vout 0 core" \
		--window enlow=0:1u --window running=1u:4u --window held=4u:7u \
		--scan build/scans/core_scan.inc --save build/scans/core_save.inc

build: generate
	@for file in build/scans/*.inc; do \
		cmp -s $$file benches/$$(basename $$file) || { echo "stale: benches/$$(basename $$file), run make scans"; exit 1; }; \
	done

scans: generate
	cp build/scans/*.inc benches/

unit:
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Drawn core and the project's own rule checks
# ------------------------------------------------------------------------------
# The layout script writes build/layout/core.gds, and the kit-rules script
# measures LU.b and the wide-line spacings on it.

layout:
	$(PYTHON) layout/core.py
	$(PYTHON) scripts/kit_rules.py build/layout/core.gds --top core

# The core's simulated netlist is the project's own, Magic's capacitance
# extraction with the isolbox devices added, which signoff/core.toml reads.
extract: layout
	$(PYTHON) scripts/extract_core.py

figures: layout
	$(PYTHON) scripts/plot_layout.py

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Sweeps outside CI
# ------------------------------------------------------------------------------
# Twenty fixed-seed mismatch samples of the comparator at each corner, and
# each block's bench at the off-corner crossings. Their results are kept in
# doc/mismatch.rst and doc/crossings.rst.

mismatch:
	signoff sim signoff/pump.toml sense --corner tt,slow,fast --samples 20 -j 4 --out build/mismatch

crossings:
	signoff sim sweeps/crossings.toml clkgen lvlshift doubler1 doubler2 sense -j 4 \
		--corner ss_hot,ff_cold,ff_low,ss_high,ss_passive,ff_passive --out build/crossings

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
