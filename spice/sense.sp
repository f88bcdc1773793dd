* ==============================================================================
* sense.sp    Output divider and strobed StrongARM comparator on vmid
* ==============================================================================

.subckt sense vout vref clk en run vmid vdd vss

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* Ten equal rhigh units in one row, four below the tap. The model narrows
* each strip by 0.04 um, so 1 um by 101.6 um gives 150 kOhm and 2.0 uA at
* 3.0 V at typical.

XRdiv10   vout      div9      vss                 rhigh         w=1.00u  l=101.6u
XRdiv9    div9      div8      vss                 rhigh         w=1.00u  l=101.6u
XRdiv8    div8      div7      vss                 rhigh         w=1.00u  l=101.6u
XRdiv7    div7      div6      vss                 rhigh         w=1.00u  l=101.6u
XRdiv6    div6      div5      vss                 rhigh         w=1.00u  l=101.6u
XRdiv5    div5      tap       vss                 rhigh         w=1.00u  l=101.6u
XRdiv4    tap       div3      vss                 rhigh         w=1.00u  l=101.6u
XRdiv3    div3      div2      vss                 rhigh         w=1.00u  l=101.6u
XRdiv2    div2      div1      vss                 rhigh         w=1.00u  l=101.6u
XRdiv1    div1      vss       vss                 rhigh         w=1.00u  l=101.6u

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

XRref     vref      reference vss                 rhigh         w=1.00u  l=101.6u
XCref     reference vss                           cap_cmim      w=57.74u l=57.74u

* ------------------------------------------------------------------------------
* Start-up hold
* ------------------------------------------------------------------------------
* The comparator cannot decide below about 1.5 V of vmid, so run stays high
* until the diode lifts the detector node past the trip of its inverter. The
* sink is on only while the block is not ready, so the detector draws nothing
* in regulation and stays released until en falls.

Mdet_p    det       det       vmid      vmid      sg13_hv_pmos  w=1.00u  l=0.50u  ng=1  $ release at 1.27 to 1.44 V
Mdet_n    det       notready  vss       vss       sg13_hv_nmos  w=0.30u  l=10.0u  ng=1  $ weak sink sets the release level
Mok_p     okb       det       vdd       vdd       sg13_hv_pmos  w=0.30u  l=0.40u  ng=1  $ HV gate takes det above vdd
Mok_n     okb       det       vss       vss       sg13_hv_nmos  w=0.30u  l=0.45u  ng=1

* enb = not en
Men_p     enb       en        vdd       vdd       sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Men_n     enb       en        vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ready = not (okb or enb)
Mrd_p1    rd1       okb       vdd       vdd       sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mrd_p2    ready     enb       rd1       vdd       sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mrd_n1    ready     okb       vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
Mrd_n2    ready     enb       vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
Mnr_p     notready  ready     vdd       vdd       sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mnr_n     notready  ready     vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Strobe delay
* ------------------------------------------------------------------------------
* One current-starved inverter delays both clock edges. Its long devices set
* the delay, which moves less across corners than a short inverter's because
* the mobility rises where the overdrive falls. Their gates sit on the rails,
* so no channel charge is switched into lag. Short switches on the rail side
* do the switching, and their small channel charge stays off lag.

* input buffer
Mcb_p1    clkn      clk       vdd       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mcb_n1    clkn      clk       vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mcb_p2    clkb      clkn      vdd       vdd       sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mcb_n2    clkb      clkn      vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* current-starved inverter and load
Mdl_p0    pullup    clkn      vdd       vdd       sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  $ switch, minimum size
Mdl_p1    lag       vss       pullup    vdd       sg13_lv_pmos  w=0.15u  l=4.80u  ng=1  $ rising delay, 21 ns at typical
Mdl_n1    lag       vdd       pulldown  vss       sg13_lv_nmos  w=0.15u  l=10.0u  ng=1  $ falling delay, 21 ns at typical
Mdl_n0    pulldown  clkn      vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  $ switch, minimum size
Mdl_c1    vss       lag       vss       vss       sg13_lv_nmos  w=2.20u  l=2.00u  ng=1  $ load, small to keep its charging current low

* restoring inverters
* The node lag ends each high half period 0.2 to 0.3 V below vdd, so the first
* PMOS is an HV device, whose higher threshold keeps it off there.
Mdl_p2    clkdn     lag       vdd       vdd       sg13_hv_pmos  w=0.30u  l=0.40u  ng=1
Mdl_n2    clkdn     lag       vss       vss       sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  $ long to limit crossover current
Mdl_p3    clkd      clkdn     vdd       vdd       sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mdl_n3    clkd      clkdn     vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Strobe window
* ------------------------------------------------------------------------------
* edge = clkb xor clkd, high from each clock edge until the delayed edge

Mxo_p1    xo1       clkb      vdd       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mxo_p2    xo1       clkd      vdd       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mxo_p3    edge      clkn      xo1       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mxo_p4    edge      clkdn     xo1       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mxo_n1    edge      clkb      xo2       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mxo_n2    xo2       clkd      vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mxo_n3    edge      clkn      xo3       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Mxo_n4    xo3       clkdn     vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* eval = not (edge or notready)
Mev_p1    ev1       edge      vdd       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mev_p2    eval      notready  ev1       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mev_n1    eval      edge      vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
Mev_n2    eval      notready  vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
Mev_p3    evalb     eval      vdd       vdd       sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
Mev_n3    evalb     eval      vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* fire = not (evalb or down or up), so the tail stops once a decision is out
Mfi_p1    fi1       evalb     vdd       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mfi_p2    fi2       down      fi1       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mfi_p3    fire      up        fi2       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mfi_n1    fire      evalb     vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
Mfi_n2    fire      down      vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
Mfi_n3    fire      up        vss       vss       sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Strobe level shifter
* ------------------------------------------------------------------------------
* The pull-downs see only vdd, so at ss, 1.05 V and -20 C each one must win
* against a load with vmid across it. The loads are long, so the pull-downs
* win without series devices. A series PMOS gated from vdd is never quite
* off, since vmid sits less than a volt above its gate, and with it the
* whole-pump transient collapsed at strobe edges.

