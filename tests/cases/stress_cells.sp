* ==============================================================================
* stress_cells.sp    Two-level netlist for the stress scan tests
* ==============================================================================

.subckt arm drain gate well src vss
XMp   drain gate well well sg13_lv_pmos w=1u l=0.13u ng=1
XMn   gate  gate src  vss  sg13_lv_nmos w=1u l=0.13u ng=1
.ends arm

.subckt block hi lo drain1 drain2 gate well src vss
Xarm  drain1 gate well src vss arm
XMp2  drain2 gate well well sg13_hv_pmos w=1u l=0.45u ng=1
XC1   hi vss cap_cmim w=5u l=5u
XR1   lo vss vss rhigh w=0.5u l=0.96u
R1    hi mid 1k
R2    mid lo 1k
.ends block
