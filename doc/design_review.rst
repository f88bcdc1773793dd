.. ==============================================================================
.. design_review.rst    Review findings of the plan and their cover
.. ==============================================================================

=============================
Design review of the 3.0 V rail
=============================

1. Scope
========

The plan of the pump was reviewed before design work by reviewers who had no
part in it. They worked concrete cases through it by hand and with small
charge-iteration scripts, and nothing was simulated at that stage. A second
set of cases came later from a reading of the plan and the specification.
Every case is listed below with its severity, the fix that was made, the
test or run that covers it and the result so far. Results name the bench and
corner and are schematic simulations unless marked otherwise.

2. First review
===============

The first review found the twelve cases in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - 1
     - A dead time between the two bottom plates of a doubler lets the
       cross-coupled PMOS conduct backwards from the output, which costs
       84 to 126 uA at typical.
     - fatal
     - The non-overlap sits inside each bottom-plate inverter. Each plate
       floats through the dead time and both plates then move together from
       one phase's true and complement signals.
     - ``regulation`` prints ``reverse_charge_pc``. The doubler benches
       print the plate skew.
     - No backward charge at any corner (``regulation``, schematic).
   * - 2
     - First-stage bottom-plate inverters in sg13_hv on vdd have too little
       overdrive at ss and -20 C.
     - fatal
     - The first stage's inverters and their taper are sg13_lv.
     - ``doubler1`` bench, plate edge at the slow corner.
     - Met. The first stage's plate edges take 0.3 to 0.5 ns before the
       switches conduct, well inside the half period (``doubler1``,
       schematic).
   * - 3
     - The first stage runs out of gate drive at the slow corner.
     - serious
     - C1a and C1b are 60 pF, CL1 is 90 pF, and the switches are sized at
       ss, 1.05 V and -20 C.
     - ``main_corners`` and ``vout_mean_30ua`` at the slow corner,
       ``doubler1`` switch resistance.
     - Met at the slow corner with and without mismatch (``regulation``,
       ``doubler1``, schematic).
   * - 4
     - vmid in regulation is set by charge balance and not by 2 vdd.
     - serious
     - The balance formula is used for the budgets.
     - ``regulation`` prints ``vmid_mean``.
     - vmid is 1.88, 2.08 and 2.28 V at the slow, typical and fast corners,
       as the formula gives (``regulation``, schematic).
   * - 5
     - Start-up is limited by the switch thresholds, so an RC estimate and a
       linear model are optimistic.
     - serious
     - Start-up path from vdd to vmid and from vmid to vout. The model must
       conduct only above threshold.
     - ``startup`` at every corner, ``model_startup``.
     - Start-up takes 3.38 us at tt on the extracted core (``startup``),
       where the slow and fast runs stop. The model conducts only above
       threshold and is within 2.6 to 4.3% of the transistors' start-up at
       every corner (``model``).
   * - 6
     - A well selector engages only a threshold past its terminal, so a top
       plate that overshoots forward-biases its junction.
     - serious
     - Each well selector is gated by the opposite top plate, as the switch
       is, so the well follows its terminal with the phase.
     - ``startup`` prints ``well_fwd_max_v``, held by the row ``wells``.
     - Open. The doubler benches stay under 0.3 V, but start-up reaches
       0.70 to 0.78 V, see Section 4 and case 15.
   * - 7
     - Plate parasitics cost about 14 uA and not 5 uA.
     - serious
     - Budget raised, expected efficiency 46%.
     - ``efficiency`` row.
     - Met, 51% at typical (``regulation``, schematic).
   * - 8
     - The CI time budget left out fault reruns and stretch runs.
     - serious
     - Faults aim at block benches, benches use a 1 ns step.
     - CPU time per simulated microsecond and CI wall time in the README.
     - Measured, see the README.
   * - 9
     - HV devices gated from vdd have little overdrive at ss and -20 C.
     - serious
     - Each such device is sized at the slow corner over vmid from 1.0 to
       2.6 V.
     - ``lvlshift`` bench at the slow corner with vmid stepped from 1.0 to
       2.6 V.
     - Met. It flips at every step at all three corners, at most 11 ns at
       1.0 V (``lvlshift``, schematic).
   * - 10
     - A gating flip-flop that samples on the rising edge passes a runt
       phase.
     - minor
     - A latch transparent while clk is low gates the clock.
     - ``clkgen`` bench toggles run near the rising edge and prints the
       narrowest phase pulse.
     - Met. The narrowest pulse is 44 ns (``clkgen``, schematic).
   * - 11
     - Small errors in the accuracy and headroom sums.
     - minor
     - Sums corrected, the 0.4 ratio and the 3.0 V trip kept.
     - ``vout_mean_0ua`` and ``vout_mean_30ua`` rows.
     - Met at every corner, with five mismatch samples at each, from 2.958
       to 3.116 V (``regulation``, schematic).
   * - 12
     - The kit's fast Liberty is characterised at 1.32 V, below the 1.35 V
       supply maximum.
     - minor
     - The caveat goes into the datasheet beside the slack.
     - ``flow_hold_slack`` row.
     - Met. The flow gives 0.088 ns of hold slack and 23.44 ns of setup
       slack at the Liberty corners with no violation, and the datasheet
       states the Liberty voltages beside them (``flow``).

