heavy testbench
* ==============================================================================
* heavy.sp    Whole pump holding 50 uA from regulation
* ==============================================================================

.include $ROOT/benches/steady.inc

* ------------------------------------------------------------------------------
* Pump and load
* ------------------------------------------------------------------------------
* 50 uA from the start. vout starts at the trip and vmid at twice vdd. The
* window from 1 to 4 us counts only if the pump still skips transfers in its
* last microsecond.
.include $ROOT/spice/core.sp
.include $ROOT/spice/pump.sp
Xpump  clk en vref vout pgood vdd 0 pump
.model logic_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pump_ctrl.vvp"]
Vctl   ctl   0 50u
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
tran 1n 4u 0 0.2n
let idd = -i(vdd)
let iload = v(ctl)*tanh(v(vout)/0.2)
let vmid = v(xpump.vmid)
let ph1 = v(xpump.ph1)
let irev = 0*iload
linearize vout vmid ph1 idd iload vdd irev
set wr_singlescale
set wr_vecnames
wrdata heavy.dat vout vmid ph1 idd iload vdd irev
.endc
.end
