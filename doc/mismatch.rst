.. ==============================================================================
.. mismatch.rst    Comparator offset over fixed-seed mismatch samples
.. ==============================================================================

==============================
Comparator offset and mismatch
==============================

All figures in this document are schematic simulation results in ngspice
with the kit's mismatch models. None of them comes from silicon or from an
extracted netlist.

1. Design
=========

The sense block compares the divider tap with the filtered 1.20 V reference
in a StrongARM comparator that is precharged and latched from vmid with
sg13_hv devices, with a 16 um2 input pair and a 2 um2 NMOS latch pair a side.

The samples below were run with the strobe lifted to vmid by a level shifter
with series PMOS loads. That shifter has since been replaced by a plain
cross-coupled one with long loads, and the comparator core is unchanged. The
20-sample sweep has not been repeated on the present shifter, so these
figures are of the earlier version.

2. Method
=========

The sense bench ramps vout through the 3.0 V trip at 50 mV/us, up and then
down, once with vmid at 1.6 V and once at twice vdd. At each change of run it
averages the tap minus the reference over the two clock edges centred on the
deciding strobe. The mean of the rising and the falling crossing is the
offset at that vmid, and ``offset_mv`` is the one of the two with the larger
magnitude. The tap is measured directly, so the divider's mismatch is not in
``offset_mv``. It is in ``trip_v``, the mean vout of the four crossings.

Each sample draws the kit's mismatch of every device from a fixed seed, and a
seed gives the same draw at every corner. The following command, run from the
project's root, simulates the nominal case and 20 samples at each corner, two
runs at a time.

.. code-block:: none

   signoff sim signoff/pump.toml sense --corner tt,slow,fast --samples 20 -j 2 --out build/mismatch

One run of the bench takes 114 to 154 s of CPU, and the whole command took
54 minutes on two cores.

3. Offset at the tap
====================

The table gives the offset at the tap over the samples that completed at each
corner. Every one of them met the design target of 4 mV at 1 sigma.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - Corner
     - Samples
     - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Greatest (mV)
   * - tt
     - 18 of 20
     - -0.04
     - 3.62
     - -5.22
     - 7.10
   * - slow
     - 18 of 20
     - 0.02
     - 3.28
     - -4.35
     - 6.48
   * - fast
     - 16 of 20
     - 0.61
     - 3.65
     - -5.20
     - 7.27

Without mismatch the offset is 0.61, 0.43 and 0.30 mV at tt, slow and fast.
The offsets at vmid 1.6 V and at twice vdd differ by at most 1.6 mV in any
sample, and their sigma at 1.6 V is the larger one by up to 0.2 mV. The input
pair alone accounts for 2.5 mV at 1 sigma, from the kit's threshold mismatch
of 7 mV um for sg13_hv_nmos.

4. Trip and divider
===================

The trip in vout has a sigma of 12.0, 11.2 and 12.7 mV at tt, slow and fast.
Taking the comparator's offset out of each sample leaves the divider's part,
2.2 to 2.7 mV at 1 sigma at the tap, which is a ratio error of about 0.2% at
1 sigma. That is twice the 0.1% that the output accuracy budget assumes for
units 1 um wide. Wider units would bring it down with the square root of
their area.

5. Other figures
================

The table gives the spread of the bench's other figures over the same
samples.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt, mean and sigma
     - slow, mean and sigma
     - fast, mean and sigma
   * - decision_ns
     - 8.44, 1.10
     - 12.40, 1.16
     - 6.47, 0.54
   * - strobe_delay_ns
     - 21.56, 0.48
     - 26.15, 0.68
     - 21.69, 0.46
   * - ivmid_ua
     - 2.385, 0.032
     - 2.147, 0.025
     - 2.793, 0.048
   * - idd_ua
     - 1.710, 0.013
     - 1.113, 0.009
     - 3.171, 0.038
   * - vmid_release_v
     - 1.330, 0.017
     - 1.448, 0.020
     - 1.283, 0.017

``run_low_at_start`` was 0 in every sample. The slowest decision near the trip
was 15.2 ns at the slow corner.

6. Failed runs
==============

Eight of the 60 sample runs stopped with a timestep collapse at node vmid in
a quiet precharge phase, and signoff voided them. They are tt samples 5 and
15, slow samples 7 and 11, and fast samples 3, 8, 14 and 19. No run without
mismatch failed. The collapse moves from seed to seed with the bench's
options, so it is not tied to one circuit state. An earlier pass of the same
command with the same devices and ``gmin=1e-11`` in place of ``trtol=1``
voided seven other runs and completed seven of these eight. Over the two
passes together, 20, 19 and 20 samples completed at tt, slow and fast, with
an offset sigma of 3.47, 3.19 and 3.68 mV.
