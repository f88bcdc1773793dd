* ==============================================================================
* clkgen.sp    Gated non-overlapping two-phase clock generator
* ==============================================================================

.subckt clkgen clk en run ph1 ph1b ph2 ph2b vdd vss

* ------------------------------------------------------------------------------
* Input buffer
* ------------------------------------------------------------------------------

* minimum inverters, 0.5 uA idle at tt with the late clock and latch
Mclk_p1   clkn   clk    vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mclk_n1   clkn   clk    vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mclk_p2   clke   clkn   vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mclk_n2   clke   clkn   vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Late clock
* ------------------------------------------------------------------------------
* The gate opens on a copy of the clock delayed on its rising edge only, so
* the latch has closed and settled before the gated clock can rise.

* four 0.5 um inverters, about 1 ns at tt
Mdl_p1    dl1    clke   vdd    vdd    sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
Mdl_n1    dl1    clke   vss    vss    sg13_lv_nmos  w=0.15u  l=0.50u  ng=1
Mdl_p2    dl2    dl1    vdd    vdd    sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
Mdl_n2    dl2    dl1    vss    vss    sg13_lv_nmos  w=0.15u  l=0.50u  ng=1
Mdl_p3    dl3    dl2    vdd    vdd    sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
Mdl_n3    dl3    dl2    vss    vss    sg13_lv_nmos  w=0.15u  l=0.50u  ng=1
Mdl_p4    clkd   dl3    vdd    vdd    sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
Mdl_n4    clkd   dl3    vss    vss    sg13_lv_nmos  w=0.15u  l=0.50u  ng=1

* clkl = clke and clkd
Mla_p1    clkln  clke   vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mla_p2    clkln  clkd   vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mla_n1    clkln  clke   la1    vss    sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
Mla_n2    la1    clkd   vss    vss    sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
Mla_p3    clkl   clkln  vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mla_n3    clkl   clkln  vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Gating latch
* ------------------------------------------------------------------------------
* Transparent only while both clke and clkl are low: it closes on the early
* clock and opens after the late clock has already shut the gate.

* open = not (clke or clkl)
Mop_p1    op1    clke   vdd    vdd    sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
Mop_p2    open   clkl   op1    vdd    sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
Mop_n1    open   clke   vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mop_n2    open   clkl   vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mop_p3    openb  open   vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mop_n3    openb  open   vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* data = run and en
Mdt_p1    datan  run    vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mdt_p2    datan  en     vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mdt_n1    datan  run    dt1    vss    sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
Mdt_n2    dt1    en     vss    vss    sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
Mdt_p3    data   datan  vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mdt_n3    data   datan  vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* input pass gate
Mlt_n1    data   open   mem    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mlt_p1    data   openb  mem    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1

* storage loop
Mlt_p2    memb   mem    vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mlt_n2    memb   mem    vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mlt_p3    hold   memb   vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mlt_n3    hold   memb   vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mlt_n4    hold   openb  mem    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mlt_p4    hold   open   mem    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Clock gate
* ------------------------------------------------------------------------------

Mgt_p1    gateb  clkl   vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mgt_p2    gateb  hold   vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mgt_n1    gateb  clkl   gt1    vss    sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
Mgt_n2    gt1    hold   vss    vss    sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
Mgt_p3    gate   gateb  vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mgt_n3    gate   gateb  vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Non-overlap
* ------------------------------------------------------------------------------
* Each phase may rise only when the gated clock asks for it and the other
* phase, seen at its own output through an RC delay, has fallen.

* start1 = not (gateb or late2)
Mno_p1    no1    gateb  vdd    vdd    sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
Mno_p2    start1 late2  no1    vdd    sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
Mno_n1    start1 gateb  vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mno_n2    start1 late2  vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* start2 = not (gate or late1)
Mno_p3    no2    gate   vdd    vdd    sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
Mno_p4    start2 late1  no2    vdd    sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
Mno_n3    start2 gate   vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mno_n4    start2 late1  vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Dead-time delays
* ------------------------------------------------------------------------------
* The resistor falls and the MIM rises in value at the slow corner, so the
* RC spread alone is about 0.7 to 1.25 of typical. The detector trips above
* mid-swing. A 2 um detector PMOS moved all three corners by 0.6 ns alike.

