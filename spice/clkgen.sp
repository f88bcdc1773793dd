* ==============================================================================
* clkgen.sp    Per-edge gated non-overlapping two-phase clock generator
* ==============================================================================
* Each edge of clk, rising or falling, may toggle the phase state once. A
* capture latch closes on the edge and holds run and en. A tick a little
* later toggles the state if the held value is high, and the latch opens
* again only after the tick has ended. A late decision therefore repeats the
* previous one and can never cut a phase.

.subckt clkgen clk en run ph1 ph1b ph2 ph2b vdd vss

* ------------------------------------------------------------------------------
* Input buffer
* ------------------------------------------------------------------------------

* small, it drives only the delay line and the close gate
Mclk_p1   clkn   clk    vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mclk_n1   clkn   clk    vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mclk_p2   edge0  clkn   vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mclk_n2   edge0  clkn   vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Edge delay line
* ------------------------------------------------------------------------------
* Long-channel inverters of 0.5 to 0.6 ns each over the corners. The tick
* rises with edge2, 1.0 to 1.9 ns after the clock edge and at least 0.8 ns
* after the capture latch has closed, and falls with edge6. The latch stays
* closed until edge8, 3.8 to 5.4 ns after the edge and long before the
* comparator can decide.

* 1 um long: 2 um stages gave 0.8 ns between rising and falling clock edges
Mdl_p1    edge1  edge0  vdd    vdd    sg13_lv_pmos  w=0.30u  l=1.00u  ng=1
Mdl_n1    edge1  edge0  vss    vss    sg13_lv_nmos  w=0.15u  l=1.00u  ng=1
Mdl_p2    edge2  edge1  vdd    vdd    sg13_lv_pmos  w=0.30u  l=1.00u  ng=1
Mdl_n2    edge2  edge1  vss    vss    sg13_lv_nmos  w=0.15u  l=1.00u  ng=1
Mdl_p3    edge3  edge2  vdd    vdd    sg13_lv_pmos  w=0.30u  l=1.00u  ng=1
Mdl_n3    edge3  edge2  vss    vss    sg13_lv_nmos  w=0.15u  l=1.00u  ng=1
Mdl_p4    edge4  edge3  vdd    vdd    sg13_lv_pmos  w=0.30u  l=1.00u  ng=1
Mdl_n4    edge4  edge3  vss    vss    sg13_lv_nmos  w=0.15u  l=1.00u  ng=1
Mdl_p5    edge5  edge4  vdd    vdd    sg13_lv_pmos  w=0.30u  l=1.00u  ng=1
Mdl_n5    edge5  edge4  vss    vss    sg13_lv_nmos  w=0.15u  l=1.00u  ng=1
Mdl_p6    edge6  edge5  vdd    vdd    sg13_lv_pmos  w=0.30u  l=1.00u  ng=1
Mdl_n6    edge6  edge5  vss    vss    sg13_lv_nmos  w=0.15u  l=1.00u  ng=1
Mdl_p7    edge7  edge6  vdd    vdd    sg13_lv_pmos  w=0.30u  l=1.00u  ng=1
Mdl_n7    edge7  edge6  vss    vss    sg13_lv_nmos  w=0.15u  l=1.00u  ng=1
Mdl_p8    edge8  edge7  vdd    vdd    sg13_lv_pmos  w=0.30u  l=1.00u  ng=1
Mdl_n8    edge8  edge7  vss    vss    sg13_lv_nmos  w=0.15u  l=1.00u  ng=1

* fast complements of the taps, minimum size
Mtp_p2    edge2b edge2  vdd    vdd    sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mtp_n2    edge2b edge2  vss    vss    sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
Mtp_p6    edge6b edge6  vdd    vdd    sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mtp_n6    edge6b edge6  vss    vss    sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
Mtp_p8    edge8b edge8  vdd    vdd    sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mtp_n8    edge8b edge8  vss    vss    sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Edge pulses
* ------------------------------------------------------------------------------
* Each pulse is a xor of two taps of one polarity, built as not (a.b + a'.b').
* Only one input moves at a time, so a complement that lags or leads its tap
* cannot glitch the output.

* close = edge0 xor edge8, minimum size with the PMOS twice as wide
Mcl_p1    cl1    edge0  vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mcl_p2    cl1    edge8  vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mcl_p3    close  clkn   cl1    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mcl_p4    close  edge8b cl1    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mcl_n1    close  edge0  cl2    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mcl_n2    cl2    edge8  vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
* The sharp clkn drives the lower device, so its falling edge cannot kick
* the stack node below ground while both devices are off.
Mcl_n3    close  edge8b cl3    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mcl_n4    cl3    clkn   vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mcl_p5    closeb close  vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mcl_n5    closeb close  vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* tick = edge2 xor edge6
Mtk_p1    tk1    edge2  vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mtk_p2    tk1    edge6  vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mtk_p3    tick   edge2b tk1    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mtk_p4    tick   edge6b tk1    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mtk_n1    tick   edge2  tk2    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mtk_n2    tk2    edge6  vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mtk_n3    tick   edge2b tk3    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mtk_n4    tk3    edge6b vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Capture latch
* ------------------------------------------------------------------------------
* Transparent while close is low. The storage inverter is skewed so that the
* latch powers up holding a low. With en low the latch follows a low data
* input, so no tick passes.

