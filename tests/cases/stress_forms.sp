* ==============================================================================
* stress_forms.sp    Netlist forms that the stress scan must read
* ==============================================================================

.param wide=2u

.subckt leaf a b
+ vss
* M line, continuation and spaced parameters
Mn1 a b vss vss sg13_lv_nmos w = {wide}
+ l=0.13u ; trailing comment
Cw  a inner 1f
XR  inner b vss rppd w=0.5u l=1u
.ends

.subckt twig in out vss params: size=1
Xl1 in  out vss leaf
Xl2 out VSS vss leaf
* XSPICE bridge, which has no junction
Abridge [in out] [in_d out_d] bridge
.model bridge adc_bridge (in_low=0.5 in_high=0.5)
.ends
