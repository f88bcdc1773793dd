.. ==============================================================================
.. failures.rst    Design failures met and their fixes
.. ==============================================================================

==========================
Design failures and fixes
==========================

Each note gives the failure as it was seen in simulation, its cause and the
fix. All runs are schematic simulations in ngspice.

1. Level shifter output skew
============================

The first level shifter had 5.1 ns of skew between out and outb at vmid
1.0 V at the slow corner (3.1 ns at typical). The latch nodes rise slowly
through the long cross-coupled loads but fall fast through the pull-downs.
The first buffer inverters now have a low threshold (PMOS 0.3 um instead of
0.6 um), which brought the skew to 1.13 ns at 1.0 V and to 0.21 ns or less
from 1.4 to 2.6 V.

2. Comparator trip moved by latch loading
=========================================

With the StrongARM outputs driving the SR latch gates directly, the two
outputs were loaded unequally depending on the stored state, and the trip
moved by more than 20 mV. Two identical inverters now sit between the
comparator and the latch, and both are in the same state during reset.

3. Kickback on the reference
============================

With only 1 kOhm and 1 pF on vref, kickback moved vref by about 16 mV against
about 6 mV on the 5 pF tap, so the comparator decided the wrong way. The
reference input now sees one 150 kOhm rhigh unit and 5 pF inside the sense
block, which matches the tap's capacitance and keeps kickback off the
reference line.

4. Comparator offset from a strong tail
=======================================

With the input common mode at vdd and a strong tail, the input pair ran at
about 0.7 V of overdrive with almost no gain before the latch, and the
offset sigma was 26 mV. A weak tail (0.3 um by 1 um) brought it to about
14.5 mV at typical. At the slow corner four of five mismatch samples did not
trip within 60 mV, and in the whole pump two slow-corner samples regulated
at 3.34 V or not at all. The StrongARM was then replaced by a double-tail
comparator (note 9).

5. Timestep collapse at clock edges
===================================

Whole-pump transients stopped with "timestep too small" a few nanoseconds
after a rising clock edge, at different cycles and corners. The collapse
was traced to the dead-time RC of clkgen, where an rhigh unit charges the
detector input. The same collapse appeared in the clkgen and sense benches
at the fast corner.
The whole-pump and block benches now run with ``trtol=1``, which held every
run of a full sign-off pass, at about 1.5 times the CPU time. An ideal
resistor in place of the rhigh unit also removed the collapse, which points
at the internal nodes of the kit's resistor model, but the design keeps the
kit's resistor.

6. Bottom plate below ground at the start of the doubler benches
================================================================

The first doubler bench started vmid from ``.ic`` with the top plates left
to the operating point, and the first edge drove bottom plate A 0.5 V below
ground. The junction scan reported it as the worst forward bias. The benches
now start both top plates at their running levels.

7. Backward-charge sign
=======================

The first regulation runs reported 12 to 26 pC of backward charge per
running cycle. The drain current of a PSP PMOS is positive from source to
drain, so the measurement had taken the forward transfer as backward. With
the sign corrected no backward charge is seen.

8. n-well forward bias at plate edges
=====================================

The first start-up runs reported 0.67 V of forward bias between vout and the
n-well of a second-stage output switch, and later 0.82 V between a top plate
and its n-well. The bottom-plate drivers were strong enough to move a plate
in under a nanosecond. A top plate then jumped past its rail by nearly the
whole excess of the stage before the switch could pass the charge, and each
well was coupled through the switch junctions faster than its selectors
could follow. Hold capacitors from each well to the rail it sits near, on
their own, moved the fault from the n-wells to the p-wells, and wider
selectors made it worse because they add junction capacitance. The drivers
are now limited to a few mA (first stage 48 um and 20 um, second stage
10 um and 4 um), so a conducting top plate passes its rail by less than
Ron times I, and each n-well is held to its stage output by a cap_cmim.
Hold capacitors on the p-wells were tried as well and left out, because
they slowed the p-wells on the falling edge of a cold start. The doubler
benches, which start near regulation, now show 0.13 to 0.18 V in the first
stage and 0.19 to 0.28 V in the second. Start-up still exceeds 0.3 V, see
the pending list.

9. Double-tail comparator
=========================

The first double-tail version had an 8 um by 1 um input pair. Its shared
tail node leaked up to near the gate voltage during reset, so when the tail
switched on the drains fell together with it and the pair stayed in triode.
The gain before the latch was 0.3 and the cycle drew 3.8 uA. A 3 um by 1 um
pair on a 0.15 um by 2 um tail fixed it. A strong second-stage tail (2 um by
0.13 um) then fought the release devices for several nanoseconds a cycle,
and it was cut to 0.3 um by 0.5 um. With the collapse switch driven by the
decision alone, the latch never reset at the slow corner, since the held
decision kept the first-stage drains low. The switch now sits in series with
a device on strobe.
