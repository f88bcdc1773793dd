* ==============================================================================
* pump.sp    Regulated 3.0 V charge pump, top level
* ==============================================================================

.subckt pump clk en vref vout pgood vdd vss

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xclk   clk en run ph1 ph1b ph2 ph2b vdd vss          clkgen
Xcore  ph1 ph1b ph2 ph2b en vdd vmid vout vss        core
Xsense vout vref clk en run vmid vdd vss             sense

* ------------------------------------------------------------------------------
* Power-good logic
* ------------------------------------------------------------------------------
* pump_ctrl runs in Icarus through d_cosim. The deck defines the model
* logic_ctrl, since only the deck knows where the compiled logic lies. The
* input bridges switch at one level, because a sample between two levels
* would pass an unknown, which Icarus takes as an extra edge.
Alogic_in  [clk en run] [clk_d en_d run_d]                 logic_in
Alogic     [clk_d en_d run_d] [pgood_d]                    logic_ctrl
Alogic_out [pgood_d] [pgood]                               logic_out
.model logic_in  adc_bridge (in_low={vdd/2} in_high={vdd/2})
.model logic_out dac_bridge (out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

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
