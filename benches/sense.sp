sense bench: start-up hold, trip, offset, strobe timing and currents
* ==============================================================================
* sense.sp    Comparator hold, trip, offset, timing and current
* ==============================================================================

.option method=gear reltol=1e-4 trtol=1 chgtol=1e-14
* trtol=1 because without it 7 of 60 mismatch runs stopped with a timestep
* collapse in a quiet precharge phase. chgtol at the ngspice default keeps
* the CPU time where it was without trtol=1.

* ------------------------------------------------------------------------------
* Supply and inputs
* ------------------------------------------------------------------------------
* en stays low for the first cycle. vmid then rises from 0 to 1.6 V with vout
* low, and the ramp runs at vmid 1.6 V and again at 2*vdd, which bracket the
* regulated vmid at every corner. Each ramp takes vout from 2.96 to 3.04 V
* and back at 50 mV/us, 1 mV of tap per clock edge.

Vsupply   vdd      0   {vdd}

Vvmid     vmid_src 0   pwl(0 0 0.2u 0 1.4u 1.6 5.2u 1.6 5.3u {2*vdd})
Rvmid     vmid_src vmid 1k
Cvmid     vmid     0   15p

Vvout     vout_src 0   pwl(0 2.0 1.5u 2.0 1.6u 2.96 1.8u 2.96 3.4u 3.04 3.5u 3.04
+                          5.1u 2.96 5.6u 2.96 7.2u 3.04 7.3u 3.04 8.9u 2.96)
Rvout     vout_src vout 1k

Vref      vref_src 0   1.20
Rref      vref_src vref 1k
Cref      vref     0   1p

Vclk      clk_src  0   pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk      clk_src  clk 200

Ven       en_src   0   pwl(0 0 149.5n 0 150.5n {vdd})
Ren       en_src   en  1k

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
* vmid comes from the first doubler, about 1 kOhm with its 15 pF reservoir.
* run drives the gating latch of the clock generator, about 10 fF.

Xdut      vout vref clk en run vmid vdd 0  sense

Crun      run      0   10f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(vout) v(vref) v(clk) v(run) v(vmid) v(xdut.tap) v(xdut.strobe)
+ v(xdut.ready) i(Vsupply) i(Vvout) i(Vvmid)
+ v(xdut.clkn) v(xdut.clkb) v(xdut.lag) v(xdut.clkdn) v(xdut.clkd)
+ v(xdut.pullup) v(xdut.pulldown)
tran 1n 8.9u

let vhalf = 0.5*v(vdd)[0]
let strobe_mid = v(xdut.strobe) - 0.5*v(vmid)

* Start-up hold, vmid from 0 through 1.5 V with vout low
meas tran runmin min v(run) from=0 to=1.5u
meas tran tready when v(xdut.ready)=$&vhalf rise=1 td=0.2u
meas tran vmid_release_v find v(vmid) at=$&tready
let run_low_at_start = runmin lt vhalf

* Strobe delay, a rising and a falling clock edge at each vmid
meas tran tc1 when v(clk)=$&vhalf rise=1 td=2u
meas tran ts1 when strobe_mid=0 rise=1 td=$&tc1
meas tran tc2 when v(clk)=$&vhalf fall=1 td=2u
meas tran ts2 when strobe_mid=0 rise=1 td=$&tc2
meas tran tc3 when v(clk)=$&vhalf rise=1 td=5.4u
meas tran ts3 when strobe_mid=0 rise=1 td=$&tc3
meas tran tc4 when v(clk)=$&vhalf fall=1 td=5.4u
meas tran ts4 when strobe_mid=0 rise=1 td=$&tc4
let strobes = vector(4)
let strobes[0] = ts1 - tc1
let strobes[1] = ts2 - tc2
let strobes[2] = ts3 - tc3
let strobes[3] = ts4 - tc4

* Run edges, up and down at each vmid
meas tran tr1 when v(run)=$&vhalf fall=1 td=1.8u
meas tran tr2 when v(run)=$&vhalf rise=1 td=3.5u
meas tran tr3 when v(run)=$&vhalf fall=1 td=5.6u
meas tran tr4 when v(run)=$&vhalf rise=1 td=7.3u

* Deciding strobe, the first one within 50 ns before each run edge
let tb1 = tr1 - 50e-9
let tb2 = tr2 - 50e-9
let tb3 = tr3 - 50e-9
let tb4 = tr4 - 50e-9
meas tran td1 when strobe_mid=0 rise=1 td=$&tb1
meas tran td2 when strobe_mid=0 rise=1 td=$&tb2
meas tran td3 when strobe_mid=0 rise=1 td=$&tb3
meas tran td4 when strobe_mid=0 rise=1 td=$&tb4
let decisions = vector(4)
let decisions[0] = tr1 - td1
let decisions[1] = tr2 - td2
let decisions[2] = tr3 - td3
let decisions[3] = tr4 - td4