3. Second review
================

The second reading gave the three cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - 13
     - A 30 uA window of a few microseconds that starts from ``.ic`` at
       3.0 V can pass the mean and ripple rows while the pump cannot hold
       its output.
     - serious
     - The 30 uA figures count only when the pump still skips cycles in the
       window's last microsecond.
     - Row ``holds_30ua`` on ``regulation.skips_30ua``.
     - Met. The pump skips cycles to the end of the window at every corner
       (``regulation``, schematic).
   * - 14
     - Rows that the specification gives on the extracted layout can pass on
       the schematic.
     - serious
     - A configuration of kind analog for the drawn core, with the mean,
       ripple and efficiency rows on the pump with the extracted core.
     - Every whole-pump bench in ``signoff/pump.toml`` runs on the
       extracted core, and ``signoff/core.toml`` signs the drawn core off.
     - Built. The extracted core holds 30 uA at every corner in the runs
       that complete, see Section 5.
   * - 15
     - On a cold start the PMOS n-wells float while top plates rise, so the
       top-plate junction charges the well with a forward bias.
     - serious
     - Not made yet. The planned fix holds the bottom plates low and
       precharges the n-wells while en is low.
     - ``startup`` prints ``well_fwd_max_v``.
     - Still open and listed. The forward bias at start-up is 0.70 to
       0.78 V, see Section 4.

4. Review of the first build
============================

