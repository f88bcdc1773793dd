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
     - Start-up takes 5.0 to 11.5 us (``startup``, schematic). The model is
       not built yet.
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
     - Not built yet. The control logic and its flow come later.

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
     - Not built yet. The core is not drawn.
     - Open, listed in ``signoff/pending``.
   * - 15
     - On a cold start the PMOS n-wells float while top plates rise, so the
       top-plate junction charges the well with a forward bias.
     - serious
     - Not made yet. The planned fix holds the bottom plates low and
       precharges the n-wells while en is low.
     - ``startup`` prints ``well_fwd_max_v``.
     - Still open and listed. The forward bias at start-up is 0.70 to
       0.78 V, see Section 4.

4. Open cases
=============

Two cases stay open after this round, and both are in ``signoff/pending``.

The first is the well forward bias at start-up (cases 6 and 15). Limiting the
bottom-plate drive and holding each n-well to its stage output brought the
doubler benches, which start near regulation, to 0.13 to 0.18 V in the
first stage and 0.19 to 0.28 V in the second. The start-up bench still shows
0.70 to 0.78 V in the second stage's switches. One run of the start-up bench
at typical, made before the comparator change below, kept only the part
after 12 us, in regulation and through the load release. Its largest
forward bias was 0.48 V, at the level shifter's latch node falling below
ground. The planned fix holds every bottom plate low while en is low and
precharges the n-wells from vdd, then releases them at enable.

The second is the comparator topology. With the first comparator, a
StrongARM, two of five slow-corner mismatch samples regulated at 3.34 V or
did not settle, because its input pair had almost no gain before the latch
with the inputs above vdd. A double-tail comparator replaced it. Its offset
sigma is 9.5 mV in eight typical samples of the ``sense`` bench, and the
mean output now stays between 2.958 and 3.116 V over five mismatch samples
at each corner (case 11). The specification names a StrongARM, so the change
is listed.
