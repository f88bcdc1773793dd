* ==============================================================================
* stress_unknown.sp    Netlist with a device the scan does not know
* ==============================================================================

.subckt leaf a b vss
XMn a b vss vss sg13_lv_nmos w=1u l=0.13u
XD1 a vss dantenna w=1u l=1u
.ends
