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
     - Pending, see Section 4.
   * - 2
     - First-stage bottom-plate inverters in sg13_hv on vdd have too little
       overdrive at ss and -20 C.
     - fatal
     - The first stage's inverters and their taper are sg13_lv.
     - ``doubler1`` bench, plate edge at the slow corner.
     - Pending, see Section 4.
   * - 3
     - The first stage runs out of gate drive at the slow corner.
     - serious
     - C1a and C1b are 60 pF, CL1 is 90 pF, and the switches are sized at
       ss, 1.05 V and -20 C.
     - ``main_corners`` and ``vout_mean_30ua`` at the slow corner,
       ``doubler1`` switch resistance.
     - Pending, see Section 4.
   * - 4
     - vmid in regulation is set by charge balance and not by 2 vdd.
     - serious
     - The balance formula is used for the budgets.
     - ``regulation`` prints ``vmid_mean``.
     - Pending, see Section 4.
   * - 5
     - Start-up is limited by the switch thresholds, so an RC estimate and a
       linear model are optimistic.
     - serious
     - Start-up path from vdd to vmid and from vmid to vout. The model must
       conduct only above threshold.
     - ``startup`` at every corner, ``model_startup``.
     - Pending, see Section 4. The model is not built yet.
   * - 6
     - A well selector engages only a threshold past its terminal, so a top
       plate that overshoots forward-biases its junction.
     - serious
     - Each well selector is gated by the opposite top plate, as the switch
       is, so the well follows its terminal with the phase.
     - ``startup`` prints ``well_fwd_max_v``, held by the row ``wells``.
     - Pending, see Section 4.
   * - 7
     - Plate parasitics cost about 14 uA and not 5 uA.
     - serious
     - Budget raised, expected efficiency 46%.
     - ``efficiency`` row.
     - Pending, see Section 4.
   * - 8
     - The CI time budget left out fault reruns and stretch runs.
     - serious
     - Faults aim at block benches, benches use a 1 ns step.
     - CPU time per simulated microsecond and CI wall time in the README.
     - Pending, see Section 4.
   * - 9
     - HV devices gated from vdd have little overdrive at ss and -20 C.
     - serious
     - Each such device is sized at the slow corner over vmid from 1.0 to
       2.6 V.
     - ``lvlshift`` bench at the slow corner with vmid stepped from 1.0 to
       2.6 V.
     - Pending, see Section 4.
   * - 10
     - A gating flip-flop that samples on the rising edge passes a runt
       phase.
     - minor
     - A latch transparent while clk is low gates the clock.
     - ``clkgen`` bench toggles run near the rising edge and prints the
       narrowest phase pulse.
     - Pending, see Section 4.
   * - 11
     - Small errors in the accuracy and headroom sums.
     - minor
     - Sums corrected, the 0.4 ratio and the 3.0 V trip kept.
     - ``vout_mean_0ua`` and ``vout_mean_30ua`` rows.
     - Pending, see Section 4.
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
     - Pending, see Section 4.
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
     - Pending, see Section 4.
     - ``startup`` prints ``well_fwd_max_v``.
     - Pending, see Section 4.

4. Results
==========

To be completed from the runs.
