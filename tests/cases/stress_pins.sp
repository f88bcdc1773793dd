* ==============================================================================
* stress_pins.sp    Netlist with a MOS line short of one pin
* ==============================================================================

.subckt leaf a b vss
XMn a b vss sg13_lv_nmos w=1u l=0.13u
.ends
