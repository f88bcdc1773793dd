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

10. Second stage locked at a low gain
=====================================

With the first build's second-stage drivers (10 um and 4 um) on switches of
30 um and 60 um, the doubler2 bench stalled with vout about 1.15 V above
vmid, a gain of 1.69 at the fast corner and about 1.76 at typical. At each
edge the switch that is still on holds its top plate against the
current-limited driver, so the bottom plates swung while the top plates
stayed put. The drivers were doubled and the switches halved, which gives a
gain of 1.935 to 1.951 at the three corners.

11. Second-stage switch resistance read from a locked stage
===========================================================

The first build's doubler2 bench printed switch resistances above 1e7 ohm
at the fast corner. It started in the locked state of note 10, with vout at
1.95 vin and the top plates at vin and 1.95 vin, so the two switches that
it measured never conducted, and the gain read the initial condition. The
bench now starts vout at vin, reads the gain after five time constants, and
voids the run unless both top plates still cross mid-level at its end.

12. Level shifter latch kicked below ground
===========================================

Without a charge-cancelling device the latch node fell 370, 312 and 141 mV
below ground at the slow, typical and fast corners at every input edge. A
half-size dummy NMOS on each latch node, gated by the opposite input,
brought it to 115, 113 and 100 mV. The skew at vmid 1.0 V and the slow
corner grew from 1.15 to 2.9 ns, and stays at or under 0.5 ns from 1.4 V up.

13. Floating p-wells and a slow n-well precharge while en is low
================================================================

In a cold start of the core with en low, the isolated p-wells floated up
through the isolbox junctions to 0.40 to 0.48 V above their top plates, and
the first n-well precharge device (2 um) lagged the 1 us supply ramp by
0.59 V. A 4 um clamp from each first-stage p-well to its top plate while en
is low, and a 32 um precharge device, fixed both.

14. Undefined phase state during the supply ramp
================================================

With only clocked transmission-gate feedback, the phase state's slave sat
at mid-supply until vdd reached 0.83 V at the slow corner, because the
gates do not conduct below about the sum of the thresholds, and both phases
stayed low until then. A weak keeper that is never switched off, skewed
low, now sets ph2 high from 0.45 to 0.58 V of supply. A first keeper of
0.3 um by 0.5 um stopped the slave being written at the slow corner, and
0.3 um by 1.0 um delayed the state by 0.5 ns on one edge kind. It is
0.15 um by 1.0 um.

15. Clock generator skew and delay mismatch
===========================================

The complement skew reached 9.3 ps against an 84 ps edge at the fast
corner, 11% of the edge. Widening the complement inverter made it worse,
because the split saw the non-overlap gate's slow edge. A sharpening
inverter before the split and a small pass gate bring it to 2 to 9 ps. Next-tap
complements in the edge delay line made the state toggle 0.5 ns later on one
kind of clock edge than on the other, so each tap now has its own fast
complement. Dead-time inverters 1.0 um long gave only 2.1 ns at the fast
corner, and they are 1.2 um long.

16. Double-tail pair in triode from its first strobe
====================================================

The double-tail comparator on vdd with a 16 um2 pair and 1 um2 release
devices alternated its decision with the clock phase over about 6 mV of
input. Between strobes the shared tail leaked up to 1.02 V, within 0.2 V
of the gates, and on each strobe the drains fell with the tail in 2 ns, so
the pair never saturated and the decision rested on a few millivolts of
numerical noise. Release devices of 8 um2 load the drains enough that the
fall lasts 3 to 4 ns and the alternation is gone, and a 0.15 um by 10 um
device now holds the tail near its working level between strobes.

17. Latch PMOS weight in the double-tail
========================================

With a weak latch tail (1 um by 0.5 um) the latch PMOS sat near threshold
while the release devices let go, and 3 mV in one of their gates moved the
trip by 11.5 mV at the tap. The offset was 5.3 mV at 1 sigma at typical in
4 samples. A strong tail (4 um by 0.13 um) starts them in strong inversion,
the weight falls to 1.7, the decision at the slow corner takes 5 ns less,
and 8 samples gave 2.8 mV at typical. The cost is about 6 uA of supply
current.

18. Timestep collapse in whole-pump runs
=======================================

