* ==============================================================================
* sense.sp    Output divider and clocked double-tail comparator
* ==============================================================================

.subckt sense vout vref clk en run vdd vss

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* Ten equal rhigh units, four below the tap. The model narrows a 0.5 um strip
* to 0.42 um, so 46.3 um gives 150 kOhm and 2.00 uA at 3.0 V in the tt run.

XRdiv10   vout      div9      vss                 rhigh         w=0.50u  l=46.3u
XRdiv9    div9      div8      vss                 rhigh         w=0.50u  l=46.3u
XRdiv8    div8      div7      vss                 rhigh         w=0.50u  l=46.3u
XRdiv7    div7      div6      vss                 rhigh         w=0.50u  l=46.3u
XRdiv6    div6      div5      vss                 rhigh         w=0.50u  l=46.3u
XRdiv5    div5      tap       vss                 rhigh         w=0.50u  l=46.3u
XRdiv4    tap       div3      vss                 rhigh         w=0.50u  l=46.3u
XRdiv3    div3      div2      vss                 rhigh         w=0.50u  l=46.3u
XRdiv2    div2      div1      vss                 rhigh         w=0.50u  l=46.3u
XRdiv1    div1      vss       vss                 rhigh         w=0.50u  l=46.3u

* ------------------------------------------------------------------------------
* Tap capacitors
* ------------------------------------------------------------------------------
* 2 pF over 3 pF is the inverse of the resistor ratio, so the tap follows vout
* without a lag. Bottom plates go to vss and vout, away from the tap.

XCtap     tap       vss                           cap_cmim      w=44.72u l=44.72u
XCtrack   tap       vout                          cap_cmim      w=36.51u l=36.51u

* ------------------------------------------------------------------------------
* Reference filter
* ------------------------------------------------------------------------------
* The comparator's kickback on its two inputs is common mode only if both see
* the same capacitance, so vref gets 5 pF behind one divider unit. The unit
* also keeps the kickback off the reference line.

XRref     vref      reference vss                 rhigh         w=0.50u  l=46.3u
XCref     reference vss                           cap_cmim      w=57.74u l=57.74u

* ------------------------------------------------------------------------------
* Comparator clock
* ------------------------------------------------------------------------------

Men_p1    enb       en        vdd       vdd       sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Men_n1    enb       en        vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* strobe = not (clk or enb), tapered to drive both tails and the precharge
Mck_p1    ck1       clk       vdd       vdd       sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
Mck_p2    strb1     enb       ck1       vdd       sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
Mck_n1    strb1     clk       vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mck_n2    strb1     enb       vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mck_p3    strbn     strb1     vdd       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mck_n3    strbn     strb1     vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mck_p4    strobe    strbn     vdd       vdd       sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
Mck_n4    strobe    strbn     vss       vss       sg13_lv_nmos  w=0.60u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Double-tail comparator
* ------------------------------------------------------------------------------
* The inputs sit at 1.20 V, above vdd at the slow corner, so a StrongARM
* input pair has almost no gain before its latch and the latch mismatch sets
* the offset. Here the pair integrates on its own drains, and the latch only
* starts once those drains have fallen through the release devices.

* integrating stage
* weak tail keeps the pair saturated while it integrates
Mtail1    tail      strobe    vss       vss       sg13_lv_nmos  w=0.15u  l=2.00u  ng=1
* 3 um2 a side: 2.3 mV sigma from the kit's Pelgrom figure
Min_t     dt        tap       tail      vss       sg13_lv_nmos  w=3.00u  l=1.00u  ng=2
Min_r     dr        reference tail      vss       sg13_lv_nmos  w=3.00u  l=1.00u  ng=2
Mpre_t    dt        strobe    vdd       vdd       sg13_lv_pmos  w=0.50u  l=0.13u  ng=1
Mpre_r    dr        strobe    vdd       vdd       sg13_lv_pmos  w=0.50u  l=0.13u  ng=1

* latching stage
* a weak tail, since a strong one fights the release devices for nanoseconds
Mtail2    latch     strbn     vdd       vdd       sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
Mlat_pt   at        ar        latch     vdd       sg13_lv_pmos  w=1.00u  l=0.50u  ng=1
Mlat_pr   ar        at        latch     vdd       sg13_lv_pmos  w=1.00u  l=0.50u  ng=1
Mlat_nt   at        ar        vss       vss       sg13_lv_nmos  w=1.00u  l=0.50u  ng=1
Mlat_nr   ar        at        vss       vss       sg13_lv_nmos  w=1.00u  l=0.50u  ng=1
* long release devices, so the drains fall far before the latch starts
Mrel_t    at        dt        vss       vss       sg13_lv_nmos  w=0.50u  l=2.00u  ng=1
Mrel_r    ar        dr        vss       vss       sg13_lv_nmos  w=0.50u  l=2.00u  ng=1

* stage one collapse
* Once the latch has decided, the first stage's tail is pulled to vss to end
* its current. The switch is in series with strobe, or a latched decision
* would hold the drains low through reset.
Mdone_p1  done      ot        vdd       vdd       sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mdone_p2  done      or        vdd       vdd       sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mdone_n1  done      ot        nand      vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mdone_n2  nand      or        vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mcollapse tail      done      sink      vss       sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
Msink     sink      strobe    vss       vss       sg13_lv_nmos  w=1.00u  l=0.13u  ng=1

* output inverters, high in reset as the latch below expects
Mot_p     ot        at        vdd       vdd       sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mot_n     ot        at        vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
Mor_p     or        ar        vdd       vdd       sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mor_n     or        ar        vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* Both comparator outputs first drive equal inverters, which sit in the same
* state during reset. Driving the latch gates directly loads the two outputs
* unequally, depending on the stored state, and shifted the trip by over 20 mV.

Mbf_pt    clear     ot        vdd       vdd       sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mbf_nt    clear     ot        vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
Mbf_pr    set       or        vdd       vdd       sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mbf_nr    set       or        vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* held = not (clear or hold or enb)
Msr_p1    sr1       clear     vdd       vdd       sg13_lv_pmos  w=0.90u  l=0.13u  ng=1
Msr_p2    sr2       hold      sr1       vdd       sg13_lv_pmos  w=0.90u  l=0.13u  ng=1
Msr_p3    held      enb       sr2       vdd       sg13_lv_pmos  w=0.90u  l=0.13u  ng=1
Msr_n1    held      clear     vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Msr_n2    held      hold      vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Msr_n3    held      enb       vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* hold = not (set or held)
Msr_p4    sr3       set       vdd       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Msr_p5    hold      held      sr3       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Msr_n4    hold      set       vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Msr_n5    hold      held      vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

Mout_p1   run       hold      vdd       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mout_n1   run       hold      vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

.ends sense
