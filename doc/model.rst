.. ==============================================================================
.. model.rst    Charge-domain model of the pump and its error budget
.. ==============================================================================

===============================
Charge-domain model of the pump
===============================

Figures marked model come from the Python model in ``model/``. Figures
marked extracted come from ngspice runs in which the core is the project's
extracted netlist, Magic's capacitance extraction with the isolbox devices
added, and the clock generator and the sense block are their schematics.
No figure in this document comes from silicon.

1. Design
=========

The model iterates the charge of both doublers transfer by transfer. Each
stage follows the charge iteration of a two-phase voltage doubler (Starzyk
and Jan, "A DC-DC Charge Pump Based on Voltage Doublers", Section II,
equation 4)::

    Vout[k+1] = (1 - r) Vout[k] + 2 r Vin,    r = Cs / (CL + Cs)

Its steady-state gain is 2 for any r, so the two stages in cascade give 4.
The model adds the effects below to that ideal step.

* A plate edge moves the top plate by Cs / (Cs + Ctop) of the drive, so the
  top-plate parasitic divides the swing and the open-circuit gain of one
  stage is 1 + 1 / (1 + Ctop/Cs).
* The bottom-plate parasitic and the share of Cs in series with Ctop cost
  drive charge at each rising plate. In the first stage it is drawn from
  vdd, in the second stage from vmid.
* Each switch conducts only while its gate, the opposite top plate, passes
  the lower terminal (NMOS) or stays below the higher terminal (PMOS) by its
  threshold. Above threshold it is a resistance up to its saturation
  current, both read at that gate drive.
* Each transfer runs through a switch and the bottom-plate driver of its
  plate. The driver's gate swings over the rail that it drives from, so its
  resistance and saturation current are read at that rail, vdd for the
  first stage and the present vmid for the second.
* Within a part dt of the slot a path of resistance R and series
  capacitance Cser passes the charge Cser dV (1 - exp(-dt / (R Cser))).
  Where dV / R exceeds the smaller saturation current I of switch and
  driver, the charge rises at I until the remaining step is I R, and then
  settles through R. Each slot is split into 16 parts so that R and I
  follow the gate drive.
* The second stage's plates move only once its level shifters and drivers
  have turned over. The model moves them at the first part of the slot that
  starts after the measured delay at the present vmid, and holds them still
  on a vmid below the lowest rail at which the shifters toggle. Each such
  edge also draws the shifters' and drivers' own charge from vmid.
* The start-up device of each stage, an NMOS with its gate on its drain,
  passes current from input to output while the input is above the output,
  never past equal voltages.
* The second stage takes its input and its bottom-plate drive from vmid,
  so both stages are iterated together and vmid carries the charge balance
  of Section 4.4 of the architecture.
* The second stage's high bottom plate stays on vmid through its driver for
  the whole slot, so the high top plate moves by Cs / (Cs + Ctop) of every
  change of vmid. The bottom-plate parasitic and Cs in series with Ctop share
  that change with the vmid load. While the high top plate passes charge to
  vout, its bottom plate draws on vmid as well, so the top plate sees Ctop
  plus Cs in series with the vmid load, and vmid falls by Cs / (Cs + CL1) of
  the top plate's fall.
* A resistive load R drains Q = V Ceq (1 - exp(-T / (R Ceq))) from the output
  in a time T (Starzyk and Jan, Section IV, equation 14), with Ceq the load
  capacitance. The divider is such a load, and a current load drains I T.
* At each clock edge the comparator is strobed after its strobe delay and
  compares ratio times vout with vref plus its offset. Its decision gates
  the next edge once strobe delay and decision time have passed, so a
  transfer runs only if the tap was below the reference after the previous
  edge.

The charge drawn from vdd by the first stage's switches and drivers gives
the doublers' supply current. The clock generator, the first stage's
pre-drivers and the comparator's own supply current are not modelled.

2. Parameters
=============

The command bench ``model`` measures every parameter at the corner from
short block runs on the netlists that signoff supplies, so the core's
figures come from its extracted netlist. The core is flattened to the names
of that netlist, and each device is copied from it.

* The switches and bottom-plate drivers are swept alone with the body on
  the source. The resistance is read with 50 mV across the device, the
  saturation current with the drain on the gate, and the threshold is the
  gate drive at 1 nA per square.
