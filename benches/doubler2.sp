doubler2 testbench
* ==============================================================================
* doubler2.sp    Second doubler gain, output resistance and plate edges
* ==============================================================================
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 chgtol=1e-15 rshunt=1e10 trtol=1

* ------------------------------------------------------------------------------
* Input rail and shifted phases
* ------------------------------------------------------------------------------
* vmid at its regulated value of about 1.74 vdd, through 2 ohm of wiring.
.param vin={1.74*vdd}
Vdd    vdd   0 {vdd}
Vin    svin  0 {vin}
Rin    svin  vmid 2
Vp1    sp1   0 pulse(0 {vin} 4n   1n 1n 42n 100n)
Vp1b   sp1b  0 pulse({vin} 0 4n   1n 1n 42n 100n)
Vp2    sp2   0 pulse({vin} 0 0n   1n 1n 54n 100n)
Vp2b   sp2b  0 pulse(0 {vin} 0n   1n 1n 54n 100n)
Rp1    sp1   p1   200
Rp1b   sp1b  p1b  200
Rp2    sp2   p2   200
Rp2b   sp2b  p2b  200

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
* No load, then 32 uA, the load and divider at 30 uA out, for 12 us since
* Cout settles through the stage's output resistance.
Xdut   p1 p1b p2 p2b vmid vout 0 doubler2
Iload  vout 0 pwl(0 0 6u 0 6.01u 32u)
.ic v(vout)={1.95*vin} v(xdut.topa)={vin} v(xdut.topb)={1.95*vin}

.control
set num_threads=1
.include $ROOT/benches/doubler2_save.inc
save vmid vout xdut.bota xdut.botb @n.xdut.xmpa.nsg13_hv_pmos[gds] @n.xdut.xmnb.nsg13_hv_nmos[gds]
tran 1n 18u
.include $ROOT/benches/doubler2_scan.inc
let vsup = v(vmid)
meas tran voc    avg v(vout) from=5u   to=6u
meas tran vload  avg v(vout) from=17u  to=18u
meas tran vs     avg vsup    from=5u   to=6u
let gain = voc/vs
let rout = (voc-vload)/32u
echo "gain_open = $&gain"
echo "rout_ohm = $&rout"
let lo = 0.1*vs
let mid = 0.5*vs
let hi = 0.9*vs
meas tran trise trig v(xdut.bota) val=$&lo rise=170 targ v(xdut.bota) val=$&hi rise=170
meas tran tfall trig v(xdut.botb) val=$&hi fall=170 targ v(xdut.botb) val=$&lo fall=170
meas tran tmida when v(xdut.bota)=$&mid rise=170
meas tran tmidb when v(xdut.botb)=$&mid fall=170
let edge = 1e9*max(trise, tfall)
let skew = 1e9*abs(tmida-tmidb)
echo "edge_ns = $&edge"
echo "skew_ns = $&skew"
let skewpct = 100*skew/edge
echo "skew_pct = $&skewpct"
* switch resistance, fully on in the last loaded cycle
meas tran gp max @n.xdut.xmpa.nsg13_hv_pmos[gds] from=17.9u to=18u
meas tran gn max @n.xdut.xmnb.nsg13_hv_nmos[gds] from=17.9u to=18u
let rp = 1/gp
let rn = 1/gn
echo "rsw_p_ohm = $&rp"
echo "rsw_n_ohm = $&rn"
.endc
.end