The review of the first build numbered its findings 13 to 27, after the
twelve of the first review, and the table keeps those numbers. They are
distinct from cases 13 to 15 above. Results are from the sign-off run of
this version on the schematic unless marked otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - 13
     - The capacitors needed 2.9 times the MIM that the kit's rule MIM.gR
       allows.
     - fatal
     - 160,000 um2 of cap_cmim in the core in 50 um units, 6,667 um2 in the
       sense block, n-well hold capacitors as HV PMOS capacitors.
     - The README gives the MIM area of each block. DRC of the drawn core.
     - Fixed. The core is drawn by ``layout/core.py`` with 160,000 um2 of
       MIM, and ``signoff/core.toml`` passes its DRC in CI.
   * - 14
     - The level shifter's latch nodes are kicked below ground at every
       input edge.
     - serious
     - Charge-cancelling dummies on each latch node.
     - ``lvlshift`` bench with the junction scan, rows ``shifter_kick`` and
       ``shifter_wells``. The start-up bench's group ``shifters``.
     - Fixed. The kick is 100 to 115 mV against 0.2 V.
   * - 15
     - The planned start-up fix could not close the wells row.
     - serious
     - Stage-1 pull-ups off while en is low, each stage's n-wells fed from
       its own input, the scan split by window and device group.
     - ``startup`` with ``well_fwd_<window>_<group>_v``, doubler benches.
     - Handled, and the wells row is still open and listed, see Section 5.
   * - 16
     - The isolated p-wells' junctions were simulated nowhere.
     - serious
     - The kit's isolbox on each isolated p-well, its NWell terminal on the
       same side's n-well.
     - ``wells`` and efficiency with isolbox, LVS of the drawn core through
       the kit's KLayout deck.
     - Fixed in the netlists and simulated. The drawn core matches in the
       kit's KLayout LVS deck in CI, which stands in for signoff's LVS, and
       the whole-pump benches simulate the extracted core with its boxes.
   * - 17
     - Comparator mismatch spread the output about 3.5 times the budget.
     - serious
     - StrongARM on vmid with a 16 um2 pair, divider units 1 um wide,
       ``make mismatch`` with 20 samples a corner.
     - ``sense`` offset, ``make mismatch`` recorded in the mismatch note.
     - Fixed. 3.62, 3.28 and 3.65 mV at 1 sigma at tt, slow and fast, run
       with the earlier strobe shifter.
   * - 18
     - The start-up row passed a pump that stalls.
     - serious
     - Locked row ``startup_final``.
     - ``startup_final`` at every corner.
     - Handled. The row is measured wherever the start-up run completes,
       see Section 5.
   * - 19
     - Three project checks could not fail where they should.
     - serious
     - Hold check on the mismatch samples with no edge a failure, the
       second-stage gain read from vin after five time constants, no-load
       figures that fail without a whole burst period.
     - ``tests/test_measure_regulation.py``, ``doubler2`` bench,
       ``holds_30ua``.
     - Fixed. The tests with a stalled, a dead-clock and a burst-free
       record pass.
   * - 20
     - CI took 47 minutes.
     - serious
     - All-MOS dead-time delay in clkgen and no ``trtol=1`` in the
       whole-pump options.
     - CI wall time and CPU per simulated microsecond in the README.
     - Handled, with the figures in the README.
   * - 21
     - The measurement tests did not pin the averaging.
     - minor
     - Asymmetric sawtooth, varying vdd and a no-edge case, deck
       measurements that fail when their search finds nothing.
     - ``tests/test_measure_regulation.py``, ``tests/test_stress_scan.py``.
     - Fixed.
   * - 22
     - Block benches loaded their blocks with ideal stand-ins and ran a
       stage above its rating.
     - minor
     - Each block loaded by its next stage, inputs from the corner, no
       stage above 3.6 V.
     - Block benches at every corner.
     - Fixed.
   * - 23
     - A comparator strobed right after each edge sees vout before that
       edge's transfer lands.
     - serious
     - Strobe 20 to 25 ns after each edge, and a clkgen latch that captures
       run a few ns before the next edge.
     - ``sense`` prints the strobe delay and the strobe-to-run time,
       ``clkgen`` the narrowest pulse and lost or double toggles,
       ``ripple_0ua`` and ``ripple_30ua``.
     - Fixed. No lost or double toggle at any corner.
   * - 24
     - An NMOS gated by the complement of en cannot precharge an n-well to
       its stage input.
     - serious
     - Each stage's n-wells fed from its own input by an HV PMOS gated by
       its own output. In the second stage each n-well is now tied to its
       own top plate by a PMOS gated by vout, which followed the plates'
       cold-start edges better.
     - ``wells`` split by window and group at every corner, ``core_wells``
       on the extracted core.
     - Fixed as planned. The wells rows stay open, see Section 5.
   * - 25
     - A StrongARM on vdd cannot keep its input pair saturated with its
       inputs at 1.20 V.
     - serious
     - StrongARM precharged and latched from vmid with sg13_hv devices,
       run held high while vmid is below about 1.5 V.
     - ``sense`` offset with 20 samples a corner, ``startup_final``, the
       mean output rows.
     - Fixed. The double-tail on vdd was tried as a fourth attempt and set
       aside for its supply current.
   * - 26
     - Removing ``trtol=1`` alone left CI near 29 minutes.
     - serious
     - Load release left to the start-up bench, a regulation bench of
       2.5 us at 30 uA and a no-load part.
     - CI wall time in the README.
     - Handled, with the figures in the README.
   * - 27
     - Disabling the first stage's pull-ups while en is low left one plate
       floating.
     - minor
     - While en is low both pull-downs are on and both pull-ups off.
     - An en-low pulse from 14 to 15 us in the start-up bench, window
       ``enlow``.
     - Fixed in the netlist. The window's figure is in Section 5.

5. Open cases
=============

Two cases stay open after the sign-off run of this version on the
extracted core, and both are in ``signoff/pending``.

The first is the well forward bias (cases 6 and 15, findings 15 and 24).
The tt start-up run gives 0.585 V. The worst junction is the drain of the
comparator's strobe shifter NMOS, whose node is kicked below ground at
every clock edge. The switches reach 0.549 V at the second stage's p-well B
above vmid, and the level shifters 0.28 V. The core bench on the extracted
core gives 0.52 to 0.58 V at the same p-well.

The second is a simulator stop. ngspice ends 6 of the 18 regulation runs
and the slow and fast start-up runs, mostly with "timestep too small" in
the first stage's isolbox diode, and signoff voids those runs. The rows
they feed are listed with a reason that starts with 'tool:' and with the
figures of the runs that completed, all of which are within their limits
(failure note 18). The first run on the extracted core also missed the hold
at 30 uA at the slow corner and the stress row, and the level shifters'
layout mended both (failure notes 25 and 26).