Whole-pump runs stop with "timestep too small", which ngspice reports in the
diodes of the first stage's isolbox A, after 50 ns to 20 us depending on the
bench, corner and comparator. The report names whichever isolbox comes first
in the netlist, since with the two boxes of the first stage swapped it named
box B. Of 24 stops, 20 fell between 19 and 36 ns after a clock edge, where
the comparator is strobed and decides, and the other four 2 to 5 ns after
one. In the one case probed nothing in the first stage was switching. The double-tail comparator on vdd collapsed as often as
the StrongARM on vmid, so the comparator's supply domain is not the cause.
These changes were each tried on one to five collapsing decks and none of
them held on all of them: gmin of 1e-10 and 1e-9 S, rshunt of 1e9 S, 1e12 S
or none, abstol of 1e-12 A, vntol of 1e-6 V, itl4 of 100, pivrel of 0.1 and
0.5, pivtol of 1e-20, trap damping (xmu 0.3), gear at reltol 1e-3, trap
with trtol=1, trap at reltol 1e-4, an RC filter on the comparator's vmid
supply, 20 fF on the comparator's latch nodes, ideal resistors in place of
the divider's rhigh units, resistors from each p-well to its top plate, and
copies of the isolbox model without its breakdown, reverse leakage, series
resistance or high-injection terms. Backward Euler ran four collapsing decks
through and gear at reltol 1e-4 three, at three to five and about two times
the CPU time. A rerun with gear inside the deck after a stop does not serve,
since signoff voids a run whose log holds the stop.

A run saved up to the stop showed the cause. The steps had grown to the
1 ns limit that the clock period sets, and the last step accepted carried
the comparator's logic through a whole decision at once, with the tail
drive, the SR latch and run all switching within it. The strobe and eval
nodes rang from step to step, as the trapezoidal rule does on a node whose
time constant is far below the step. No step from that point converged,
down to 1e-21 s. ngspice names the first device whose convergence test
fails, which is the isolbox's large diode, and with the boxes taken out it
named the supply node. The KLU solver, a step cap of 0.5 ns, trtol=1,
chgtol of 1e-17, damping with xmu 0.2, gear at reltol 5e-4 and the
trapezoidal rule at reltol 2e-4 or 1e-4 each still stopped one or more of
the four decks that stopped with KLU. Gear at reltol 1e-4 runs through but
costs 113 s of CPU per simulated microsecond against 30. The whole-pump
benches now cap the step at 0.2 ns with the KLU solver. That ran all 18
regulation runs through, and the four decks that had stopped with KLU
alone, at about 1.3 times the CPU of the uncapped step.

19. Strobe-delay node kicked below ground
=========================================

The start-up bench at typical shows the comparator's strobe-delay node lag
0.60 to 0.67 V below ground in every window, which forward-biases the drain
of the long NMOS that drives it. When the clock buffer falls, the gate
overlap of the two long inverter devices pulls lag down, and the NMOS
capacitor that loads lag is off near ground, so little holds it. The sense
bench had no junction scan, so it did not show this. A PMOS capacitor to vdd
beside the NMOS one, tried in a deck of the delay stage alone, still let lag
fall 0.19 to 0.33 V below ground, since the channel charge of the long
devices is as large as any load of reasonable size. The stage is now a
current-starved inverter. The long devices keep their gates on the rails,
minimum-size switches on the rail side do the switching, and lag now
stays within 0.06 to 0.11 V of the rails in the sense bench, which prints
it as ``delay_fwd_max_v``. A first cut with an 8 um2 load capacitor raised the
comparator's vdd current from 1.72 to 1.93 uA at typical. lag ends each high
half 0.2 to 0.3 V below vdd, so the first restoring inverter's LV PMOS
conducted. An HV PMOS there and a 4.4 um2 load brought it to 1.52 uA.

20. Drawn core refused by the LVS of signoff and of the kit
===========================================================

signoff's LVS refused the core's netlists twice. With the estimated wire
loads in them it named them ideal elements, so the core's schematic view is
the netlists without those capacitors. With the isolbox devices in them it
cannot read them at all, which stays open as a tool item, and the kit's
KLayout LVS deck stands in. That deck first left all 64 capacitors and the
four boxes unmatched, since it reads them only as C and D lines, and it
compares widths exactly, so the first stage's 10 um drivers drawn as three
fingers of 3.33 um did not match. The comparison netlist now uses C and D
lines and the drawn widths. The deck gives each box's NWell terminal a net
of its own, so the wire from the ring to its n-well is not checked. The
first stand-in also read a database that the deck had not rewritten, so a
faulted layout looked clean, and the run folder is now emptied first.

21. Second-stage n-well passed by its top plate in the cold start
=================================================================

The core bench showed 0.50 to 0.58 V of forward bias between a second-stage
top plate and its n-well at every rising plate edge while vout was below or
near vmid. In the cold start each plate pair moves as a whole in a few
tenths of a nanosecond, since the output switch cannot clamp a plate near a
vout far below it. The selector that ties the well to the rising plate is
gated by the opposite plate, so it engages only halfway through the edge.
The precharge device, fed from vmid and gated by vout, also drained the well
back to vmid in every low phase. Each n-well is now tied to its own top
plate by a 16 um device gated by vout, which is on before the edge and turns
off once vout nears the plate. This brought the figure to 0.43 to 0.51 V on
the schematic. The row is still missed, because the p-wells are now lifted
above vmid through the isolbox junction as the n-wells follow their plates.

