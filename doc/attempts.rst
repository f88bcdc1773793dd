.. ==============================================================================
.. attempts.rst    Recorded attempts on rows still missed
.. ==============================================================================

=====================================
Recorded attempts on missed rows
=====================================

1. Well forward bias
====================

The row ``wells`` holds the largest forward bias of any switch junction
against its well, over start-up and the load release, to 0.3 V. Each attempt
below was judged by the ``startup`` bench on the schematic, with the junction
scan typed out by ``scripts/stress_scan.py``.

The attempts so far are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 46 25 25

   * - No.
     - Change
     - Largest forward bias
     - Where
   * - 1
     - Well selectors gated by the opposite top plate, strong bottom-plate
       drivers (first stage 160 um and 64 um, second stage 40 um and 16 um).
     - 0.67 V at typical
     - vout against the n-well of a second-stage output switch
   * - 2
     - As 1, with a 1 pF hold capacitor on every well, n-wells to the stage
       output and p-wells to the stage input.
     - 0.99 V at typical
     - a second-stage p-well against its top plate
   * - 3
     - As 1, with hold capacitors on the n-wells only.
     - 0.82 V at typical
     - a second-stage top plate against its n-well
   * - 4
     - Bottom-plate drive limited to a few mA (first stage 48 um and 20 um,
       second stage 10 um and 4 um), hold capacitors on every well.
     - 0.86 to 0.90 V at the three corners
     - a first-stage p-well against its top plate
   * - 5
     - As 4, with hold capacitors on the n-wells only.
     - 0.70, 0.72 and 0.78 V at fast, typical and slow
     - second-stage switches, top plate against well

Attempts 1 to 5 belong to the first build. The attempts below belong to the
build with the smaller capacitors, the isolated p-wells drawn from the kit's
isolbox and per-transfer skipping.

.. list-table::
   :header-rows: 1
   :widths: 4 46 25 25

   * - No.
     - Change
     - Largest forward bias
     - Where
   * - 6
     - While en is low both first-stage pull-downs on and both pull-ups
       off, first-stage p-wells clamped to their top plates, each stage's
       n-wells precharged from its own input by an HV PMOS gated by its own
       output, level shifter latch nodes with charge-cancelling dummies.
       Whole pump at typical, with the first build's comparator standing in
       for the sense block.
     - 0.40 V with en low, 0.52 V in start-up, 0.24 V in regulation,
       0.19 V at the release
     - second-stage p-wells above their top plates, with en low and at the
       first transfers
   * - 7
     - As 6, with the second stage's output-side n-well selectors cut to
       0.5 um by 2 um, so that an n-well keeps its last top-plate level
       through the low phase.
     - 0.53 V in start-up at typical, whole pump. In the doubler2 bench
       the later transfers fell from 0.57 to 0.20 V, and the first
       transfer of each side rose to 0.52 and 0.62 V.
     - second-stage p-well, and the first transfer of each n-well

Attempt 6 was the design until attempt 11 below, and attempt 7 was not kept. The
doubler2 bench also recorded four attempts on its first transfers, with
the first build's sizes (0.66 V at slow, and the stage locked), with
doubled drivers and halved switches (0.59 to 0.63 V), with a 0.2 pF in
place of a 1 pF n-well hold (0.62 V at typical) and with wider selectors
(0.52 to 0.57 V).

The analysis behind them is this. While vout is within a threshold of the
stage input, a rising top plate has to pass the falling one by a threshold
before the switch and the well selector, which share one gate, conduct.
The plate therefore passes its well by up to a threshold at the first
transfers of a cold start, whatever the selector's width, unless the well
already sits above the stage input. No node of the stage is above its input
before the first transfer, so a precharge from the stage's own nodes cannot
place it there. Regulation and the load release stay within 0.3 V.

The core bench, the drawn core alone in a cold start into 30 uA, then took
six more attempts on the second stage's n-wells, judged on the schematic at
typical. The following table lists them.

.. list-table::
   :header-rows: 1
   :widths: 4 56 20 20

   * - No.
     - Change
     - Largest forward bias
     - Where
   * - 8
     - Second-stage n-well precharge devices removed.
     - 0.586 V
     - switch A source above its n-well
   * - 9
     - Weak precharge from vmid, 0.5 um by 4 um.
     - 0.605 V
     - the same
   * - 10
     - Each n-well tied to its own top plate by a 4 um PMOS gated by vout.
     - 0.606 V
     - the same
   * - 11
     - As 10, 16 um.
     - 0.434 V
     - the same
   * - 12
     - As 11, without the n-well hold capacitors.
     - 0.450 V
     - bottom plate above vmid
   * - 13
     - As 11, tied through a series pair gated by the opposite bottom
       plate and by vout.
     - 0.531 V
     - second-stage p-well

Attempt 11 is kept. On the extracted core it gives 0.51 to 0.56 V at the
three corners, at the second-stage p-well above vmid, which the n-well lifts
through the isolbox junction as it follows its plate. In the cold start the
plates of a stage move together in a few tenths of a nanosecond, and a fix
that meets 0.3 V probably has to limit that motion rather than speed up the
wells.

2. Comparator topology
======================

The specification names a StrongARM comparator. The table lists the
attempts on it.

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - No.
     - Design
     - Result
   * - 1
     - StrongARM with a weak tail on vdd, first build.
     - 14.5 mV offset at 1 sigma at typical, and two of five slow-corner
       mismatch samples regulated at 3.34 V or not at all.
   * - 2
     - StrongARM on vmid with sg13_hv devices, 16 um2 input pair, strobe
       shifted up through a level shifter with series PMOS loads.
     - 3.62, 3.28 and 3.65 mV at 1 sigma at typical, slow and fast (20
       samples a corner, some runs voided). The whole-pump transient
       stopped with "timestep too small" at a strobe edge within 1 to 7 us
       at every corner.
   * - 3
     - As 2, with a plain cross-coupled strobe shifter with long loads.
     - The sense bench met its figures, and the whole pump still stopped at
       13.7 us at typical and at 4 ns at the slow corner, from a balanced
       latch at the start.

   * - 4
     - Double-tail comparator on vdd in place of the StrongARM, 16 um2
       pair, 8 um2 release and latch devices, strong latch tail.
     - 2.8 mV at 1 sigma at typical in 8 samples, but 25 uA of supply
       current in the comparator alone, so the no-load current of the pump
       reached 40.1, 30.1 and 55.3 uA at typical, slow and fast against
       40 uA. Its whole-pump runs stopped with the same timestep collapse
       in the start-up and heavy benches at every corner.

The fourth attempt showed that the collapse is not the StrongARM's, since
the double-tail pump stopped in the same diodes. The StrongARM on vmid of
attempt 3 is the design, and the collapse is listed on its own.

3. Hold at 30 uA on the extracted core
======================================

The row ``holds_30ua`` asks that the pump still skip transfers in the last
microsecond of its 30 uA window. The first sign-off run on the extracted
core missed it at the slow corner, with every transfer running and vout
falling from 2.96 V. The attempts on it are listed in the following table,
each judged by ``signoff sim signoff/pump.toml regulation --corner slow
--samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - No.
     - Change
     - Result at slow
   * - 1
     - Level shifters laid out with their internal nets on local Metal4
       rows, which cuts the latch nodes' wiring from 45 to 14 fF (design
       failures, note 25).
     - Met. vout_mean_30ua 2.996 V, 69% of the transfers running,
       efficiency 36.8% and 19.2 uA at no load. Two mismatch samples held
       at 3.004 and 3.006 V.