* Inputs at each deciding strobe
* The kickback repeats every clock edge, so the inputs are averaged over two
* edges centred on the strobe, which also cancels the ramp.
let fa1 = td1 - 50e-9
let fb1 = td1 + 50e-9
let fa2 = td2 - 50e-9
let fb2 = td2 + 50e-9
let fa3 = td3 - 50e-9
let fb3 = td3 + 50e-9
let fa4 = td4 - 50e-9
let fb4 = td4 + 50e-9
meas tran tap1 avg v(xdut.tap) from=$&fa1 to=$&fb1
meas tran ref1 avg v(vref)     from=$&fa1 to=$&fb1
meas tran out1 avg v(vout)     from=$&fa1 to=$&fb1
meas tran tap2 avg v(xdut.tap) from=$&fa2 to=$&fb2
meas tran ref2 avg v(vref)     from=$&fa2 to=$&fb2
meas tran out2 avg v(vout)     from=$&fa2 to=$&fb2
meas tran tap3 avg v(xdut.tap) from=$&fa3 to=$&fb3
meas tran ref3 avg v(vref)     from=$&fa3 to=$&fb3
meas tran out3 avg v(vout)     from=$&fa3 to=$&fb3
meas tran tap4 avg v(xdut.tap) from=$&fa4 to=$&fb4
meas tran ref4 avg v(vref)     from=$&fa4 to=$&fb4
meas tran out4 avg v(vout)     from=$&fa4 to=$&fb4

* Divider current at 3.0 V, one clock period on each ramp at 2*vdd
meas tran t3up   when v(vout)=3.0 rise=1 td=5.6u
meas tran t3down when v(vout)=3.0 fall=1 td=7.3u
let fromup   = t3up - 50e-9
let toup     = t3up + 50e-9
let fromdown = t3down - 50e-9
let todown   = t3down + 50e-9
meas tran idivup   avg i(Vvout) from=$&fromup   to=$&toup
meas tran idivdown avg i(Vvout) from=$&fromdown to=$&todown

* Supply currents, eight clock periods below the trip
meas tran isup    avg i(Vsupply) from=5.4u to=6.2u
meas tran imid    avg i(Vvmid)   from=5.4u to=6.2u
meas tran imidlow avg i(Vvmid)   from=1.8u to=2.6u

* Delay stage junctions, from the first clock edge
* An NMOS drain is forward-biased below vss and a PMOS drain above vdd. The
* figure is the largest of both over the seven nodes of the stage. The node
* pullup holds PMOS junctions only, and pulldown NMOS junctions only.
let vtop = v(vdd)[0]
meas tran lagmin min v(xdut.lag)   from=50n to=8.9u
meas tran lagmax max v(xdut.lag)   from=50n to=8.9u
meas tran cknmin min v(xdut.clkn)  from=50n to=8.9u
meas tran cknmax max v(xdut.clkn)  from=50n to=8.9u
meas tran ckbmin min v(xdut.clkb)  from=50n to=8.9u
meas tran ckbmax max v(xdut.clkb)  from=50n to=8.9u
meas tran ckdnmin min v(xdut.clkdn) from=50n to=8.9u
meas tran ckdnmax max v(xdut.clkdn) from=50n to=8.9u
meas tran ckdmin min v(xdut.clkd)  from=50n to=8.9u
meas tran ckdmax max v(xdut.clkd)  from=50n to=8.9u
meas tran pupmax max v(xdut.pullup)   from=50n to=8.9u
meas tran pdnmin min v(xdut.pulldown) from=50n to=8.9u
let lag_fwd_low_v  = -lagmin
let lag_fwd_high_v = lagmax - vtop
let fwd = vector(12)
let fwd[0] = -lagmin
let fwd[1] = lagmax - vtop
let fwd[2] = -cknmin
let fwd[3] = cknmax - vtop
let fwd[4] = -ckbmin
let fwd[5] = ckbmax - vtop
let fwd[6] = -ckdnmin
let fwd[7] = ckdnmax - vtop
let fwd[8] = -ckdmin
let fwd[9] = ckdmax - vtop
let fwd[10] = pupmax - vtop
let fwd[11] = -pdnmin
let lag_fwd_max_v   = vecmax(fwd[0,1])
let delay_fwd_max_v = vecmax(fwd)

let offset_low_mv  = 1e3*((tap1 - ref1) + (tap2 - ref2))/2
let offset_high_mv = 1e3*((tap3 - ref3) + (tap4 - ref4))/2
let offset_mv = offset_high_mv
if abs(offset_low_mv) > abs(offset_high_mv)
  let offset_mv = offset_low_mv
end
let hysteresis_low_mv  = 1e3*((tap1 - ref1) - (tap2 - ref2))
let hysteresis_high_mv = 1e3*((tap3 - ref3) - (tap4 - ref4))
let trip_v = (out1 + out2 + out3 + out4)/4
let strobe_delay_ns     = 1e9*vecmax(strobes)
let strobe_delay_min_ns = 1e9*vecmin(strobes)
let decision_ns = 1e9*vecmax(decisions)
let idiv_ua     = -1e6*(idivup + idivdown)/2
let idd_ua      = -1e6*isup
let ivmid_ua    = -1e6*imid
let ivmid_low_ua = -1e6*imidlow
echo "offset_mv = $&offset_mv"
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "hysteresis_low_mv = $&hysteresis_low_mv"
echo "hysteresis_high_mv = $&hysteresis_high_mv"
echo "trip_v = $&trip_v"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_delay_min_ns = $&strobe_delay_min_ns"
echo "decision_ns = $&decision_ns"
echo "idiv_ua = $&idiv_ua"
echo "idd_ua = $&idd_ua"
echo "ivmid_ua = $&ivmid_ua"
echo "ivmid_low_ua = $&ivmid_low_ua"
echo "vmid_release_v = $&vmid_release_v"
echo "run_low_at_start = $&run_low_at_start"
echo "lag_fwd_low_v = $&lag_fwd_low_v"
echo "lag_fwd_high_v = $&lag_fwd_high_v"
echo "lag_fwd_max_v = $&lag_fwd_max_v"
echo "delay_fwd_max_v = $&delay_fwd_max_v"
.endc

.end