* Every capacitance is read from a 1 MHz probe on one node, with the
  devices on that node copied, extracted wiring included, and every other
  node held at its level near the end of a transfer. The flying capacitors
  are the MIM units between the plates of side A. The load capacitances add
  the wire loads of the top level.
* The start-up devices are swept with gate and drain together and the
  source and body at ground.
* The clock generator drives a copy of the core's level shifters and
  second-stage drivers, with the wiring among them, for nine vmid levels
  from 0.8 to 2.0 times vdd. Each bottom plate carries its flying and
  bottom-plate capacitance to ground. The run gives the lowest vmid at which
  the shifters toggle, the delay from the clock edge until both plates have
  crossed half the rail, and the charge drawn from vmid per edge beyond
  charging the plate.
* The divider resistance and ratio come from an operating point of the
  divider units. The comparator's strobe delay and decision time come from
  a 1.2 us run of the sense block, with vout stepped from 2.95 to 3.05 V.

The comparator offset is taken as zero, since the nominal offset without
mismatch is under 1 mV. The time from a clock edge to the first stage's
plate edge is taken as 3 ns. The model starts from the transistors' vmid,
vout and top plates at enable, since the held plates while en is low are
not modelled.

The block runs take about 55 s of CPU at a corner. The following table
gives the parameters that the bench measured at each corner in the sign-off
run of Section 3. At tt the shifters toggled at the lowest rail of the edge
run, 0.8 times vdd, so the lowest vmid at tt is an upper bound.

.. table:: Parameters measured at the corner (extracted core)

   ==========================================  ==========  ==========  ==========
   Parameter                                   tt          slow        fast
   ==========================================  ==========  ==========  ==========
   C1 flying, each side (pF)                   30.06       27.06       33.07
   CL1 at vmid (pF)                            16.62       14.95       18.18
   C1 top-plate parasitic (pF)                 2.931       2.533       3.074
   C1 bottom-plate parasitic (pF)              0.418       0.418       0.417
   C2 flying, each side (pF)                   7.516       6.765       8.268
   CL2 at vout (pF)                            151.1       136.1       166.2
   C2 top-plate parasitic (pF)                 0.471       0.465       0.477
   C2 bottom-plate parasitic (pF)              0.187       0.188       0.187
   Switch threshold, NMOS / PMOS, stage 2 (V)  0.44/0.43   0.57/0.57   0.29/0.27
   Stage-1 pull-up at vdd (ohm, mA)            86, 4.9     119, 2.6    64, 8.2
   Stage-2 pull-up at 1.6 vdd (ohm, mA)        368, 1.4    467, 0.83   307, 2.1
   Lowest vmid at which shifters toggle (V)    0.96        1.05        1.08
   Second-stage plate delay at 1.6 vdd (ns)    13.6        18.5        11.9
   Edge charge from vmid at 1.6 vdd (pC)       0.77        0.64        0.93
   Divider (kohm) and ratio                    1501        2086        985
                                               0.3997      0.3996      0.3998
   Strobe delay (ns)                           21.1        26.9        21.9
   Decision time (ns)                          4.7         9.0         3.5
   vmid and vout at enable (V)                 0.686       0.529       0.742
                                               0.035       0.000       0.126
   ==========================================  ==========  ==========  ==========

3. Start-up
===========

The transistor deck follows the start-up bench with a cold start. The
supply ramps in 1 us, en rises at 2 us with 30 uA drawn, and the run ends at
16 us, which the slow corner needs. It uses the project's options as signoff
gives them, the trapezoidal rule with the KLU solver, and caps the step at
0.2 ns as the whole-pump benches do. The settling time runs from enable to
the last entry of vout into the band of 5% about its mean over the last
microsecond, by the same function for the model and the transistors.

The transistor figures below come from the ``model`` bench of the sign-off
configuration, run at tt, slow and fast by the first command below. The
bench's own model figures there are those of attempt 4 in Section 4. The
figures of attempt 6 come from the model alone, run again by the second
command from the parameter file and against the transistor waveform that
the bench wrote at each corner in that sign-off run. The bench was then run
again with attempt 6 by the third command, which gave the same settling
times and errors of 2.55, 2.65 and 4.34% at tt, slow and fast.

.. code-block:: none

   signoff run signoff/pump.toml
   python3 model/rerun.py BENCH_FOLDER
   signoff sim signoff/pump.toml model --corner tt,slow,fast --samples 0 -j 3

