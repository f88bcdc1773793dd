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

Attempt 5 is the design as it stands. The doubler benches, which start near
regulation, stay at 0.13 to 0.28 V with it, which points at the start-up
transient for the rest. The next attempt is the one of the second
review's case 15, which holds every bottom plate low while en is low and
precharges the n-wells from vdd before the selectors take over.
