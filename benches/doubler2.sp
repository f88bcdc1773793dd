doubler2 testbench
* ==============================================================================
* doubler2.sp    Second doubler gain, output resistance and switches
* ==============================================================================
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 chgtol=1e-15 rshunt=1e10

* ------------------------------------------------------------------------------
* Input rail and phases
* ------------------------------------------------------------------------------
* vin is 1.25 vdd, so twice vin stays under 3.4 V at every corner. The
* phases come at vdd through the two level shifters on vin, as in the core.
.param vin={1.25*vdd}
Vdd    vdd   0 {vdd}
Vin    svin  0 {vin}
Rin    svin  vmid 2
Vph1   sph1  0 pulse(0 {vdd} 4n   1n 1n 42n 100n)
Vph1b  sph1b 0 pulse({vdd} 0 4n   1n 1n 42n 100n)
Vph2   sph2  0 pulse({vdd} 0 0n   1n 1n 54n 100n)
Vph2b  sph2b 0 pulse(0 {vdd} 0n   1n 1n 54n 100n)
Rph1   sph1  ph1  200
Rph1b  sph1b ph1b 200
Rph2   sph2  ph2  200
Rph2b  sph2b ph2b 200

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
* vout starts at vin with both top plates and all wells, as after the
* precharge. The
* output settles with a time constant of about Cout/(20 MHz C2) = 1 us, so
* the open-circuit level is read after 6 us, and the level at 32 uA, the
* load and divider at 30 uA out, 6 us after the load step.
Xls1   ph1 ph1b p1 p1b vmid 0 lvlshift
Xls2   ph2 ph2b p2 p2b vmid 0 lvlshift
Xdut   p1 p1b p2 p2b vmid vout 0 doubler2
Iload  vout 0 pwl(0 0 6u 0 6.01u 32u)
.ic v(vout)={vin} v(xdut.topa)={vin} v(xdut.topb)={vin}
+ v(xdut.nwa)={vin} v(xdut.nwb)={vin} v(xdut.pwa)={vin} v(xdut.pwb)={vin}

.control
set num_threads=1
.include $ROOT/benches/doubler2_save.inc
save vdd @n.xdut.xmpa.nsg13_hv_pmos[gds] @n.xdut.xmnb.nsg13_hv_nmos[gds]
tran 1n 12u
.include $ROOT/benches/doubler2_scan.inc

* gain and output resistance
meas tran vs     avg v(vmid) from=5.5u  to=6u
meas tran voc    avg v(vout) from=5.5u  to=6u
meas tran vload  avg v(vout) from=11.5u to=12u
let gain = voc/vs
let rout = (voc-vload)/32u
echo "gain_open = $&gain"
echo "rout_ohm = $&rout"

* both top plates still change over at the end of the run
let top_mid = 0.5*(vs + vload)
meas tran topa_cross when v(xdut.topa)=$&top_mid td=11.8u rise=1
meas tran topb_cross when v(xdut.topb)=$&top_mid td=11.8u rise=1

* plate edges at the last ph1 rising edge
let lo = 0.1*vs
let mid = 0.5*vs
let hi = 0.9*vs
meas tran trise trig v(xdut.bota) val=$&lo td=11.85u rise=1 targ v(xdut.bota) val=$&hi td=11.85u rise=1
meas tran tfall trig v(xdut.botb) val=$&hi td=11.85u fall=1 targ v(xdut.botb) val=$&lo td=11.85u fall=1
meas tran tmida when v(xdut.bota)=$&mid td=11.85u rise=1
meas tran tmidb when v(xdut.botb)=$&mid td=11.85u fall=1
let edge = 1e9*max(trise, tfall)
let skew = 1e9*abs(tmida-tmidb)
let skewpct = 100*skew/edge
echo "edge_ns = $&edge"
echo "skew_ns = $&skew"
echo "skew_pct = $&skewpct"

* switch resistance at the end of the last ph1 transfer
* Mpa and Mnb conduct in ph1. They are read 1 ns before ph1 falls, with the
* gate at its final level and the transfer settled, so gds is 1/Ron.
meas tran supply avg v(vdd) from=11u to=12u
let ph_mid = 0.5*supply
meas tran ph1_end when v(ph1)=$&ph_mid fall=last
let t_read = ph1_end - 1n
meas tran gp find @n.xdut.xmpa.nsg13_hv_pmos[gds] at=$&t_read
meas tran gn find @n.xdut.xmnb.nsg13_hv_nmos[gds] at=$&t_read
let rp = 1/gp
let rn = 1/gn
echo "rsw_p_ohm = $&rp"
echo "rsw_n_ohm = $&rn"
.endc
.end