The following table compares the model with the transistors at each corner.

.. table:: Start-up settling time at 30 uA (model against extracted)

   ======================================  ===========  ===========  ===========
   Figure                                  tt           slow         fast
   ======================================  ===========  ===========  ===========
   Transistor t_settle (us, extracted)     3.379        9.233        2.178
   Model t_settle, attempt 4 (us, model)   3.091        7.641        1.834
   Error, attempt 4 (%)                    8.5          17.2         15.8
   Model t_settle, attempt 6 (us, model)   3.293        8.989        2.083
   Error, attempt 6 (%)                    2.6          2.6          4.3
   Final vout, transistor (V)              3.005        3.002        3.013
   Final vout, attempt 4 (V)               3.006        2.997        3.016
   Final vout, attempt 6 (V)               3.004        2.999        3.010
   CPU of the transistor run (s)           422          462          393
   ======================================  ===========  ===========  ===========

With attempt 4 the row is met at tt and missed at slow and fast. With
attempt 6 the model meets it at every corner, both on the stored runs and
in the bench. The
transistor run completes at every corner in this configuration, and the
slow transistors settle at the trip.

In the earlier runs behind attempts 0 to 4 the fast transistor run stopped
with "timestep too small" in a diode of the first stage's isolbox A at
3.57 us, and the slow transistors levelled at 2.943 V with every transfer
run.

4. Attempts
===========

4.1 Slow corner before the layout change
----------------------------------------

The first cut moved each bottom plate at once and read the drivers' and
switches' resistance at a small drain voltage. It was 2.7% at tt and about
17% at slow on the schematic core, with the transistor deck on gear. On the
extracted core the slow transistors rise at 0.25 V/us between 4 and 10 us
with vmid at 1.30 to 1.37 V, where the model of attempt 1 rose at
0.48 V/us with vmid at 1.44 V.

Each attempt below adds effects to the one before. Its figures come from
the model alone, run from the parameter file of the last bench run at the
corner with the later effects taken out, against that bench run's
transistors. Those bench runs came before the level shifters' layout was
changed. The following table records the attempts.

.. table:: Start-up error of each attempt (model against extracted)

   ===  ==============================================  ========  ========
   No.  Model                                           tt (%)    slow (%)
   ===  ==============================================  ========  ========
   0    First cut, drivers as resistances at 1.6 vdd    1.7       39.9
   1    Drivers at the present rail, with saturation    1.7       39.0
   2    Switches limited to their saturation current    5.5       29.3
   3    Start-up devices, edge charge, lowest rail      4.7       27.5
   4    Second-stage plate delay                        7.1       22.1
   ===  ==============================================  ========  ========

Attempt 1 changed little, since the drivers' saturation currents of 0.8 to
1.4 mA carry the charge of a transfer within its slot. Attempt 2 lowered
the slow slope to 0.40 V/us, as the switches near threshold pass far less
than their small-signal resistance gives with 0.4 V across them. Attempt 3
brought the early rise at tt onto the transistors', where the start-up
device of the second stage lifts vout while it is a threshold below vmid.
At slow it left vmid at 1.40 V. The edge run of attempt 4 showed that the
second stage's plates cross half the rail 34 ns after the clock edge at a
vmid of 1.37 V and 26 ns after it at 1.58 V, so the slow second stage
transfers in less than half its slot. That is the slow edge that the first
cut left out, and it brought the slow error from 27.5% to 22.1%.

After these four attempts the slow corner still missed, with 22.1% as
the best figure. In attempt 3 the model's vmid stayed about 0.07 V above
the transistors'. On attempt 2 an extra vmid load of 44 uA brought the
model onto the transistors' slope and vmid, which points to charge that the
second stage or its wells take from vmid beyond what the model holds. On
attempt 3 a top-plate parasitic larger by 0.6 pF on the second stage, as an
n-well tied to its plate would add, gave 19.1%. Both were tests of the
model alone, and neither quantity is measured in a block run yet.

4.2 Every corner after the layout change
----------------------------------------

The attempts below start from attempt 4 and are judged on the stored bench
folders of the sign-off run of Section 3, at tt, slow and fast. Each figure
comes from the model of the attempt alone, run by the command below on
those folders. Its option ``--at`` gives vout, the slope of vout over
0.4 us about each time and the mean vmid over the period before it, and its
option ``--slot`` runs the model for one slot from the transistors' state
at a clock edge.

