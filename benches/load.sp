load testbench
* ==============================================================================
* load.sp    Whole pump in regulation at one load current
* ==============================================================================

.include $ROOT/benches/steady.inc

* ------------------------------------------------------------------------------
* Pump and load
* ------------------------------------------------------------------------------
* The load current is the parameter iload, swept with --at iload. vmid
* starts at twice vdd and vout 70 mV below the trip, since the first
* transfers from the operating point lift vout by 60 to 80 mV. The figures
* are taken from 0.5 us to the end. Without a load a burst period lasts
* about 2 us, so that run is 6.5 us long and the others 2.5 us.
.param iload=30u
.param stop={iload < 2u ? 6.5u : 2.5u}
.csparam stop={stop}
.include $ROOT/spice/core.sp
.include $ROOT/spice/pump.sp
Xpump  clk en vref vout pgood vdd 0 pump
.model logic_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pump_ctrl.vvp"]
Vctl   ctl   0 {iload}
Bload  vout  0 i = v(ctl)*tanh(v(vout)/0.2)
.ic v(vout)=2.93 v(xpump.vmid)={2*vdd}

* The step is capped at 0.2 ns, as in the regulation bench, since longer
* steps carry the comparator through a decision and stop the run.
.control
set num_threads=1
* XSPICE devices make ngspice lower trtol to 1, and xtrtol keeps its default.
set xtrtol=7
save vdd vout ctl xpump.vmid xpump.ph1 vdd#branch
tran 1n $&stop 0 0.2n
let idd = -i(vdd)
let iload = v(ctl)*tanh(v(vout)/0.2)
let vmid = v(xpump.vmid)
let ph1 = v(xpump.ph1)
linearize vout vmid ph1 idd iload vdd
set wr_singlescale
set wr_vecnames
wrdata load.dat vout vmid ph1 idd iload vdd
.endc
.end
