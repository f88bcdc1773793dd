.. ==============================================================================
.. datasheet.rst    Datasheet of the 3.0 V charge-pump rail
.. ==============================================================================

=====================================
3.0 V regulated charge pump, SG13G2
=====================================

1. Description
==============

The pump is an on-die 3.0 V rail for a wearable ECG and bioimpedance chip
on IHP SG13G2. It raises a 1.05 to 1.35 V supply to 3.0 V for electrode
drivers and analog switches, at up to 30 uA, with no trim. Two
cross-coupled two-phase voltage doublers are cascaded, so the open-circuit
gain is 4 (Starzyk and Jan, "A DC-DC Charge Pump Based on Voltage
Doublers", Section II). The first doubler lifts vdd to the intermediate
rail vmid and the second lifts vmid to vout.

An rhigh divider compares vout/2.5 with the 1.20 V reference in a StrongARM
comparator that is precharged and latched from vmid. The comparator is
strobed 20 to 25 ns after each clock edge, and the clock generator toggles
the phase at the next edge only if the decision was to run. The pump
therefore regulates by skipping single transfers. The control logic
``pump_ctrl`` watches the decisions and raises ``pgood`` once the pump has
skipped a transfer after enable.

Every switch is an sg13_hv device whose gate and well come from its own
stage's nodes, and each NMOS switch sits in an isolated p-well. The flying,
reservoir and output capacitors are cap_cmim in 50 um units.

2. Block diagram
================

The blocks and their signals are shown below. The core, which is drawn,
holds both doublers and both level shifters.

.. code-block:: none

               clk 10 MHz   en                                vref 1.20 V
                  |          |                                     |
              +---v----------v----+ ph1,ph2   +----------+         |
     vdd ---->|  clkgen           |---------->| doubler1 |--vmid   |
              |  gate, non-overlap| (0..vdd)  | C1a,C1b  |   |     |
              +--------^----------+           | CL1      |   |     |
                       | run                  +----------+   |     |
                       |                 ph1,ph2              v     |
                       |                 +-------------+  +----------+
                       |                 | lvlshift x2 |->| doubler2 |--> vout
                       |                 | 0..vmid     |  | C2a,C2b  |
                       |                 +-------------+  | Cout     |
                       |                                  +----------+
                  +----+----------------------------------------+  |
                  | sense: rhigh divider, tap capacitors,        |<-+
                  | StrongARM on vmid + SR latch, strobe delay   |<-- vref
                  +--------------------+-------------------------+
                                       | run
                                 +-----v-----+
                                 | pump_ctrl |--> pgood
                                 +-----------+

3. Pins
=======

The top level ``pump`` has the pins in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 14 20 54

   * - Pin
     - Direction
     - Level
     - Function
   * - clk
     - input
     - 0 to vdd
     - 10 MHz clock
   * - en
     - input
     - 0 to vdd
     - enable, active high
   * - vref
     - input
     - 1.20 V
     - reference, draws no DC current
   * - vout
     - output
     - 3.0 V
     - regulated rail, 0 to 30 uA
   * - pgood
     - output
     - 0 to vdd
     - high once the pump regulates
   * - vdd
     - supply
     - 1.05 to 1.35 V
     - input supply and logic supply
   * - vss
     - ground
     - 0 V
     - ground and substrate

4. Operation
============

The two non-overlapping phases from ``clkgen`` drive the pull-up and the
pull-down of each bottom-plate inverter, so both plates of a doubler float
through the dead time and then leave together. The first stage's inverters
are sg13_lv on vdd. The level shifters lift the phases to vmid for the
second stage's sg13_hv inverters. Each doubler's NMOS switch connects the
stage input to a top plate and its PMOS switch connects that top plate to
the stage output, both gated by the opposite top plate. The wells are
switched by small selectors gated in the same way.

The comparator is strobed once after each clock edge. When the tap is above
the reference it sets ``run`` low, and ``clkgen`` then holds the phase at
the next edge, so that transfer is skipped in both doublers. vout therefore
rises in bursts of transfers and falls on the load between them.

While en is low both first-stage pull-downs are on and both pull-ups off.
Each stage's n-wells are fed from its own input by an HV PMOS gated by its
own output, and each second-stage n-well is also tied to its own top plate
by a PMOS gated by vout. At enable the pull-ups are released, vmid and vout
rise, and the selectors take over the wells.

``pump_ctrl`` counts the transfers that run since the last skip. ``pgood``
rises at the first skip after enable and falls once 64 transfers in a row
have run, or at once when en falls.

5. Electrical characteristics
=============================

The following table gives the specification's rows at the corners of the
sign-off configuration: tt at 1.20 V and 27 C, slow at ss, 1.05 V and -20 C,
and fast at ff, 1.35 V and 85 C, with five fixed-seed mismatch samples a
corner where the row asks for mismatch. Each figure is marked extracted
(the drawn core extracted, with the clock generator and comparator as
schematics) or model, and comes from ``signoff run signoff/pump.toml`` of
this version, with the bench named. ngspice stops some runs with "timestep
too small", and a figure from fewer corners or samples than the row asks is
marked open.

.. list-table::
   :header-rows: 1
   :widths: 30 16 28 14 12

   * - Row
     - Limit
     - Figure
     - Bench
     - Status
   * - Mean vout at 30 uA, tt
     - 2.85 to 3.15 V
     - 3.003 V, extracted
     - regulation
     - met
   * - Mean vout at 30 uA, every corner
     - 2.85 to 3.15 V
     - 3.003 V tt, 2.996 V slow, fast stopped, extracted
     - regulation
     - open
   * - Mean vout at 0 uA, with mismatch
     - 2.85 to 3.15 V
     - 3.018 to 3.038 V in 10 of 15 samples, extracted
     - regulation
     - open
   * - Mean vout at 30 uA, with mismatch
     - 2.85 to 3.15 V
     - 3.006 to 3.027 V in 10 of 15 samples, extracted
     - regulation
     - open
   * - Ripple at 0 uA, peak to peak
     - at most 150 mV
     - 29.5 mV tt, 15.6 mV slow, extracted
     - regulation
     - open
   * - Ripple at 30 uA, peak to peak
     - at most 150 mV
     - 36.9 mV tt, 20.0 mV slow, extracted
     - regulation
     - open
   * - Start-up to within 5%, 30 uA
     - at most 25 us
     - 3.38 us tt, extracted (9.23 us slow and 2.18 us fast with Gear)
     - startup
     - open
   * - Final vout of the start-up
     - 2.85 to 3.15 V
     - 3.005 V tt, extracted (3.006 V slow and 3.014 V fast with Gear)
     - startup
     - open
   * - Largest terminal-pair voltage
     - at most 3.6 V
     - 3.49 V tt, extracted (3.47 V slow and 3.52 V fast with Gear)
     - startup
     - open
   * - Largest well forward bias
     - at most 0.3 V
     - 0.585 V tt, extracted
     - startup
     - missed
   * - Efficiency at 30 uA, tt
     - at least 40%
     - 42.0%, extracted
     - regulation
     - met
   * - No-load supply current, tt
     - at most 40 uA
     - 19.2 uA, extracted
     - regulation
     - met
   * - Model start-up against the transistors
     - at most 15%
     - 2.6% tt, 2.6% slow, 4.3% fast, model against extracted
     - model
     - met
   * - Efficiency, stretch
     - at least 50%
     - 42.0%, extracted
     - regulation
     - missed
   * - Mean vout at 50 uA, slow, stretch
     - 2.85 to 3.15 V
     - 2.948 V with no skip, extracted
     - heavy
     - met, not held

The figures in parentheses come from the Gear repeats of ``make curves``,
which the sign-off configuration does not use. The well row is missed by
the comparator's strobe shifter, whose drain
node is kicked below ground at each clock edge, and by the second stage's
p-well B, which rises above vmid in the cold start. The stopped runs are
listed in the project's pending list with the figures of the runs that
completed, all of which are within their limits.

6. Block figures
================

The block benches hold the figures that the design relies on. The
following table gives them on the schematic at tt, slow and fast (block
benches of ``signoff run signoff/pump.toml``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 24 16

   * - Figure
     - Limit
     - Range, schematic
     - Bench
   * - Dead time between phases
     - at least 2 ns
     - 2.85 to 3.59 ns
     - clkgen
   * - Narrowest phase pulse
     - at least 40 ns
     - 45.9 to 46.9 ns
     - clkgen
   * - Lost, double and held toggles
     - 0
     - 0
     - clkgen
   * - Level shifter kick below ground
     - at most 200 mV
     - 100 to 115 mV
     - lvlshift
   * - First-stage NMOS switch resistance
     - at most 100 ohm
     - 16 to 48 ohm
     - doubler1
   * - Second-stage open-circuit gain
     - at least 1.85
     - 1.934 to 1.950
     - doubler2
   * - Comparator offset, no mismatch
     - within 15 mV
     - 0.33 to 0.64 mV
     - sense

The comparator's offset at the tap is 3.62, 3.28 and 3.65 mV at 1 sigma at
tt, slow and fast over 20 fixed-seed mismatch samples a corner (``make
mismatch``, schematic, with the earlier strobe shifter of the sense block).

7. Error budget
===============

The Python model predicts the band of the mean vout from the reference
tolerance, the divider mismatch, the comparator offset and the ripple, added
linearly about its own mean in regulation (``doc/model.rst``, Section 5).
The reference tolerance of the SoC is taken as 0.5%, the divider's ratio
mismatch as 0.20% at 1 sigma and the offset from the mismatch sweep. The
following table gives the budget beside the extracted runs with mismatch.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term
     - tt
     - slow
     - fast
   * - Reference, 0.5% (mV, model)
     - ±15.0
     - ±15.0
     - ±15.0
   * - Divider, 3 sigma (mV, model)
     - ±17.6
     - ±17.6
     - ±17.6
   * - Comparator offset, 3 sigma (mV, model)
     - ±27.2
     - ±24.6
     - ±27.4
   * - Ripple at 30 uA, peak to peak (mV, model)
     - 39.1
     - 29.3
     - 53.3
   * - Predicted mean vout at 0 uA (V, model)
     - 2.957 to 3.077
     - 2.955 to 3.069
     - 2.966 to 3.086
   * - Predicted mean vout at 30 uA (V, model)
     - 2.944 to 3.063
     - 2.942 to 3.057
     - 2.953 to 3.074
   * - Mean vout at 30 uA with mismatch (V, extracted)
     - 3.014 to 3.016
     - 3.006 to 3.010
     - 3.013 to 3.027

The extracted runs with mismatch that complete lie inside the predicted
bands. Their spread is small beside the budget, since five samples a corner
cover little of a 3 sigma range.

8. Comparator noise estimate
============================

ngspice has no periodic noise analysis, so the comparator's noise is an
estimate from a ``.noise`` run of the StrongARM held where a decision
begins, with the divider and the reference filter (``make noise``,
schematic, ``doc/curves.rst``, Section 6). The noise is integrated from
1 kHz up to the bandwidth of the pair's integration window. The following
table gives the estimate with vmid at twice vdd.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (estimate, schematic)
     - tt
     - slow
     - fast
   * - Noise bandwidth (MHz)
     - 834
     - 424
     - 1254
   * - Input noise at the tap, rms (uV)
     - 517
     - 418
     - 604
   * - Input noise at vout, rms (mV)
     - 1.29
     - 1.05
     - 1.51

The rhigh units make noise, and the divider's density at the tap is 1.05 to
1.11 times that of its Thevenin resistance. At 1.5 mV rms at vout the
estimate is about a sixth of the comparator's offset at 1 sigma referred to
vout, 9 mV, so it moves neither the trip nor the ripple measurably.

9. Control logic
================

``pump_ctrl`` is synthesisable SystemVerilog of 12 flops (``doc/logic.rst``).
Its self-checking bench against a reference model in Python finds no failed
check in 26,190 slots, and its reset test in Icarus finds no unknown output.
``flow/run.sh`` takes it through the kit's stock OpenROAD flow on
ihp-sg13g2 with a 5% derate at the flow's slow and fast corners. The kit's
Liberty is characterised at 1.08 V for the slow corner and 1.32 V for the
fast corner, not at the pump's 1.05 and 1.35 V, and the slack in the
following table is that of the Liberty corners.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (routed and extracted)
     - Slow
     - Fast
     - Limit
   * - Setup slack (ns)
     - 23.44
     - 24.24
     - at least 0
   * - Hold slack (ns)
     - 0.519
     - 0.088
     - at least 0
   * - Routing and DRC violations
     - 0
     - 0
     - 0

10. Area and capacitors
=======================

The core measures 571 um by 406 um, 231,680 um2. Its capacitors are
cap_cmim in 50 um units, and the following table gives the MIM area of each
block. The core holds 160,000 um2, within the 174,800 um2 that the kit's rule
MIM.gR allows.

.. list-table::
   :header-rows: 1
   :widths: 24 52 24

   * - Block
     - Capacitors
     - MIM area (um2)
   * - doubler1
     - C1a and C1b 8 units each, CL1 4 units
     - 50,000
   * - doubler2
     - C2a and C2b 2 units each, Cout 40 units
     - 110,000
   * - sense
     - tap, tracking and reference filter capacitors
     - 6,667
   * - clkgen, lvlshift
     - none
     - 0

``doc/figures/core_layout.png`` shows the drawn core. The two flying
capacitors of each stage are interleaved in the array, and each NMOS
switch with its selectors and tie sits in one isolated p-well.

.. image:: figures/core_layout.png

11. Typical curves
==================

The curves are whole-pump runs on the extracted core without mismatch,
made by ``make curves`` outside CI (``doc/curves.rst``), with the control
logic in the decks. The runs that ngspice stopped with "timestep too small"
were repeated with Gear, which the curves mark. The pump regulates up to
50 uA at tt and fast and up to 40 uA at the slow corner. At 30 uA the mean
vout moves by 16 mV over the three corners and the ripple stays within 21
to 52 mV.

.. image:: figures/output_vs_load.png

.. image:: figures/efficiency_vs_load.png

.. image:: figures/startup.png

.. image:: figures/ripple.png

12. Corners and crossings
=========================

The sign-off corners are tt (1.20 V, 27 C), slow (ss, 1.05 V, -20 C) and
fast (ff, 1.35 V, 85 C). Each block's bench was also run once at six
crossings outside CI (``make crossings``, schematic, ``doc/crossings.rst``):
ss at 1.05 V and 85 C, ff at 1.35 V and -20 C, ff at 1.05 V and 85 C, ss at
1.35 V and -20 C, and the slow and fast transistor corners with rhigh and
MIM at the opposite corner. Every block row is met there after two mends,
the dead-time inverters' channel length and the first doubler's n-well hold
capacitors.

The first sign-off run on the extracted core showed the level shifters
slowed past the dead time by their wiring at the slow corner, so the pump
could not hold 30 uA there. The shifters were laid out anew with short
latch wiring, and the extracted pump now holds 30 uA at slow with 69% of
the transfers running.

13. Design limits
=================

The following limits apply to this version.

* The well forward bias reaches 0.585 V at tt in the start-up bench,
  against 0.3 V. The worst junctions are the comparator's strobe shifter
  drain and the second stage's p-well B in the cold start.
* ngspice stops 6 of the 18 regulation runs and the slow and fast start-up
  runs with "timestep too small", so those figures are taken from the runs
  that complete.
* The pump does not hold 50 uA at the slow corner. It runs every transfer
  at 2.948 V.
* The efficiency at 30 uA is 42.0% at tt, below the 50% stretch row.
* The clock generator and the sense block are not drawn, and their wiring is
  an estimate in the top level.
* The comparator's mismatch sweep was run with the earlier strobe shifter,
  and its noise is an estimate from ``.noise``, since ngspice has no
  periodic noise analysis.
* The kit's Liberty is characterised at 1.08 V and 1.32 V, not at the
  pump's 1.05 and 1.35 V.
