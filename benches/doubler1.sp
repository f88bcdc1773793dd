doubler1 testbench
* ==============================================================================
* doubler1.sp    First doubler gain, output resistance and plate edges
* ==============================================================================
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 chgtol=1e-15 rshunt=1e10 trtol=1

* ------------------------------------------------------------------------------
* Supply and phases
* ------------------------------------------------------------------------------
* ph1 high 42 ns, ph2 high 42 ns, 4 ns dead time, 1 ns edges
Vdd    vdd   0 {vdd}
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
* Two load steps: none, then 80 uA, the first stage's share at 30 uA out.
Xdut   ph1 ph1b ph2 ph2b vdd vmid 0 doubler1
Iload  vmid 0 pwl(0 0 4u 0 4.01u 80u)
.ic v(vmid)={1.9*vdd} v(xdut.topa)={vdd} v(xdut.topb)={1.9*vdd}

.control
set num_threads=1
.include $ROOT/benches/doubler1_save.inc
save vdd vmid xdut.bota xdut.botb @n.xdut.xmpa.nsg13_hv_pmos[gds] @n.xdut.xmnb.nsg13_hv_nmos[gds]
tran 1n 8u
.include $ROOT/benches/doubler1_scan.inc
let vsup = v(vdd)
meas tran voc    avg v(vmid) from=3u   to=4u
meas tran vload  avg v(vmid) from=7u   to=8u
meas tran vs     avg vsup    from=3u   to=4u
let gain = voc/vs
let rout = (voc-vload)/80u
echo "gain_open = $&gain"
echo "rout_ohm = $&rout"
* plate edges at the ph1 rising edge of the last cycle
let lo = 0.1*vs
let mid = 0.5*vs
let hi = 0.9*vs
meas tran trise trig v(xdut.bota) val=$&lo rise=70 targ v(xdut.bota) val=$&hi rise=70
meas tran tfall trig v(xdut.botb) val=$&hi fall=70 targ v(xdut.botb) val=$&lo fall=70
meas tran tmida when v(xdut.bota)=$&mid rise=70
meas tran tmidb when v(xdut.botb)=$&mid fall=70
let edge = 1e9*max(trise, tfall)
let skew = 1e9*abs(tmida-tmidb)
echo "edge_ns = $&edge"
echo "skew_ns = $&skew"
let skewpct = 100*skew/edge
echo "skew_pct = $&skewpct"
* switch resistance, fully on in the last loaded cycle
meas tran gp max @n.xdut.xmpa.nsg13_hv_pmos[gds] from=7.9u to=8u
meas tran gn max @n.xdut.xmnb.nsg13_hv_nmos[gds] from=7.9u to=8u
let rp = 1/gp
let rn = 1/gn
echo "rsw_p_ohm = $&rp"
echo "rsw_n_ohm = $&rn"
.endc
.end
