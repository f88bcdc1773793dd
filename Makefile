# ==============================================================================
# Makefile    Simulation, tests and sign-off of the 3.0 V rail
# ==============================================================================

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON  ?= python3

.PHONY: sim test generate build scans unit layout extract logic flow signoff pending sizing mismatch crossings curves noise figures clean

SCAN := $(PYTHON) scripts/stress_scan.py

# ------------------------------------------------------------------------------
# Whole pump at typical
# ------------------------------------------------------------------------------
sim:
	signoff sim signoff/pump.toml regulation --corner tt --samples 0

# ------------------------------------------------------------------------------
# Project tests and sign-off
# ------------------------------------------------------------------------------
test: build unit layout extract logic flow signoff pending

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
	$(SCAN) --netlist spice/*.sp --top "xpump clk en vref vout pgood vdd 0 pump" $(STARTUP_WINDOWS) $(STARTUP_GROUPS) \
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

# ------------------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------------------
# The whole-pump decks run pump_ctrl in Icarus through d_cosim, so its
# compiled form must exist before they run. The flow script takes it through
# the kit's stock OpenROAD flow into build/flow.

logic:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/pump_ctrl.vvp rtl/pump_ctrl.sv

flow:
	bash flow/run.sh build/flow

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff: logic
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

# The datasheet curves are whole-pump runs on the extracted core against load
# and at start-up, kept in doc/curves.rst with the comparator noise estimate.
# A run that ngspice stops does not end the sweep. The points that the
# trapezoidal rule stopped in the recorded sweep are repeated with Gear, and
# the plot script lists any run it lacks.

CURVE_LOADS := 0,5u,10u,20u,30u,40u,50u

curves:
	-signoff sim sweeps/curves.toml load --corner tt,slow,fast --samples 0 --at iload=$(CURVE_LOADS) -j 4 --out build/curves/load
	-signoff sim sweeps/curves.toml load --corner tt --samples 0 --at iload=40u,50u -D method=gear --out build/curves/load_gear_tt
	-signoff sim sweeps/curves.toml load --corner fast --samples 0 --at iload=50u -D method=gear --out build/curves/load_gear_fast
	-signoff sim sweeps/curves.toml startup --corner tt,slow,fast --samples 0 -j 3 --out build/curves/startup
	-signoff sim sweeps/curves.toml startup --corner slow,fast --samples 0 -D method=gear -j 2 --out build/curves/startup_gear
	$(PYTHON) scripts/plot_datasheet.py --load build/curves/load build/curves/load_gear_tt build/curves/load_gear_fast \
		--startup build/curves/startup build/curves/startup_gear

noise:
	signoff sim sweeps/curves.toml noise --corner tt,slow,fast --samples 0 --out build/curves/noise
	signoff sim sweeps/curves.toml noise --corner tt,slow,fast --samples 0 --at vmid_bias=1.6 --out build/curves/noise_low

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