.. code-block:: none

   python3 model/rerun.py BENCH_FOLDER --at 3.0 3.8 --slot 3.42

The following table records the attempts.

.. table:: Start-up error on the sign-off runs (model against extracted)

   ===  ==============================================  ========  ========  ========
   No.  Model                                           tt (%)    slow (%)  fast (%)
   ===  ==============================================  ========  ========  ========
   4    Second-stage plate delay, as in the bench       8.5       17.2      15.8
   5    High bottom plate follows vmid, explicit step   2.7       3.7       4.4
   6    Follow and discharge on the finite vmid load    2.6       2.6       4.3
   ===  ==============================================  ========  ========  ========

With attempt 4 the model was early at every corner, and its vmid sat well
below the transistors'. At tt between 3.0 and 4.2 us the transistors' vmid
averaged 1.75 to 1.77 V over each period, where the model's averaged 1.19
to 1.42 V, yet the model's vout rose at about the same slope, 0.75 to
0.88 V/us against 0.80 to 0.81 V/us. Run for one slot from the
transistors' state at the clock edge at 3.42 us at tt, the model passed
74 mV to vout where the transistors passed 40 mV, and its vmid fell
from 1.77 to 1.45 V where the transistors' came back to 1.77 V. The
model's second-stage plates rose on a vmid of 2.10 V, which the first
stage had just lifted, and the model kept the high top plate at that
height while vmid then fell. In the transistors the high bottom plate stays
on vmid through its driver, so the high top plate falls with vmid. The
transistor waveform also shows the plate that is still high rising with
vmid at the first stage's edge, before the second stage turns over.

Attempt 5 moved the high top plate by Cs / (Cs + Ctop) of each change of
vmid at the end of every part of the slot, and took the plate's charge
from vmid. It failed the test of the ideal pump's gain of four, where it
diverged. Its discharge still lowered the top plate as if vmid were stiff,
which overstates the top plate's capacitance by a factor of two when the
vmid load equals the flying capacitor and Ctop is zero.

Attempt 6 gives the discharge the top plate's capacitance on a finite rail,
Ctop plus Cs in series with CL1, and lowers vmid by Cs / (Cs + CL1) of the
top plate's fall. The follow step shares each change of vmid between CL1
and the plate's charge. The ideal pump gives four again, and each step has
a known-answer test. From the same state at 3.42 us at tt the model now
passes 43 mV to vout and ends the slot with vmid at 1.73 V. The following
table compares the slope of vout and the mean vmid of the free run with
attempt 6. The range in regulation is taken over the times from 6.2 to
10.2 us at tt and from 4.6 to 10.2 us at fast, 0.4 us apart.

.. table:: Slope of vout and mean vmid with attempt 6 (model against extracted)

   ====================================  =============  =============  =============
   Figure                                tt, 3.8 us     slow, 5.8 us   fast, 3.4 us
   ====================================  =============  =============  =============
   Transistor slope (V/us, extracted)    0.81           0.31           1.13
   Model slope (V/us, model)             0.78           0.29           1.10
   Transistor vmid (V, extracted)        1.770          1.422          1.976
   Model vmid (V, model)                 1.783          1.448          1.967
   Transistor vmid in regulation (V)     1.92           not read       2.05-2.07
   Model vmid in regulation (V)          1.90-1.92      not read       2.05-2.08
   ====================================  =============  =============  =============

The remaining error has two parts. In the first
microsecond after enable the model runs ahead, with vout at 3.0 us of
1.155 V against 1.036 V at tt, 0.664 V against 0.465 V at slow and 1.737 V
against 1.613 V at fast. Later, between 5 and 9 us at slow, the model's
slope is 5% to 16% below the transistors', so at slow the two parts partly
cancel. In the first slots at slow the transistors' second stage turns
over at a vmid of 0.88 V, below the lowest rail of 1.05 V from the edge
run, and the first stage's plates move about 7 ns after the clock edge
where the model takes 3 ns. As a test of the model alone, a first-stage
delay of 5 ns gave 1.3%, 1.0% and 4.0% at tt, slow and fast, and one of
7 ns gave 0.2%, 2.1% and 2.0%. Neither was adopted, since no block run
measures that delay yet.

5. Error budget
===============

