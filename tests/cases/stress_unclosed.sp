* ==============================================================================
* stress_unclosed.sp    Netlist with a subcircuit left open
* ==============================================================================

.subckt leaf a b vss
XMn a b vss vss sg13_lv_nmos w=1u l=0.13u