* 31 um rhigh and 30 fF: dead time 3.3, 3.9, 4.9 ns at fast, tt, slow
XRd1      ph1b   rc1    vss           rhigh         w=0.50u  l=31u
XCd1      rc1    vss                  cap_cmim      w=4.5u   l=4.5u
Mdd_p1    det1   rc1    vdd    vdd    sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
Mdd_n1    det1   rc1    vss    vss    sg13_lv_nmos  w=0.15u  l=1.00u  ng=1
Mdd_p2    det1b  det1   vdd    vdd    sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mdd_n2    det1b  det1   vss    vss    sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
Mdd_p3    late1  det1b  vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mdd_n3    late1  det1b  vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

XRd2      ph2b   rc2    vss           rhigh         w=0.50u  l=31u
XCd2      rc2    vss                  cap_cmim      w=4.5u   l=4.5u
Mdd_p4    det2   rc2    vdd    vdd    sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
Mdd_n4    det2   rc2    vss    vss    sg13_lv_nmos  w=0.15u  l=1.00u  ng=1
Mdd_p5    det2b  det2   vdd    vdd    sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mdd_n5    det2b  det2   vss    vss    sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
Mdd_p6    late2  det2b  vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mdd_n6    late2  det2b  vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Phase 1 output
* ------------------------------------------------------------------------------
* The true side passes a transmission gate where the complement side has an
* inverter, so both pairs of output inverters switch together. The pairs
* cross within 11 ps at every corner.

Mo1_n1    s1t    vdd    start1 vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mo1_p1    s1t    vss    start1 vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mo1_p2    s1c    start1 vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mo1_n2    s1c    start1 vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* taper of about 4
Mo1_p3    m1c    s1t    vdd    vdd    sg13_lv_pmos  w=2.00u  l=0.13u  ng=1
Mo1_n3    m1c    s1t    vss    vss    sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
Mo1_p4    m1t    s1c    vdd    vdd    sg13_lv_pmos  w=2.00u  l=0.13u  ng=1
Mo1_n4    m1t    s1c    vss    vss    sg13_lv_nmos  w=1.00u  l=0.13u  ng=1

* 4 um and 8 um in two fingers: 0.43 ns edge into 0.3 pF at the slow corner
Mo1_p5    ph1    m1c    vdd    vdd    sg13_lv_pmos  w=8.00u  l=0.13u  ng=2
Mo1_n5    ph1    m1c    vss    vss    sg13_lv_nmos  w=4.00u  l=0.13u  ng=2
Mo1_p6    ph1b   m1t    vdd    vdd    sg13_lv_pmos  w=8.00u  l=0.13u  ng=2
Mo1_n6    ph1b   m1t    vss    vss    sg13_lv_nmos  w=4.00u  l=0.13u  ng=2

* ------------------------------------------------------------------------------
* Phase 2 output
* ------------------------------------------------------------------------------

Mo2_n1    s2t    vdd    start2 vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mo2_p1    s2t    vss    start2 vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mo2_p2    s2c    start2 vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mo2_n2    s2c    start2 vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

Mo2_p3    m2c    s2t    vdd    vdd    sg13_lv_pmos  w=2.00u  l=0.13u  ng=1
Mo2_n3    m2c    s2t    vss    vss    sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
Mo2_p4    m2t    s2c    vdd    vdd    sg13_lv_pmos  w=2.00u  l=0.13u  ng=1
Mo2_n4    m2t    s2c    vss    vss    sg13_lv_nmos  w=1.00u  l=0.13u  ng=1

* sized as phase 1
Mo2_p5    ph2    m2c    vdd    vdd    sg13_lv_pmos  w=8.00u  l=0.13u  ng=2
Mo2_n5    ph2    m2c    vss    vss    sg13_lv_nmos  w=4.00u  l=0.13u  ng=2
Mo2_p6    ph2b   m2t    vdd    vdd    sg13_lv_pmos  w=8.00u  l=0.13u  ng=2
Mo2_n6    ph2b   m2t    vss    vss    sg13_lv_nmos  w=4.00u  l=0.13u  ng=2

.ends clkgen
