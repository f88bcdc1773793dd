.. ==============================================================================
.. curves.rst    Datasheet curves and comparator noise estimate
.. ==============================================================================

==============================================
Datasheet curves and comparator noise estimate
==============================================

1. Design
=========

The pump raises vdd to vmid in the first doubler and vmid to vout in the
second, and the sense block skips single transfers whenever the divider tap
is above the 1.20 V reference. The curves below are whole-pump transients
in ngspice with the drawn core as extracted (Magic's capacitance extraction
with the isolbox devices added) and the clock generator and the sense block
as schematics. Every curve is marked extracted for that reason. The
comparator noise figures come from a small-signal ``.noise`` run of the
sense block as a schematic. ngspice has no periodic noise analysis, so they
are an estimate.

The sweeps run outside CI from ``sweeps/curves.toml``, which holds the
netlists, corners and simulator options of the sign-off configuration and
three benches (load, startup and noise). The corners are the limits' tt
(1.20 V, 27 C), slow (ss, 1.05 V, -20 C) and fast (ff, 1.35 V, 85 C), with
no mismatch.

2. Runs
=======

The following command made every curve in this document, from the
project's root, outside CI. It runs the load sweep at the three corners, the
points that the trapezoidal rule stopped again with Gear, the start-up
bench at the three corners and its fast run again with Gear, and then the
plot script.

.. code-block:: none

   make curves

The noise figures of Section 6 come from ``make noise``. The load and
start-up runs were made after the level shifters' layout was mended
(design failures, note 25) and with the control logic in the decks. The
noise runs simulate the sense block alone, which neither change touches.

3. Output voltage and efficiency against load
=============================================

The load bench (``benches/load.sp``) draws the constant current ``iload``
from vout, set by ``--at iload``, with the supply, clock, enable and
reference of the regulation bench. vmid starts at twice vdd and vout at
2.93 V, because the first transfers from the operating point lift vout by
60 to 80 mV. Each run lasts 2.5 us, or 6.5 us without a load, where a burst
period is about 2 us. ``scripts/measure_load.py`` takes the figures from
0.5 us to the end of the run, over the whole burst periods in that span.
Efficiency is the output power over the power drawn from the supply source,
as in the regulation bench.

The first table gives the mean vout and the peak-to-peak ripple at each
load (``doc/figures/output_vs_load.png``, extracted).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Load (uA)
     - tt, V / mV
     - slow, V / mV
     - fast, V / mV
   * - 0
     - 3.018 / 39.3
     - 3.008 / 14.8
     - 3.027 / 55.0
   * - 5
     - 3.015 / 30.2
     - 3.006 / 16.3
     - 3.026 / 55.7
   * - 10
     - 3.013 / 31.9
     - 3.004 / 16.5
     - 3.019 / 46.6
   * - 20
     - 3.009 / 34.3
     - 3.001 / 19.6
     - 3.016 / 50.3
   * - 30
     - 3.005 / 35.9
     - 2.997 / 20.6
     - 3.013 / 51.8
   * - 40
     - 3.001 / 38.0 (b)
     - 2.993 / 21.8
     - 3.010 / 44.8
   * - 50
     - 2.998 / 44.0 (b)
     - 2.946 / 32.2 (a)
     - 3.005 / 56.2 (b)

(a) The pump runs every transfer and skips none in the last microsecond, so
vout is below the trip and is not regulated. (b) From the Gear run of
Section 7.

The second table gives the efficiency and the supply current
(``doc/figures/efficiency_vs_load.png``, extracted).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Load (uA)
     - tt, % / uA
     - slow, % / uA
     - fast, % / uA
   * - 0
     - 0 / 16.4
     - 0 / 19.8
     - 0 / 20.5
   * - 5
     - 27.6 / 45.5
     - 26.2 / 54.6
     - 30.3 / 37.0
   * - 10
     - 34.1 / 73.6
     - 31.9 / 89.8
     - 31.5 / 71.1
   * - 20
     - 39.7 / 126.6
     - 35.2 / 162.4
     - 37.6 / 118.9
   * - 30
     - 41.7 / 180.3
     - 36.9 / 232.1
     - 40.7 / 164.9
   * - 40
     - 44.4 / 225.7 (b)
     - 37.7 / 303.4
     - 41.3 / 216.1
   * - 50
     - 45.4 / 275.7 (b)
     - 40.3 / 348.5 (a)
     - 42.2 / 264.2 (b)

At tt and fast the pump regulates up to 50 uA, and the mean vout falls by
20 mV from no load to 50 uA at tt. At 30 uA the efficiency is 41.7% at tt
and the no-load supply current 16.4 uA. At the slow corner the pump
regulates up to 40 uA, where 90% of the transfers run. At 50 uA it runs
every transfer, and vout falls at 12 mV/us from 2.95 V at the end of the run.

4. Ripple
=========