The budget adds the terms below linearly about the model's mean vout in
regulation. The reference tolerance of the SoC is assumed at 0.5%. The
divider term is 3 sigma of the ratio, from the kit's sheet-resistance
mismatch of 5% for a 1 um2 strip scaled by the root of the unit's area
(0.96 um by 101.6 um), for 0.20% of ratio at 1 sigma. The offset term is 3
sigma of the comparator's offset at the tap, 3.62, 3.28 and 3.65 mV at tt,
slow and fast over the mismatch samples of the sense bench, divided by the
divider ratio. Those samples were run with the earlier strobe shifter of
the sense block, whose comparator core is unchanged. The model's mean and
peak-to-peak ripple are taken over the last 4 us of a 16 us run from its
start at enable, with the model of attempt 6 and the parameters that the
bench wrote at the corner in the sign-off run of Section 3. Each column
comes from the command below.

.. code-block:: none

   python3 model/budget.py PARAMETER_FILE --corner tt

The following table gives the terms in output millivolts and the predicted
band of the mean vout.

.. table:: Error budget of the mean vout (model)

   ================================  ============  ============  ============
   Term                              tt            slow          fast
   ================================  ============  ============  ============
   Reference, 0.5% (mV)              ±15.0         ±15.0         ±15.0
   Divider, 3 sigma (mV)             ±17.6         ±17.6         ±17.6
   Comparator offset, 3 sigma (mV)   ±27.2         ±24.6         ±27.4
   Ripple, 0 uA, peak to peak (mV)   34.6          19.3          49.7
   Ripple, 30 uA, peak to peak (mV)  39.1          29.3          53.3
   Model mean vout, 0 uA (V)         3.017         3.012         3.026
   Model mean vout, 30 uA (V)        3.004         2.999         3.013
   Predicted mean vout, 0 uA (V)     2.957-3.077   2.955-3.069   2.966-3.086
   Predicted mean vout, 30 uA (V)    2.944-3.063   2.942-3.057   2.953-3.074
   ================================  ============  ============  ============

The final vout of the extracted transistors at 30 uA in Section 3, 3.005,
3.002 and 3.013 V at tt, slow and fast, lies inside each predicted band.

6. Planted fault
================

The fault removes one of the two MIM units of the second doubler's flying
capacitor B, in the schematic and in the drawn array alike. The model
measures side A only, so it keeps both sides at 7.5 pF while the
transistors carry half the charge on every second transfer. The copy of the
project was patched, its layout and extracted netlist were rebuilt by the
layout and extraction scripts, and the bench was run in it at tt. The
following table gives the figures with and without the fault.

.. table:: Planted fault at tt (model against extracted)

   ======================================  ===========  ===========
   Figure                                  Clean        Fault
   ======================================  ===========  ===========
   Transistor t_settle (us)                3.435        4.129
   Model t_settle (us)                     3.191        3.190
   Error (%)                               7.1          22.7
   ======================================  ===========  ===========

The row fails at tt with the fault and is met without it. These runs came
before the layout change of Section 4.2 and used the model of attempt 4.

The fault was run again with attempt 6 on the mended layout, in a patched
copy of the project whose layout, extraction and logic were rebuilt by
``make layout extract logic``, by ``signoff sim signoff/pump.toml model``
at each corner. The following table gives the errors with and without it.

.. table:: Planted fault with attempt 6 (model against extracted)

   ======================================  ===========  ===========  ===========
   Figure                                  tt           slow         fast
   ======================================  ===========  ===========  ===========
   Error without the fault (%)             2.55         2.65         4.34
   Error with the fault (%)                stopped      3.72         22.17
   ======================================  ===========  ===========  ===========

The fault moves the fast figure past the 15% limit. At tt the faulted
transistor run stopped with "timestep too small" at 11.67 us, so the
sign-off's fault check reads the row as an error and not as a failure, and
the fault stays in the pending list with that reason. The same figures came
from the fault step of ``signoff run signoff/pump.toml``. At
slow the faulted transistors settle at 9.233 us as the clean ones do.

7. Open points
==============

* The model runs ahead in the first microsecond after enable at every
  corner, as Section 4.2 records.
* The first stage's plate delay is fixed at 3 ns, where the slow
  transistors show about 7 ns.
* At slow the transistors' second stage turns over on a vmid below the
  lowest rail that the edge run gives.
* The start-up devices are read with their source at ground, so the model
  leaves out their body effect as vout rises.
