clkgen bench: per-edge gating, hold, dead time, skew and supply current
* ==============================================================================
* clkgen.sp    Clock generator gating, dead time and current
* ==============================================================================

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
* Every node starts discharged and the supply ramps in 1 us with en low, as
* in the start-up of the pump. The clock runs through the ramp at the supply
* level. Its edges cross mid-swing at 50.5 ns + k*50 ns, rising for even k.

Vsupply   vdd      0   pwl(0 0 1u {vdd})

Vclk      clk_unit 0   pulse(0 1 50n 1n 1n 49n 100n)
Bclk      clk_src  0   v = v(clk_unit)*v(vdd)
Rclk      clk_src  clk 200

* ------------------------------------------------------------------------------
* Enable and run
* ------------------------------------------------------------------------------
* en rises between edges 29 and 30, falls between 85 and 86 and rises again
* between 91 and 92, so edges 86 to 91 come while running with en low.
*
* run rises during the first en-low window and then stays high over edges 30
* to 37. Edges 38 to 48 (rising) and 51 to 61 (falling) see run fall, then
* rise at the next edge but one, crossing mid-swing 0.3 ns before, at and
* 0.3 ns after the clock, where the latch closes. Edges 62 to 85 alternate
* runs of skipped and running edges with run moving 25 to 45 ns after an edge,
* as the comparator does. From edge 96 every edge is skipped.

Ven       en_src   0   pwl(0 0 1525n 0 1526n {vdd}
+                          4325n {vdd} 4326n 0
+                          4625n 0 4626n {vdd})
Ren       en_src   en  1k

Vrun      run_src  0   pwl(0 0
+                          1224.5n 0      1225.5n {vdd}
+                          1949.7n {vdd}  1950.7n 0
+                          2049.7n 0      2050.7n {vdd}
+                          2150.0n {vdd}  2151.0n 0
+                          2250.0n 0      2251.0n {vdd}
+                          2350.3n {vdd}  2351.3n 0
+                          2450.3n 0      2451.3n {vdd}
+                          2599.7n {vdd}  2600.7n 0
+                          2699.7n 0      2700.7n {vdd}
+                          2800.0n {vdd}  2801.0n 0
+                          2900.0n 0      2901.0n {vdd}
+                          3000.3n {vdd}  3001.3n 0
+                          3100.3n 0      3101.3n {vdd}
+                          3185.0n {vdd}  3186.0n 0
+                          3330.0n 0      3331.0n {vdd}
+                          3390.0n {vdd}  3391.0n 0
+                          3495.0n 0      3496.0n {vdd}
+                          3625.0n {vdd}  3626.0n 0
+                          3945.0n 0      3946.0n {vdd}
+                          4830.0n {vdd}  4831.0n 0)
Rrun      run_src  run 1k

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------
* Each phase pair drives one level shifter, as in the core, and 0.1 pF more
* for the gates of the first doubler's pre-drivers. The shifters run from a
* rail of twice the supply, held by a reservoir like the first doubler's.

Xdut      clk en run ph1 ph1b ph2 ph2b vdd 0  clkgen

Vrail     rail_src 0   pwl(0 0 1u {2*vdd})
Rrail     rail_src rail 10
Crail     rail     0   15p

Xshift1   ph1 ph1b out1 out1b rail 0  lvlshift
Xshift2   ph2 ph2b out2 out2b rail 0  lvlshift

Cph1      ph1      0   0.1p
Cph1b     ph1b     0   0.1p
Cph2      ph2      0   0.1p
Cph2b     ph2b     0   0.1p
Cout1     out1     0   0.1p
Cout1b    out1b    0   0.1p
Cout2     out2     0   0.1p
Cout2b    out2b    0   0.1p

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(en) v(run) v(ph1) v(ph1b) v(ph2) v(ph2b) i(Vsupply)
tran 1n 5450n

* levels at the end of the ramp
meas tran vtop find v(vdd) at=1100n
let vhalf = 0.5*vtop
let vlow  = 0.1*vtop
let vhigh = 0.9*vtop

