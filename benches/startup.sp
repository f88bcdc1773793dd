startup testbench
* ==============================================================================
* startup.sp    Cold start with 30 uA load, then load release
* ==============================================================================
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 chgtol=1e-15 rshunt=1e10 trtol=1

* ------------------------------------------------------------------------------
* Supply, clock, enable and reference
* ------------------------------------------------------------------------------
* Every node starts discharged. The supply ramps in 1 us with en low, en
* rises at 2 us, and the 30 uA load is released at 28 us.
Vdd    svdd  0 pwl(0 0 1u {vdd})
Rdd    svdd  vdd 0.5
Cdd    vdd   0   1n
Vclk   sclk  0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
Bclk   bclk  0 v = v(sclk)*v(vdd)/{vdd}
Rclk   bclk  clk 200
Ven    sen   0 pwl(0 0 2u 0 2.001u {vdd})
Ren    sen   en 1k
Vref   sref  0 pwl(0 0 1u 1.2)
Rref   sref  vref 10k
Cref   vref  0 1p

* ------------------------------------------------------------------------------
* Pump and load
* ------------------------------------------------------------------------------
.include $ROOT/spice/core.sp
.include $ROOT/spice/pump.sp
Xpump  clk en vref vout vdd 0 pump
Vctl   ctl   0 pwl(0 30u 28u 30u 28.01u 0)
Bload  vout  0 i = v(ctl)*tanh(v(vout)/0.2)

.control
set num_threads=1
.include $ROOT/benches/startup_save.inc
save ctl
tran 1n 32u uic
.include $ROOT/benches/startup_scan.inc
linearize v(vout)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout)
.endc
.end
