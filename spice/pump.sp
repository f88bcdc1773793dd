* ==============================================================================
* pump.sp    Regulated 3.0 V charge pump, top level
* ==============================================================================

.subckt pump clk en vref vout vdd vss

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xclk   clk en run ph1 ph1b ph2 ph2b vdd vss          clkgen
Xcore  ph1 ph1b ph2 ph2b en vdd vmid vout vss        core
Xsense vout vref clk en run vmid vdd vss             sense

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cwph1  ph1  vss 50f
Cwph1b ph1b vss 50f
Cwph2  ph2  vss 50f
Cwph2b ph2b vss 50f
Cwrun  run  vss 10f
Cwout  vout vss 0.2p
Cwsns  vmid vss 50f

.ends pump