* crossings of mid-swing between samples
let n    = length(time)
let tm   = time[1,n-1]
let wave = v(ph1)
let x1   = abs((wave[1,n-1] gt vhalf) - (wave[0,n-2] gt vhalf))
let wave = v(ph2)
let x2   = abs((wave[1,n-1] gt vhalf) - (wave[0,n-2] gt vhalf))
let wave = v(ph1b)
let x1b  = abs((wave[1,n-1] gt vhalf) - (wave[0,n-2] gt vhalf))
let wave = v(ph2b)
let x2b  = abs((wave[1,n-1] gt vhalf) - (wave[0,n-2] gt vhalf))

* power-up state, ph2 high, held from 65% of the ramp until en rises
* Below about 0.6 V at the slow corner the gates cannot yet drive either
* phase, and both stay low. A change of state here counts as a hold toggle.
let lost   = 0
let double = 0
let hold   = 0
let up1 = v(ph1) - 0.5*v(vdd)
let up2 = 0.5*v(vdd) - v(ph2)
meas tran up1max max up1 from=650n to=1520n
meas tran up2max max up2 from=650n to=1520n
if (up1max gt 0) or (up2max gt 0)
  let hold = hold + 1
  echo "power-up state not held"
end

* per-edge scan
* An edge must toggle the state when run and en stay high from 3 ns before
* it until 3 ns after, and must not when either stays low. Edges with run
* moving near them may go either way, but each phase output must cross
* mid-swing at most once, together with its complement.
let dead      = 1
let narrow    = 1
let skew      = 0
let edge      = 0
let delay     = 0
let toggles   = 0
let widths    = 0
let rise1     = -1
let rise2     = -1
let k = 19
while k le 107
  let t0 = 50.5e-9 + k*50e-9
  let t1 = t0 + 50e-9
  let ta = t0 - 3e-9
  let tb = t0 + 3e-9
  let tc = t0 + 10e-9

  * crossings in this edge's window
  let w   = (tm gt t0) * (tm le t1)
  let n1  = floor(mean(x1*w)*length(x1) + 0.5)
  let n2  = floor(mean(x2*w)*length(x2) + 0.5)
  let n1b = floor(mean(x1b*w)*length(x1b) + 0.5)
  let n2b = floor(mean(x2b*w)*length(x2b) + 0.5)

  * run and en around the edge
  meas tran runmin min v(run) from=$&ta to=$&tb
  meas tran runmax max v(run) from=$&ta to=$&tb
  meas tran enmin  min v(en)  from=$&ta to=$&tc
  meas tran enmax  max v(en)  from=$&ta to=$&tc
  let must  = (runmin gt vhigh) and (enmin gt vhigh)
  let never = (runmax lt vlow) or (enmax lt vlow)

  * outcome
  echo "edge $&k crossings $&n1 $&n2 $&n1b $&n2b must $&must never $&never"
  if must and (n1 eq 0)
    let lost = lost + 1
  end
  if (n1 gt 1) or (n2 gt 1) or (n1 ne n2) or (n1b ne n1) or (n2b ne n2)
    let double = double + 1
  end
  if never and (enmax gt vlow) and (n1 gt 0)
    let double = double + 1
  end

  * every crossing, in order, for pulse widths and hold
  meas tran before1 find v(ph1) at=$&t0
  let high1 = before1 gt vhalf
  let i = 1
  while i le n1
    meas tran tx when v(ph1)=$&vhalf cross=$&i td=$&t0
    meas tran enx find v(en) at=$&tx
    if enx lt vhalf
      let hold = hold + 1
    end
    if high1
      if rise1 gt 0
        let widths = widths + 1
        if tx - rise1 lt narrow
          let narrow = tx - rise1
        end
      end
    else
      let rise1 = tx
    end
    let high1 = 1 - high1
    let i = i + 1
  end
  meas tran before2 find v(ph2) at=$&t0
  let high2 = before2 gt vhalf
  let i = 1
  while i le n2
    meas tran tx when v(ph2)=$&vhalf cross=$&i td=$&t0
    meas tran enx find v(en) at=$&tx
    if enx lt vhalf
      let hold = hold + 1
    end
    if high2
      if rise2 gt 0
        let widths = widths + 1
        if tx - rise2 lt narrow
          let narrow = tx - rise2
        end
      end
    else
      let rise2 = tx
    end
    let high2 = 1 - high2
    let i = i + 1
  end

  * a clean toggle: dead time, skew, delay and edges
  if (n1 eq 1) and (n2 eq 1) and (n1b eq 1) and (n2b eq 1)
    let toggles = toggles + 1
    meas tran t1  when v(ph1)=$&vhalf  cross=1 td=$&t0
    meas tran t2  when v(ph2)=$&vhalf  cross=1 td=$&t0
    meas tran t1b when v(ph1b)=$&vhalf cross=1 td=$&t0
    meas tran t2b when v(ph2b)=$&vhalf cross=1 td=$&t0
    if before1 lt vhalf
      let gap = t1 - t2
      let late = t1 - t0
      meas tran ea trig v(ph1)  val=$&vlow  rise=1 td=$&t0 targ v(ph1)  val=$&vhigh rise=1 td=$&t0
      meas tran eb trig v(ph1b) val=$&vhigh fall=1 td=$&t0 targ v(ph1b) val=$&vlow  fall=1 td=$&t0
      meas tran ec trig v(ph2)  val=$&vhigh fall=1 td=$&t0 targ v(ph2)  val=$&vlow  fall=1 td=$&t0
      meas tran ed trig v(ph2b) val=$&vlow  rise=1 td=$&t0 targ v(ph2b) val=$&vhigh rise=1 td=$&t0
    else
      let gap = t2 - t1
      let late = t2 - t0
      meas tran ea trig v(ph1)  val=$&vhigh fall=1 td=$&t0 targ v(ph1)  val=$&vlow  fall=1 td=$&t0
      meas tran eb trig v(ph1b) val=$&vlow  rise=1 td=$&t0 targ v(ph1b) val=$&vhigh rise=1 td=$&t0
      meas tran ec trig v(ph2)  val=$&vlow  rise=1 td=$&t0 targ v(ph2)  val=$&vhigh rise=1 td=$&t0
      meas tran ed trig v(ph2b) val=$&vhigh fall=1 td=$&t0 targ v(ph2b) val=$&vlow  fall=1 td=$&t0
    end
    if (before2 gt vhalf) eq (before1 gt vhalf)
      let double = double + 1
    end
    if gap lt dead
      let dead = gap
    end
    if late gt delay
      let delay = late
    end
    let late_ns = late*1e9
    let gap_ns = gap*1e9
    echo "edge $&k phase rises $&late_ns ns after the edge, $&gap_ns ns after the other fell"
    if abs(t1b - t1) gt skew
      let skew = abs(t1b - t1)
    end
    if abs(t2b - t2) gt skew
      let skew = abs(t2b - t2)
    end
    if ea gt edge
      let edge = ea
    end
    if eb gt edge
      let edge = eb
    end
    if ec gt edge
      let edge = ec
    end
    if ed gt edge
      let edge = ed
    end
  end
  let k = k + 1