Mls_n1    lsa       eval      vss       vss       sg13_hv_nmos  w=1.20u  l=0.45u  ng=1  $ 18 times the load's W/L
Mls_n2    lsb       evalb     vss       vss       sg13_hv_nmos  w=1.20u  l=0.45u  ng=1
Mls_p1    lsa       lsb       vmid      vmid      sg13_hv_pmos  w=0.30u  l=2.00u  ng=1  $ weak load
Mls_p2    lsb       lsa       vmid      vmid      sg13_hv_pmos  w=0.30u  l=2.00u  ng=1

* strobe = not lsa, which falls fast through its pull-down
Mst_p     strobe    lsa       vmid      vmid      sg13_hv_pmos  w=0.50u  l=0.40u  ng=1
Mst_n     strobe    lsa       vss       vss       sg13_hv_nmos  w=0.30u  l=0.45u  ng=1

* ------------------------------------------------------------------------------
* StrongARM comparator
* ------------------------------------------------------------------------------
* Precharged and latched from vmid. The drains of the input pair start at
* vmid and fall by a threshold before the latch conducts, which gives the
* pair its gain before the latch and keeps the latch's offset small.
* The tail is driven from the vdd side and turns on about a nanosecond before
* the precharge releases. The pair's channel charge then comes through the
* precharge devices and does not lift the drains above vmid. The tail stops
* once a decision has reached the vdd side, so the tail node keeps most of
* its charge for the next cycle.

Mtail     tail      fire      vss       vss       sg13_hv_nmos  w=0.80u  l=0.80u  ng=1  $ 8 ns decision at slow, 1.6 V
Min_t     pt        tap       tail      vss       sg13_hv_nmos  w=8.00u  l=2.00u  ng=4  $ 16 um2, 2.5 mV sigma pair, wide for gm/Id
Min_r     pr        reference tail      vss       sg13_hv_nmos  w=8.00u  l=2.00u  ng=4
Mlat_nt   xt        xr        pt        vss       sg13_hv_nmos  w=2.00u  l=1.00u  ng=1  $ 2 um2, wide for regeneration at 1.6 V
Mlat_nr   xr        xt        pr        vss       sg13_hv_nmos  w=2.00u  l=1.00u  ng=1
Mlat_pt   xt        xr        vmid      vmid      sg13_hv_pmos  w=0.50u  l=0.80u  ng=1  $ acts after the NMOS pair, small load
Mlat_pr   xr        xt        vmid      vmid      sg13_hv_pmos  w=0.50u  l=0.80u  ng=1

* precharge to vmid
Mpre_xt   xt        strobe    vmid      vmid      sg13_hv_pmos  w=0.30u  l=0.40u  ng=1
Mpre_xr   xr        strobe    vmid      vmid      sg13_hv_pmos  w=0.30u  l=0.40u  ng=1
Mpre_pt   pt        strobe    vmid      vmid      sg13_hv_pmos  w=0.30u  l=0.40u  ng=1
Mpre_pr   pr        strobe    vmid      vmid      sg13_hv_pmos  w=0.30u  l=0.40u  ng=1

* ------------------------------------------------------------------------------
* Decision level shift
* ------------------------------------------------------------------------------
* Equal inverters on vdd load both outputs alike in every state. Their HV
* gates take the vmid swing, and their PMOS turns off once the gate is above
* vdd.

Mdn_p     down      xt        vdd       vdd       sg13_hv_pmos  w=1.20u  l=0.40u  ng=1  $ 0.2 V overdrive at slow, so wide
Mdn_n     down      xt        vss       vss       sg13_hv_nmos  w=0.30u  l=0.45u  ng=1
Mup_p     up        xr        vdd       vdd       sg13_hv_pmos  w=1.20u  l=0.40u  ng=1
Mup_n     up        xr        vss       vss       sg13_hv_nmos  w=0.30u  l=0.45u  ng=1

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* Holds through precharge, when down and up are both low. Not ready forces
* run high.

* stop = not (keep or up or notready)
Msr_p1    sr1       keep      vdd       vdd       sg13_lv_pmos  w=0.90u  l=0.13u  ng=1
Msr_p2    sr2       up        sr1       vdd       sg13_lv_pmos  w=0.90u  l=0.13u  ng=1
Msr_p3    stop      notready  sr2       vdd       sg13_lv_pmos  w=0.90u  l=0.13u  ng=1
Msr_n1    stop      keep      vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Msr_n2    stop      up        vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Msr_n3    stop      notready  vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* keep = not (stop or down)
Msr_p4    sr3       down      vdd       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Msr_p5    keep      stop      sr3       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Msr_n4    keep      down      vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
Msr_n5    keep      stop      vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* run = not stop
Mout_p    run       stop      vdd       vdd       sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
Mout_n    run       stop      vss       vss       sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

.ends sense
