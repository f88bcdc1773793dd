startup testbench
* ==============================================================================
* startup.sp    Cold start, disable, supply moves and load release
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, clock, enable and reference
* ------------------------------------------------------------------------------
* Every node starts discharged. The supply ramps in 1 us with en low and en
* rises at 2 us with 30 uA drawn. en falls for 1 us at 14 us. From 16 us the
* supply moves to 1.35 V, then to 1.05 V and back, at 0.3 V/us. The load is
* released at 22 us. Clock and enable follow the supply, as the SoC's would.
* The bench prints when pgood rises after enable and falls after en falls.
Vdd    svdd  0 pwl(0 0 1u {vdd} 16u {vdd} 17u 1.35 18u 1.35 19u 1.05 20u 1.05 21u {vdd})
Rdd    svdd  vdd 0.5
Cdd    vdd   0   1n
Vclk   sclk  0 pulse(0 1 20n 1n 1n 49n 100n)
Bclk   bclk  0 v = v(sclk)*v(vdd)
Rclk   bclk  clk 200
Ven    sen   0 pwl(0 0 2u 0 2.001u 1 14u 1 14.001u 0 15u 0 15.001u 1)
Ben    ben   0 v = v(sen)*v(vdd)
Ren    ben   en 1k
Vref   sref  0 pwl(0 0 1u 1.2)
Rref   sref  vref 10k
Cref   vref  0 1p

* ------------------------------------------------------------------------------
* Pump and load
* ------------------------------------------------------------------------------
.include $ROOT/spice/core.sp
.include $ROOT/spice/pump.sp
Xpump  clk en vref vout pgood vdd 0 pump
.model logic_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pump_ctrl.vvp"]
Vctl   ctl   0 pwl(0 30u 22u 30u 22.01u 0)
Bload  vout  0 i = v(ctl)*tanh(v(vout)/0.2)

* The step is capped at 0.2 ns. With steps of up to 1 ns the trapezoidal rule
* carried the comparator's logic through a whole decision in one step, and
* ngspice then stopped with "timestep too small" (design failures, note 18).
.control
set num_threads=1
* XSPICE devices make ngspice lower trtol to 1, and xtrtol keeps its default.
set xtrtol=7
.include $ROOT/benches/startup_save.inc
save ctl pgood
tran 1n 24u 0 0.2n uic
.include $ROOT/benches/startup_scan.inc
meas tran pgood_rise when v(pgood)=0.5 rise=1
meas tran pgood_drop when v(pgood)=0.5 fall=1 from=14u
let pgood_rise_us = (pgood_rise - 2u)*1e6
let pgood_drop_ns = (pgood_drop - 14u)*1e9
print pgood_rise_us pgood_drop_ns
linearize v(vout)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout)
.endc
.end
