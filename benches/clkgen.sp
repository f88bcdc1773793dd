clkgen bench: gating near clock edges, dead time, skew and idle current
* ==============================================================================
* clkgen.sp    Clock generator gating, dead time and current
* ==============================================================================

.option method=gear reltol=1e-4 trtol=1
* trtol=1 because the default let the time step collapse on a clock edge at
* the fast corner.

* ------------------------------------------------------------------------------
* Supply and inputs
* ------------------------------------------------------------------------------
* Rising clock edges cross mid-swing at 50.5 ns + k*100 ns. The run input
* changes 0.3 ns before, 0.3 ns after and exactly at such edges, in both
* directions, and then stays low so that every later cycle is skipped.

Vsupply   vdd      0   {vdd}

Vclk      clk_src  0   pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk      clk_src  clk 200

Ven       en_src   0   pwl(0 0 319.5n 0 320.5n {vdd})
Ren       en_src   en  1k

Vrun      run_src  0   pwl(0 {vdd}
+                          749.7n  {vdd}  750.7n  0
+                          1049.7n 0      1050.7n {vdd}
+                          1250.3n {vdd}  1251.3n 0
+                          1450.3n 0      1451.3n {vdd}
+                          1650.0n {vdd}  1651.0n 0
+                          1850.0n 0      1851.0n {vdd}
+                          1919.5n {vdd}  1920.5n 0)
Rrun      run_src  run 1k

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------
* Each phase drives a doubler taper or a level shifter, about 0.3 pF.

Xdut      clk en run ph1 ph1b ph2 ph2b vdd 0  clkgen

Cph1      ph1      0   0.3p
Cph1b     ph1b     0   0.3p
Cph2      ph2      0   0.3p
Cph2b     ph2b     0   0.3p

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(ph1) v(ph1b) v(ph2) v(ph2b) i(Vsupply)
tran 1n 2700n

let vtop  = v(vdd)[0]
let vhalf = 0.5*vtop
let vlow  = 0.1*vtop
let vhigh = 0.9*vtop

* Per-cycle scan
let dead   = 1
let narrow = 1
let skew   = 0
let glitch = 0
let pulses = 0
let k = 0
while k < 26
  let t0 = 40e-9 + k*100e-9
  let t1 = t0 + 100e-9
  meas tran p1max max v(ph1) from=$&t0 to=$&t1
  meas tran p2min min v(ph2) from=$&t0 to=$&t1
  if p1max > vhalf
    let pulses = pulses + 1
    meas tran t2f when v(ph2)=$&vhalf  fall=1 td=$&t0
    meas tran t1r when v(ph1)=$&vhalf  rise=1 td=$&t0
    meas tran t1f when v(ph1)=$&vhalf  fall=1 td=$&t0
    meas tran t2r when v(ph2)=$&vhalf  rise=1 td=$&t0
    meas tran c2r when v(ph2b)=$&vhalf rise=1 td=$&t0
    meas tran c1f when v(ph1b)=$&vhalf fall=1 td=$&t0
    meas tran c1r when v(ph1b)=$&vhalf rise=1 td=$&t0
    meas tran c2f when v(ph2b)=$&vhalf fall=1 td=$&t0
    let gaps = vector(2)
    let gaps[0] = t1r - t2f
    let gaps[1] = t2r - t1f
    let offs = vector(4)
    let offs[0] = abs(c2r - t2f)
    let offs[1] = abs(c1f - t1r)
    let offs[2] = abs(c1r - t1f)
    let offs[3] = abs(c2f - t2r)
    if vecmin(gaps) < dead
      let dead = vecmin(gaps)
    end
    if t1f - t1r < narrow
      let narrow = t1f - t1r
    end
    if vecmax(offs) > skew
      let skew = vecmax(offs)
    end
  else
    if p1max > vlow
      let narrow = 0
    end
    if p1max > glitch
      let glitch = p1max
    end
    if vtop - p2min > glitch
      let glitch = vtop - p2min
    end
  end
  let k = k + 1
end

* Output edges of the first running cycle
let t0 = 340e-9
meas tran e1r trig v(ph1)  val=$&vlow  rise=1 td=$&t0 targ v(ph1)  val=$&vhigh rise=1 td=$&t0
meas tran e1f trig v(ph1)  val=$&vhigh fall=1 td=$&t0 targ v(ph1)  val=$&vlow  fall=1 td=$&t0
meas tran e1br trig v(ph1b) val=$&vlow  rise=1 td=$&t0 targ v(ph1b) val=$&vhigh rise=1 td=$&t0
meas tran e1bf trig v(ph1b) val=$&vhigh fall=1 td=$&t0 targ v(ph1b) val=$&vlow  fall=1 td=$&t0
meas tran e2r trig v(ph2)  val=$&vlow  rise=1 td=$&t0 targ v(ph2)  val=$&vhigh rise=1 td=$&t0
meas tran e2f trig v(ph2)  val=$&vhigh fall=1 td=$&t0 targ v(ph2)  val=$&vlow  fall=1 td=$&t0
meas tran e2br trig v(ph2b) val=$&vlow  rise=1 td=$&t0 targ v(ph2b) val=$&vhigh rise=1 td=$&t0
meas tran e2bf trig v(ph2b) val=$&vhigh fall=1 td=$&t0 targ v(ph2b) val=$&vlow  fall=1 td=$&t0
let edges = vector(8)
let edges[0] = e1r
let edges[1] = e1f
let edges[2] = e1br
let edges[3] = e1bf
let edges[4] = e2r
let edges[5] = e2f
let edges[6] = e2br
let edges[7] = e2bf
let edge = vecmax(edges)

* Supply current, four running cycles and six skipped ones
meas tran irun  avg i(Vsupply) from=340n  to=740n
meas tran iidle avg i(Vsupply) from=2000n to=2600n

let dead_time_ns       = dead*1e9
let narrowest_pulse_ns = narrow*1e9
let complement_skew_ns = skew*1e9
let edge_max_ns        = edge*1e9
let skip_glitch_mv     = glitch*1e3
let idd_run_ua         = -irun*1e6
let idd_idle_ua        = -iidle*1e6
echo "dead_time_ns = $&dead_time_ns"
echo "narrowest_pulse_ns = $&narrowest_pulse_ns"
echo "complement_skew_ns = $&complement_skew_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "skip_glitch_mv = $&skip_glitch_mv"
echo "phase_pulses = $&pulses"
echo "idd_run_ua = $&idd_run_ua"
echo "idd_idle_ua = $&idd_idle_ua"
.endc

.end