* data = run and en, minimum NAND for a light load on both pins
Mdt_p1    datan  run    vdd    vdd    sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mdt_p2    datan  en     vdd    vdd    sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mdt_n1    datan  run    dt1    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mdt_n2    dt1    en     vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mdt_p3    data   datan  vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mdt_n3    data   datan  vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* input pass gate
Mcp_n1    data   closeb mem    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mcp_p1    data   close  mem    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1

* storage loop, memb pulled up harder than down
Mcp_p2    memb   mem    vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mcp_n2    memb   mem    vss    vss    sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
Mcp_p3    go     memb   vdd    vdd    sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mcp_n3    go     memb   vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mcp_n4    go     close  mem    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mcp_p4    go     closeb mem    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Gated tick
* ------------------------------------------------------------------------------
* go is held from the edge until after the tick, so the gated tick is either
* the whole tick or nothing.

Mgt_p1    toggleb tick  vdd    vdd    sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mgt_p2    toggleb go    vdd    vdd    sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mgt_n1    toggleb tick  gt1    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mgt_n2    gt1    go     vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
* skewed low, so toggle stays low while the supply rises
* It drives the four transmission gates of the flip-flop.
Mgt_p3    toggle toggleb vdd   vdd    sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mgt_n3    toggle toggleb vss   vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Phase state
* ------------------------------------------------------------------------------
* Master-slave flip-flop on toggle, its input taken from its own output. A
* weak keeper, never switched off, closes the slave's loop while the supply
* is still too low for the transmission gates, and its skew sets the state
* low, ph2 high.

* master, transparent while toggle is low
Mms_n1    statef toggleb mst   vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mms_p1    statef toggle mst    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mms_p2    mstb   mst    vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mms_n2    mstb   mst    vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mms_p3    mstf   mstb   vdd    vdd    sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mms_n3    mstf   mstb   vss    vss    sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
Mms_n4    mstf   toggle mst    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mms_p4    mstf   toggleb mst   vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1

* slave, transparent while toggle is high
Msl_n1    mstb   toggle state  vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Msl_p1    mstb   toggleb state vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Msl_p2    stateb state  vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Msl_n2    stateb state  vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Msl_p3    statef stateb vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Msl_n3    statef stateb vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Msl_n4    statef toggleb state vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Msl_p4    statef toggle state  vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
* keeper, weak and skewed low
* About an eighth of the writing path, so a write is not slowed. Twice
* this width in the NMOS delayed the state by 0.5 ns at the slow corner.
Msl_p5    state  stateb vdd    vdd    sg13_lv_pmos  w=0.15u  l=1.00u  ng=1
Msl_n5    state  stateb vss    vss    sg13_lv_nmos  w=0.15u  l=1.00u  ng=1

* ------------------------------------------------------------------------------
* Non-overlap
* ------------------------------------------------------------------------------
* A phase falls as soon as the state leaves it, and rises only when the
* delayed state has arrived as well. Both phases then pass equal output
* paths, so the gap between them is the delay of one line.

* start1 = not (stateb or delayedb), series PMOS four times the NMOS
Mno_p1    no1    stateb vdd    vdd    sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
Mno_p2    start1 delayedb no1  vdd    sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
Mno_n1    start1 stateb vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mno_n2    start1 delayedb vss  vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* start2 = not (statef or delayed)
Mno_p3    no2    statef vdd    vdd    sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
Mno_p4    start2 delayed no2   vdd    sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
Mno_n3    start2 statef vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mno_n4    start2 delayed vss   vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Dead-time delay line
* ------------------------------------------------------------------------------
* Five long-channel inverters from the state. Mobility sets their delay, so
* it is shortest fast and cold and longest slow and hot. The dead time is
* 2.1 ns at ff, 1.35 V and -20 C and 4.7 ns at ss, 1.05 V and 85 C, a ratio
* of 2.2 that neither HV stages, short stages on MOS loads nor a PMOS or
* NMOS weighted line made smaller.

