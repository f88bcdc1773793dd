regulation testbench
* ==============================================================================
* regulation.sp    Whole pump in regulation, 30 uA, release, no load
* ==============================================================================
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 chgtol=1e-15 rshunt=1e10 trtol=1

* ------------------------------------------------------------------------------
* Supply, clock, enable and reference
* ------------------------------------------------------------------------------
Vdd    svdd  0 {vdd}
Rdd    svdd  vdd 0.5
Cdd    vdd   0   1n
Vclk   sclk  0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
Rclk   sclk  clk 200
Ven    sen   0 {vdd}
Ren    sen   en 1k
Vref   sref  0 1.2
Rref   sref  vref 10k
Cref   vref  0 1p

* ------------------------------------------------------------------------------
* Pump and load
* ------------------------------------------------------------------------------
* 30 uA until 8 us, then released to no load in 10 ns. The first two no-load
* bursts follow within 16 us of the release at every corner.
.include $ROOT/spice/core.sp
.include $ROOT/spice/pump.sp
Xpump  clk en vref vout vdd 0 pump
Vctl   ctl   0 pwl(0 30u 8u 30u 8.01u 0)
Bload  vout  0 i = v(ctl)*tanh(v(vout)/0.2)
.ic v(vout)=3.0 v(xpump.xcore.vmid)={1.74*vdd}

.control
set num_threads=1
save vdd vout ctl xpump.xcore.vmid xpump.ph1 vdd#branch
save @n.xpump.xcore.xd2.xmpa.nsg13_hv_pmos[ids] @n.xpump.xcore.xd2.xmpb.nsg13_hv_pmos[ids]
tran 1n 26u
let idd = -i(vdd)
let iload = v(ctl)*tanh(v(vout)/0.2)
let vmid = v(xpump.xcore.vmid)
let ph1 = v(xpump.ph1)
* backward part of each output switch current, ids runs from top plate to vout
let ipa = @n.xpump.xcore.xd2.xmpa.nsg13_hv_pmos[ids]
let ipb = @n.xpump.xcore.xd2.xmpb.nsg13_hv_pmos[ids]
let irev = (abs(ipa)-ipa)/2 + (abs(ipb)-ipb)/2
linearize vout vmid ph1 idd iload vdd irev
set wr_singlescale
set wr_vecnames
wrdata regulation.dat vout vmid ph1 idd iload vdd irev
.endc
.end