``doc/figures/ripple.png`` (extracted) shows vout about its mean over the
last 2 us of the 0 and 30 uA load runs at each corner. The legend gives the
peak-to-peak ripple of the measured span, as in the first table of
Section 3. Without a load one burst lifts vout by 39 mV at tt and 55 mV at
fast, and vout then falls on the divider current. At 30 uA the ripple is
36 mV at tt, 21 mV at slow and 52 mV at fast.

5. Start-up
===========

The start-up bench (``benches/startup.sp``) starts with every node
discharged, raises vdd in 1 us and en at 2 us with 30 uA drawn.
``doc/figures/startup.png`` (extracted) shows vout up to 14 us, where en
falls, with the band of 5 % about 3.0 V. The table gives the figures that
``scripts/measure_startup.py`` and the deck print from the same runs, with
the settle window from 2 to 14 us.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - t_settle_us
     - vout_final_v
     - vpair_max_v
     - pgood_rise_us
   * - tt
     - 3.38
     - 3.005
     - 3.49
     - 3.82
   * - slow (Gear)
     - 9.23
     - 3.006
     - 3.47
     - 10.52
   * - fast (Gear)
     - 2.18
     - 3.014
     - 3.52
     - 2.42

The largest well forward bias (well_fwd_max_v) of the same runs is 0.58,
0.60 and 0.55 V at tt, slow and fast, above the 0.3 V of the wells row.

6. Comparator noise estimate
============================

The noise bench (``benches/noise.sp``) holds the StrongARM where a decision
begins. The tail is on, the precharge is off, and both sides of the latch
are still at vmid, held there by 1 GH inductors that leave each node to its
own capacitance above about 100 Hz. vout is 3.0 V, within a few millivolts
of the trip, from an ideal source that also carries the small-signal input.
The output is the differential voltage of the pair's drains, and ngspice
refers its noise to vout. The tap figures are those at vout times the
divider ratio of 0.4.

The pair integrates its current on its drain nodes until they fall by the
threshold of the latch NMOS, which then starts the regeneration. A window
of that length t_int has a noise bandwidth of 1/(2 t_int), so the noise is
integrated from 1 kHz to that frequency. The bench finds t_int from the
drain capacitance (an ac probe at 100 MHz), the latch NMOS threshold at its
operating point and the pair's current. The drain capacitance of the
schematic has no wiring, so t_int is short and the band wide, which errs
towards more noise. The divider and the reference filter have their poles far below
the band, at 88 and 210 kHz, so their whole noise enters. The lower edge stands
for a 1 ms observation of vout, and noise below it behaves as a slow drift
of the trip.

The table gives the estimate at each corner with vmid at twice vdd.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Integration time t_int (ns)
     - 0.60
     - 1.18
     - 0.40
   * - Noise bandwidth (MHz)
     - 834
     - 424
     - 1254
   * - Pair current a side (uA)
     - 8.2
     - 4.4
     - 11.4
   * - White input noise at the tap (nV/rtHz)
     - 19.6
     - 21.1
     - 20.2
   * - Input noise at the tap, rms (uV)
     - 517
     - 418
     - 604
   * - Input noise at vout, rms (mV)
     - 1.29
     - 1.05
     - 1.51
   * - Divider noise at the tap, rms (uV)
     - 31
     - 42
     - 31

With vmid at 1.6 V the input noise at vout is 1.29, 1.04 and 1.55 mV rms at
tt, slow and fast. The pair's own thermal noise dominates. At 1.5 mV rms the
estimate is a tenth of the 15 mV bound of the comparator offset row and a hundredth
of the 150 mV ripple limit, so noise moves neither the trip nor the ripple
measurably.

Two checks guard the estimate. The rhigh units make noise, because the
divider's density at the tap at 10 kHz is 1.05 to 1.11 times
sqrt(4kTR) of its Thevenin resistance of 2.4 units (68 to 84 nV/rtHz).
No device reads negative, because every output density is positive
(``noise_valid`` is 1) and the white input noise at the tap is 1.11 times
the pair's own thermal noise with a gamma of 2/3. The tail is a fully-on
switch, whose noise is common mode and leaves the differential output.

7. Runs that stopped
====================

Five runs stopped with "timestep too small" in the isolbox diodes of the
first doubler and gave no figures. The load runs at 40 and 50 uA at tt
stopped at 1.27 and 2.07 us, the fast one at 50 uA at 1.17 us, and the slow
and fast start-up runs at 4.12 and 15.56 us. Each was repeated with
``method=gear`` in place of the trapezoidal rule (``-D method=gear``), with
every other option kept, and each then ran through. Their figures stand in
the tables above and their curves in the figures, marked Gear. The Gear
method is not part of the sign-off configuration.

The runs' wall times, which on one thread each are close to their CPU
time, add to 1,580 s for the 21 load runs, 310 s for their three Gear
repeats, 1,130 s for the three trapezoidal start-up runs and 1,740 s for
the two Gear start-up runs, about 4,800 s in all. A slow Gear repeat at
40 uA, left from the sweep's earlier list, also ran and is not used.
