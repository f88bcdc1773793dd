* ==============================================================================
* model_hierarchy.sp    Two-level netlist for the model bench's flattening
* ==============================================================================
.subckt leaf in out vss
XMa out in vss vss sg13_hv_nmos w=2u l=0.45u ng=1
Cw in vss 1f
.ends leaf
.subckt core a b vss
Xd1 a mid vss leaf
Xd2 mid b vss leaf
Xc1 mid vss cap_cmim w=50u l=50u
.ends core
