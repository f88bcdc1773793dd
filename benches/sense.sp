sense bench: trip point, offset, delay and currents on a slow vout ramp
* ==============================================================================
* sense.sp    Divider and comparator trip, offset and delay
* ==============================================================================

.option method=gear reltol=1e-4 trtol=1
* trtol=1 because the default let the time step collapse on a comparator
* decision at the fast corner.

* ------------------------------------------------------------------------------
* Supply and inputs
* ------------------------------------------------------------------------------
* vout ramps 2.85 to 3.15 V and back at 25 mV/us, about 1 mV of tap
* per clock cycle. en stays low for the first cycle to clear the latch.

Vsupply   vdd      0   {vdd}

Vvout     vout_src 0   pwl(0 2.85 1u 2.85 13u 3.15 14u 3.15 26u 2.85 27u 2.85)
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
* run drives the gating latch of the clock generator, about 10 fF.

Xdut      vout vref clk en run vdd 0  sense

Crun      run      0   10f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(vout) v(vref) v(clk) v(run) v(xdut.tap) i(Vsupply) i(Vvout)
tran 1n 27u

let vhalf = 0.5*v(vdd)[0]

* Run edges on the rising and the falling ramp
meas tran runfall when v(run)=$&vhalf fall=1 td=1u
meas tran runrise when v(run)=$&vhalf rise=1 td=14u

* Deciding clk edge, the last fall before each run edge
let kfall = floor((runfall - 100.5e-9)/100e-9)
let krise = floor((runrise - 100.5e-9)/100e-9)
let tsfall = 95e-9 + kfall*100e-9
let tsrise = 95e-9 + krise*100e-9
meas tran clkfall when v(clk)=$&vhalf fall=1 td=$&tsfall
meas tran clkrise when v(clk)=$&vhalf fall=1 td=$&tsrise

* Inputs at the deciding edge
* The kickback moves the tap by about 2 mV within each period, so the tap is
* averaged over one period centred on the edge, which also cancels the ramp.
let fromfall = clkfall - 50e-9
let tofall   = clkfall + 50e-9
let fromrise = clkrise - 50e-9
let torise   = clkrise + 50e-9
meas tran trip_v  avg v(vout)     from=$&fromfall to=$&tofall
meas tran tapfall avg v(xdut.tap) from=$&fromfall to=$&tofall
meas tran reffall avg v(vref)     from=$&fromfall to=$&tofall
meas tran taprise avg v(xdut.tap) from=$&fromrise to=$&torise
meas tran refrise avg v(vref)     from=$&fromrise to=$&torise

* Divider current at 3.0 V, one clock period on each ramp
meas tran t3up   when v(vout)=3.0 rise=1 td=1u
meas tran t3down when v(vout)=3.0 fall=1 td=14u
let fromup   = t3up - 50e-9
let toup     = t3up + 50e-9
let fromdown = t3down - 50e-9
let todown   = t3down + 50e-9
meas tran idivup   avg i(Vvout) from=$&fromup   to=$&toup
meas tran idivdown avg i(Vvout) from=$&fromdown to=$&todown

* Supply current while clocked
meas tran isup avg i(Vsupply) from=2u to=8u

let delays = vector(2)
let delays[0] = runfall - clkfall
let delays[1] = runrise - clkrise
let offset_mv = 1e3*((tapfall - reffall) + (taprise - refrise))/2
let delay_ns  = 1e9*vecmax(delays)
let idiv_ua   = -1e6*(idivup + idivdown)/2
let idd_ua    = -1e6*isup
echo "trip_v = $&trip_v"
echo "offset_mv = $&offset_mv"
echo "delay_ns = $&delay_ns"
echo "idiv_ua = $&idiv_ua"
echo "idd_ua = $&idd_ua"
.endc

.end
