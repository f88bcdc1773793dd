doubler1 testbench
* ==============================================================================
* doubler1.sp    First doubler in a burst, then disabled
* ==============================================================================
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 chgtol=1e-15 rshunt=1e10

* ------------------------------------------------------------------------------
* Supply, phases and enable
* ------------------------------------------------------------------------------
* ph1 high 42 ns, ph2 high 44 ns, 1 ns edges. After 50 periods the phases
* stop with ph2 high, since clkgen holds its state while en is low, and en
* falls 20 ns into that last transfer.
Vdd    vdd   0 {vdd}
Vph1   sph1  0 pulse(0 {vdd} 4n   1n 1n 42n 100n 50)
Vph1b  sph1b 0 pulse({vdd} 0 4n   1n 1n 42n 100n 50)
Vph2   sph2  0 pulse({vdd} 0 0n   1n 1n 54n 100n 50)
Vph2b  sph2b 0 pulse(0 {vdd} 0n   1n 1n 54n 100n 50)
Rph1   sph1  ph1  200
Rph1b  sph1b ph1b 200
Rph2   sph2  ph2  200
Rph2b  sph2b ph2b 200
Ven    sen   0 pwl(0 {vdd} 4.976u {vdd} 4.977u 0)
Ren    sen   en   1k

* ------------------------------------------------------------------------------
* Device under test and its next stage
* ------------------------------------------------------------------------------
* vout is held at the 3.0 V trip, so both stages transfer at every edge as
* within a burst. vmid starts at the charge balance of a burst with a
* top-plate gain of 1.9, and the top plates at their levels in ph2.
Xdut   ph1 ph1b ph2 ph2b en vdd vmid 0 doubler1
Xls1   ph1 ph1b p1 p1b vmid 0 lvlshift
Xls2   ph2 ph2b p2 p2b vmid 0 lvlshift
Xd2    p1 p1b p2 p2b vmid vout 0 doubler2
Vout   svout 0 3.0
Rout   svout vout 10
.param vmid_start={(4*1.9*vdd + 2*3.0)/(4 + 2*1.9)}
.ic v(vmid)={vmid_start} v(xdut.topa)={vdd} v(xdut.topb)={vmid_start}
+ v(xd2.topa)={vmid_start} v(xd2.topb)=3.0

.control
set num_threads=1
.include $ROOT/benches/doubler1_save.inc
save @n.xdut.xmpa.nsg13_hv_pmos[gds] @n.xdut.xmnb.nsg13_hv_nmos[gds] vdd#branch vout#branch
tran 1n 6.5u
.include $ROOT/benches/doubler1_scan.inc

* levels
meas tran supply avg v(vdd) from=4u to=4.9u
meas tran vmid_mean avg v(vmid) from=4u to=4.9u
echo "vmid_mean_v = $&vmid_mean"

* power through both stages in the burst, phase drive left out
let pin = -v(vdd)*i(vdd)
meas tran pin_mean avg pin from=4u to=4.9u
meas tran iout_mean avg i(vout) from=4u to=4.9u
let efficiency = 100*3.0*iout_mean/pin_mean
let iout_ua = 1e6*iout_mean
echo "iout_burst_ua = $&iout_ua"
echo "efficiency_burst_pct = $&efficiency"
let lo = 0.1*supply
let mid = 0.5*supply
let hi = 0.9*supply

* both top plates still change over at the end of the burst
let top_mid = 0.5*(supply + vmid_mean)
meas tran topa_cross when v(xdut.topa)=$&top_mid td=4.8u rise=1
meas tran topb_cross when v(xdut.topb)=$&top_mid td=4.8u rise=1

* plate edges at the last ph1 rising edge
meas tran trise trig v(xdut.bota) val=$&lo td=4.85u rise=1 targ v(xdut.bota) val=$&hi td=4.85u rise=1
meas tran tfall trig v(xdut.botb) val=$&hi td=4.85u fall=1 targ v(xdut.botb) val=$&lo td=4.85u fall=1
meas tran tmida when v(xdut.bota)=$&mid td=4.85u rise=1
meas tran tmidb when v(xdut.botb)=$&mid td=4.85u fall=1
let edge = 1e9*max(trise, tfall)
let skew = 1e9*abs(tmida-tmidb)
let skewpct = 100*skew/edge
echo "edge_ns = $&edge"
echo "skew_ns = $&skew"
echo "skew_pct = $&skewpct"

* switch resistance, fully on in the last ph1 transfer
* Mpa and Mnb conduct in ph1. Their largest conductance comes once the top
* plates have crossed and the switch is in its linear region.
meas tran ph1_end when v(ph1)=$&mid fall=last
meas tran ph1_start when v(ph1)=$&mid rise=last
meas tran gp max @n.xdut.xmpa.nsg13_hv_pmos[gds] from=$&ph1_start to=$&ph1_end
meas tran gn max @n.xdut.xmnb.nsg13_hv_nmos[gds] from=$&ph1_start to=$&ph1_end
let rp = 1/gp
let rn = 1/gn
echo "rsw_p_ohm = $&rp"
echo "rsw_n_ohm = $&rn"

* the same at the end of the transfer, 1 ns before ph1 falls
let t_read = ph1_end - 1n
meas tran gp_end find @n.xdut.xmpa.nsg13_hv_pmos[gds] at=$&t_read
meas tran gn_end find @n.xdut.xmnb.nsg13_hv_nmos[gds] at=$&t_read
let rp_end = 1/gp_end
let rn_end = 1/gn_end
echo "rsw_p_end_ohm = $&rp_end"
echo "rsw_n_end_ohm = $&rn_end"

* disable, both plates held low
meas tran plate_a_max max v(xdut.bota) from=5.5u to=6.5u
meas tran plate_b_max max v(xdut.botb) from=5.5u to=6.5u
let plates = max(plate_a_max, plate_b_max)
echo "plates_disabled_v = $&plates"
.endc
.end
