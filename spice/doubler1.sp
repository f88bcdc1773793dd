* ==============================================================================
* doubler1.sp    First cross-coupled voltage doubler, vdd to vmid
* ==============================================================================
* Plate A is pulled up in ph1 and down in ph2, plate B the other way round.
* Each switch well is switched by the opposite top plate, like the switch
* itself, so a well follows its terminal with the phase rather than waiting
* for a threshold of difference between the terminals.

.subckt doubler1 ph1 ph1b ph2 ph2b vdd vmid vss

* ------------------------------------------------------------------------------
* Bottom-plate drivers, sg13_lv on vdd
* ------------------------------------------------------------------------------
* Pull-up and pull-down gates come from separate phases, so each plate floats
* through the dead time and both plates leave it together.

* plate A pull-up, from ph1b
Mpa1   pga1 ph1b vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
Mna1   pga1 ph1b vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
Mpa2   pga  pga1 vdd  vdd  sg13_lv_pmos w=24u  l=0.13u ng=6
Mna2   pga  pga1 vss  vss  sg13_lv_nmos w=12u  l=0.13u ng=3
* plate A pull-down, from ph2
Mpa3   nga1 ph2  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
Mna3   nga1 ph2  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
Mpa4   nga  nga1 vdd  vdd  sg13_lv_pmos w=10u  l=0.13u ng=2
Mna4   nga  nga1 vss  vss  sg13_lv_nmos w=5u   l=0.13u ng=1
* plate A output stage
* The drive is held to a few mA, so a conducting top plate passes its rail
* by less than Ron*I = 0.3 V and the well selectors keep up with it.
Mpad   bota pga  vdd  vdd  sg13_lv_pmos w=48u  l=0.13u ng=12
Mnad   bota nga  vss  vss  sg13_lv_nmos w=20u  l=0.13u ng=5

* plate B pull-up, from ph2b
Mpb1   pgb1 ph2b vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
Mnb1   pgb1 ph2b vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
Mpb2   pgb  pgb1 vdd  vdd  sg13_lv_pmos w=24u  l=0.13u ng=6
Mnb2   pgb  pgb1 vss  vss  sg13_lv_nmos w=12u  l=0.13u ng=3
* plate B pull-down, from ph1
Mpb3   ngb1 ph1  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
Mnb3   ngb1 ph1  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
Mpb4   ngb  ngb1 vdd  vdd  sg13_lv_pmos w=10u  l=0.13u ng=2
Mnb4   ngb  ngb1 vss  vss  sg13_lv_nmos w=5u   l=0.13u ng=1
* plate B output stage
Mpbd   botb pgb  vdd  vdd  sg13_lv_pmos w=48u  l=0.13u ng=12
Mnbd   botb ngb  vss  vss  sg13_lv_nmos w=20u  l=0.13u ng=5

* ------------------------------------------------------------------------------
* Flying capacitors, 64 units of 25 um each
* ------------------------------------------------------------------------------
Xca    topa bota cap_cmim w=200u l=200u
Xcb    topb botb cap_cmim w=200u l=200u
* bottom-plate parasitic, 1% estimate
Cpa    bota vss 0.6p
Cpb    botb vss 0.6p

* ------------------------------------------------------------------------------
* Switches, sized at ss, 1.05 V, -20 C
* ------------------------------------------------------------------------------
* End-of-transfer drive is vmid - vdd, about 0.83 V at the slow corner.
* NMOS about 40 kohm um there, PMOS about 100 kohm um.
Mna    vdd  topb topa pwa  sg13_hv_nmos w=240u l=0.45u ng=24
Mpa    vmid topb topa nwa  sg13_hv_pmos w=480u l=0.4u  ng=48
Mnb    vdd  topa topb pwb  sg13_hv_nmos w=240u l=0.45u ng=24
Mpb    vmid topa topb nwb  sg13_hv_pmos w=480u l=0.4u  ng=48

* ------------------------------------------------------------------------------
* Well selectors
* ------------------------------------------------------------------------------
* p-well to the top plate while it recharges, to vdd while it is high
Msna1  pwa  topb topa pwa  sg13_hv_nmos w=8u   l=0.45u ng=2
Msna2  pwa  topa vdd  pwa  sg13_hv_nmos w=8u   l=0.45u ng=2
Msnb1  pwb  topa topb pwb  sg13_hv_nmos w=8u   l=0.45u ng=2
Msnb2  pwb  topb vdd  pwb  sg13_hv_nmos w=8u   l=0.45u ng=2
* n-well to the top plate while it transfers, to vmid while it is low
Mspa1  nwa  topb topa nwa  sg13_hv_pmos w=16u  l=0.4u  ng=4
Mspa2  nwa  topa vmid nwa  sg13_hv_pmos w=16u  l=0.4u  ng=4
Mspb1  nwb  topa topb nwb  sg13_hv_pmos w=16u  l=0.4u  ng=4
Mspb2  nwb  topb vmid nwb  sg13_hv_pmos w=16u  l=0.4u  ng=4

* n-well hold capacitors
* Each n-well sits near the stage output. The capacitor holds it there, so
* the top plate's junction cannot couple it below the output while both
* selectors are changing over.
Xhna   nwa  vmid cap_cmim w=70u  l=70u
Xhnb   nwb  vmid cap_cmim w=70u  l=70u

* ------------------------------------------------------------------------------
* Reservoir, 96 units of 25 um
* ------------------------------------------------------------------------------
Xcl    vmid vss cap_cmim w=240u l=250u

* ------------------------------------------------------------------------------
* Start-up path
* ------------------------------------------------------------------------------
* Precharges vmid to a threshold below vdd, reverse-biased once running.
Mst    vdd  vdd  vmid vss  sg13_hv_nmos w=10u  l=0.45u ng=2

.ends doubler1