end
echo "clean toggles $&toggles, pulse widths $&widths"

* The scan must have seen toggles and whole pulses, or the run is void.
if (toggles lt 20) or (widths lt 20)
  meas tran none when v(vdd)=-1 cross=1
  let dead = none
end

* supply current, four running periods and four skipped ones
meas tran irun  avg i(Vsupply) from=1540.5n to=1940.5n
meas tran iidle avg i(Vsupply) from=4940.5n to=5340.5n

let dead_time_ns       = dead*1e9
let narrowest_pulse_ns = narrow*1e9
let complement_skew_ns = skew*1e9
let edge_max_ns        = edge*1e9
let phase_delay_ns     = delay*1e9
let lost_toggles       = lost
let double_toggles     = double
let hold_toggles       = hold
let idd_run_ua         = -irun*1e6
let idd_idle_ua        = -iidle*1e6
echo "dead_time_ns = $&dead_time_ns"
echo "narrowest_pulse_ns = $&narrowest_pulse_ns"
echo "complement_skew_ns = $&complement_skew_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "phase_delay_ns = $&phase_delay_ns"
echo "lost_toggles = $&lost_toggles"
echo "double_toggles = $&double_toggles"
echo "hold_toggles = $&hold_toggles"
echo "idd_run_ua = $&idd_run_ua"
echo "idd_idle_ua = $&idd_idle_ua"
.endc

.end
