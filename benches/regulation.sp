regulation testbench
* ==============================================================================
* regulation.sp    Whole pump in regulation, 30 uA then no load
* ==============================================================================

.include $ROOT/benches/steady.inc

* ------------------------------------------------------------------------------
* Pump and load
* ------------------------------------------------------------------------------
* 30 uA until 2.5 us, then released to no load in 10 ns. The load and its
* release stress are the start-up bench's, so this bench keeps only a 2 us
* window at 30 uA and two no-load bursts. vout starts at the trip and vmid at
* twice vdd, and both settle within the first 0.5 us.
.include $ROOT/spice/core.sp
.include $ROOT/spice/pump.sp
Xpump  clk en vref vout pgood vdd 0 pump
.model logic_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pump_ctrl.vvp"]
Vctl   ctl   0 pwl(0 30u 2.5u 30u 2.51u 0)
Bload  vout  0 i = v(ctl)*tanh(v(vout)/0.2)
.ic v(vout)=3.0 v(xpump.vmid)={2*vdd}

* The step is capped at 0.2 ns. With steps of up to 1 ns the trapezoidal rule
* carried the comparator's logic through a whole decision in one step, and
* ngspice then stopped with "timestep too small" (design failures, note 18).
.control
set num_threads=1
* XSPICE devices make ngspice lower trtol to 1, and xtrtol keeps its default.
set xtrtol=7
save vdd vout ctl xpump.vmid xpump.ph1 vdd#branch
save @n.xpump.xcore.xd2.xmpa.nsg13_hv_pmos[ids] @n.xpump.xcore.xd2.xmpb.nsg13_hv_pmos[ids]
tran 1n 9u 0 0.2n
let idd = -i(vdd)
let iload = v(ctl)*tanh(v(vout)/0.2)
let vmid = v(xpump.vmid)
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
