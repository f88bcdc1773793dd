core testbench
* ==============================================================================
* core.sp    Drawn core alone, cold start into 30 uA
* ==============================================================================
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 chgtol=1e-15 rshunt=1e10

* ------------------------------------------------------------------------------
* Supply, phases and enable
* ------------------------------------------------------------------------------
* Every node starts discharged. The supply ramps in 0.5 us with en low, and
* the phases hold ph2 high, as clkgen does while en is low. From en at 1 us
* the phases run at 10 MHz with 3 ns of dead time between them. They follow
* the supply and reach the core through 200 ohm and 200 fF of wiring.
* Without the comparator every transfer runs, so the phases stop after 30
* periods with ph2 high, as clkgen holds its state while run is low, so
* that vout stays under 3.6 V at every corner.
Vdd    svdd  0 pwl(0 0 0.5u {vdd})
Rdd    svdd  vdd 0.5
Cdd    vdd   0   1n
Vph1   uph1  0 pulse(0 1 1.003u 1n 1n 43n 100n 30)
Vph2   uph2  0 pulse(1 0 1u     1n 1n 49n 100n 30)
Bph1   sph1  0 v = v(uph1)*v(vdd)
Bph1b  sph1b 0 v = (1-v(uph1))*v(vdd)
Bph2   sph2  0 v = v(uph2)*v(vdd)
Bph2b  sph2b 0 v = (1-v(uph2))*v(vdd)
Rph1   sph1  ph1  200
Rph1b  sph1b ph1b 200
Rph2   sph2  ph2  200
Rph2b  sph2b ph2b 200
Cph1   ph1   0 200f
Cph1b  ph1b  0 200f
Cph2   ph2   0 200f
Cph2b  ph2b  0 200f
Ven    sen   0 pwl(0 0 1u 0 1.001u 1)
Ben    ben   0 v = v(sen)*v(vdd)
Ren    ben   en 1k

* ------------------------------------------------------------------------------
* Core and load
* ------------------------------------------------------------------------------
* 30 uA drawn from vout, falling off below 0.2 V as the startup bench's load.
Xcore  ph1 ph1b ph2 ph2b en vdd vmid vout 0 core
Bload  vout  0 i = 30u*tanh(v(vout)/0.2)

.control
set num_threads=1
.include $ROOT/benches/core_save.inc
tran 1n 7u uic
.include $ROOT/benches/core_scan.inc

* rails when the phases stop
meas tran vmid_stop find v(vmid) at=4u
meas tran vout_stop find v(vout) at=4u
meas tran vout_peak max v(vout)
echo "vmid_stop_v = $&vmid_stop"
echo "vout_stop_v = $&vout_stop"
echo "vout_peak_v = $&vout_peak"
.endc
.end