22. Extracted core slower than the schematic
============================================

Magic writes every finger as a device of its own, so the extracted core held
382 transistors against the schematic's 98 and cost 63 s of CPU per
simulated microsecond against 12. The extraction script now merges the
fingers of each transistor into one device with ng and the summed junction
areas, which the kit's model reads exactly. The core bench then costs 15 s
per simulated microsecond on the extracted core.

23. First-stage p-well forward-biased when en falls
===================================================

At ss, 1.35 V and -20 C the first doubler's bench showed 0.324 V between
p-well B and top plate B, 1 ns after en fell during a transfer. The disable
pull-down drops bottom plate B in under a nanosecond and top B falls from
2.11 to 0.86 V. The p-well's selector to top B then has about 0.7 V of gate
drive, so the p-well follows mainly through its isolbox junction to n-well
B, which the 1 pF hold capacitor kept still. Hold capacitors of 0.2 pF let
the n-well and the p-well follow, for 0.292 V at that crossing. Three times
wider p-well selectors gave 0.320 V, a four times wider clamp 0.344 V, since
its gate couples the rising disable into the p-well, and a weaker disable
pull-down 0.321 V, since the next inverter restores the fast edge.

24. Dead time short at ff and -20 C
===================================

The clock generator's dead-time line is set by the mobility of its long
inverters. It gave 1.98 ns at ff, 1.35 V and -20 C against at least 2 ns,
and 4.43 ns at ss, 1.05 V and 85 C. Channels of 1.24 um in place of 1.20 um
give 2.10 and 4.69 ns. No all-MOS line tried tracked better than a ratio of
about 2.2 between those two crossings (HV devices 4.1, short stages on gate
loads 2.6, 0.6 um and 2.0 um channels 2.3 and 2.2, one device kind setting
the delay 2.3).

25. Level shifters slowed by their extracted wiring
===================================================

The first sign-off run on the extracted core showed the pump unable to hold
30 uA at the slow corner. It ran every transfer and vout fell from 2.96 V,
while the schematic core in the same deck ran 46% of the transfers and held
2.998 V, and at no load it drew 60 uA against 14 uA. Core-only runs at slow
with parts of the extracted wiring removed placed the loss in the level
shifters. Each latch node carried 44 to 46 fF of wiring against about 15 fF
of its own devices, mostly Metal3 risers that climbed 17 um from the small
shifter devices to the shared channel beside the risers of vmid, vss and the
opposite latch node. At ss, 1.05 V and -20 C the rising shifter output then
came 8.9 ns after its phase and the falling one 4.6 ns after. That used up
the 3 ns dead time, one second-stage pull-up turned on before the other
plate's pull-down turned off, both top plates stood high together, and the
NMOS switch passed charge back into vmid. The finger merge and the kit's
post-layout mode played no part.

The layout script now places each shifter's NMOS and PMOS side by side with
the latch devices nearest the well boundary, mirrors the second shifter, and
runs the four internal nets of each shifter on local Metal4 rows just above
its devices. The latch nodes carry 12 to 16 fF of wiring, the shifter's
outputs follow their phase by 4.6 and 3.3 ns at slow, and the extracted
pump holds 30 uA at slow. No device or capacitor changed.

26. Second-stage n-well above 3.6 V at the top of the supply
============================================================

The first sign-off run on the extracted core gave 3.73 V at tt and 3.75 V
at slow between the second stage's n-well A and the substrate, with the
supply at 1.35 V, against the 3.6 V of the stress row. Each n-well is tied
to its own top plate (note 21), and the plate's junction to the well holds
the well within a diode of the plate in any case, so the n-well follows the
plate's peaks. The top plates overshot vout by 0.72 V at each transfer at
1.35 V. Much of that overshoot came from the late level-shifter edges of
note 25, which let both plates of the stage stand high together. With the
shifters laid out anew, the tt start-up run on the extracted core gives
3.49 V at n-well B, and a slow run without the control logic gave 3.47 V.

27. Control logic doubled the simulation time
=============================================

With ``pump_ctrl`` in the whole-pump decks through d_cosim, ngspice printed
"Reducing trtol to 1 for xspice 'A' devices" and a 7 us start-up deck took
367 s of CPU. ngspice lowers trtol
whenever a deck holds an XSPICE device, unless the control variable xtrtol
names a value. The decks now set xtrtol to 7, ngspice's default, so the
analog step control is that of the runs without the logic. The same deck
then took 192 s on a less loaded machine, and the regulation bench at tt
gave 3.005 V at 30 uA with and without the logic.
