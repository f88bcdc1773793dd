* ==============================================================================
* stress_isolbox.sp    Isolated p-well netlist for the stress scan tests
* ==============================================================================

.subckt island drain gate pwell nwell vss
XMn   drain gate pwell pwell sg13_hv_nmos w=1u l=0.45u ng=1
XIso  pwell nwell vss isolbox w=10u l=10u
.ends island