* 1.24 um long, for 2.1 ns fast and cold, since the delay goes as L squared
Mdd_p1    dd1    stateb vdd    vdd    sg13_lv_pmos  w=0.30u  l=1.24u  ng=1
Mdd_n1    dd1    stateb vss    vss    sg13_lv_nmos  w=0.15u  l=1.24u  ng=1
Mdd_p2    dd2    dd1    vdd    vdd    sg13_lv_pmos  w=0.30u  l=1.24u  ng=1
Mdd_n2    dd2    dd1    vss    vss    sg13_lv_nmos  w=0.15u  l=1.24u  ng=1
Mdd_p3    dd3    dd2    vdd    vdd    sg13_lv_pmos  w=0.30u  l=1.24u  ng=1
Mdd_n3    dd3    dd2    vss    vss    sg13_lv_nmos  w=0.15u  l=1.24u  ng=1
Mdd_p4    dd4    dd3    vdd    vdd    sg13_lv_pmos  w=0.30u  l=1.24u  ng=1
Mdd_n4    dd4    dd3    vss    vss    sg13_lv_nmos  w=0.15u  l=1.24u  ng=1
Mdd_p5    delayed dd4   vdd    vdd    sg13_lv_pmos  w=0.30u  l=1.24u  ng=1
Mdd_n5    delayed dd4   vss    vss    sg13_lv_nmos  w=0.15u  l=1.24u  ng=1

* fast complement, minimum size
Mdd_p6    delayedb delayed vdd vdd    sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mdd_n6    delayedb delayed vss vss    sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Phase 1 output
* ------------------------------------------------------------------------------
* The non-overlap gate's slow edge is first sharpened. Then the complement
* side passes a transmission gate where the true side has an inverter, so
* both pairs of output inverters switch together.

* sharpening inverter
Mo1_p0    sharp1 start1 vdd   vdd    sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
Mo1_n0    sharp1 start1 vss   vss    sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
* narrow pass gate, sized so that the pairs cross within 9 ps at every corner
Mo1_n1    s1c    vdd    sharp1 vss    sg13_lv_nmos  w=0.25u  l=0.13u  ng=1
Mo1_p1    s1c    vss    sharp1 vdd    sg13_lv_pmos  w=0.45u  l=0.13u  ng=1
Mo1_p2    s1t    sharp1 vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mo1_n2    s1t    sharp1 vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* taper of about 4
Mo1_p3    m1c    s1t    vdd    vdd    sg13_lv_pmos  w=2.00u  l=0.13u  ng=1
Mo1_n3    m1c    s1t    vss    vss    sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
Mo1_p4    m1t    s1c    vdd    vdd    sg13_lv_pmos  w=2.00u  l=0.13u  ng=1
Mo1_n4    m1t    s1c    vss    vss    sg13_lv_nmos  w=1.00u  l=0.13u  ng=1

* 8 um and 4 um in two fingers: 0.18 ns edge at the slow corner into 0.1 pF
* and a level shifter
Mo1_p5    ph1    m1c    vdd    vdd    sg13_lv_pmos  w=8.00u  l=0.13u  ng=2
Mo1_n5    ph1    m1c    vss    vss    sg13_lv_nmos  w=4.00u  l=0.13u  ng=2
Mo1_p6    ph1b   m1t    vdd    vdd    sg13_lv_pmos  w=8.00u  l=0.13u  ng=2
Mo1_n6    ph1b   m1t    vss    vss    sg13_lv_nmos  w=4.00u  l=0.13u  ng=2

* ------------------------------------------------------------------------------
* Phase 2 output
* ------------------------------------------------------------------------------
* Sized as phase 1.

Mo2_p0    sharp2 start2 vdd   vdd    sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
Mo2_n0    sharp2 start2 vss   vss    sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
Mo2_n1    s2c    vdd    sharp2 vss    sg13_lv_nmos  w=0.25u  l=0.13u  ng=1
Mo2_p1    s2c    vss    sharp2 vdd    sg13_lv_pmos  w=0.45u  l=0.13u  ng=1
Mo2_p2    s2t    sharp2 vdd    vdd    sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mo2_n2    s2t    sharp2 vss    vss    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

Mo2_p3    m2c    s2t    vdd    vdd    sg13_lv_pmos  w=2.00u  l=0.13u  ng=1
Mo2_n3    m2c    s2t    vss    vss    sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
Mo2_p4    m2t    s2c    vdd    vdd    sg13_lv_pmos  w=2.00u  l=0.13u  ng=1
Mo2_n4    m2t    s2c    vss    vss    sg13_lv_nmos  w=1.00u  l=0.13u  ng=1

Mo2_p5    ph2    m2c    vdd    vdd    sg13_lv_pmos  w=8.00u  l=0.13u  ng=2
Mo2_n5    ph2    m2c    vss    vss    sg13_lv_nmos  w=4.00u  l=0.13u  ng=2
Mo2_p6    ph2b   m2t    vdd    vdd    sg13_lv_pmos  w=8.00u  l=0.13u  ng=2
Mo2_n6    ph2b   m2t    vss    vss    sg13_lv_nmos  w=4.00u  l=0.13u  ng=2

.ends clkgen
