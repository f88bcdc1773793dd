* ==============================================================================
* doubler1.sp    First cross-coupled voltage doubler, vdd to vmid
* ==============================================================================
* Plate A is pulled up in ph1 and down in ph2, plate B the other way round.
* Each switch well is switched by the opposite top plate, like the switch
* itself, so a well follows its terminal with the phase rather than waiting
* for a threshold of difference between the terminals. While en is low both
* plates are pulled down, neither is pulled up, the n-wells are fed from vdd
* and each p-well is tied to its top plate.

.subckt doubler1 ph1 ph1b ph2 ph2b en vdd vmid vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
Mdisablep   disable  en       vdd      vdd   sg13_lv_pmos w=1u    l=0.13u ng=1  $ drives the four NOR gates
Mdisablen   disable  en       vss      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Bottom-plate drivers, sg13_lv on vdd
* ------------------------------------------------------------------------------
* Pull-up and pull-down gates come from separate phases, so each plate floats
* through the dead time and both plates leave it together. Each gate passes
* one NOR with the disable signal and one inverter, so the four paths match.

* plate A pull-up, ph1 and en
Mupa1       upa_mid  disable  vdd      vdd   sg13_lv_pmos w=8u    l=0.13u ng=2  $ series pair at twice the inverter
Mupa2       upa      ph1b     upa_mid  vdd   sg13_lv_pmos w=8u    l=0.13u ng=2
Mupa3       upa      ph1b     vss      vss   sg13_lv_nmos w=2u    l=0.13u ng=1
Mupa4       upa      disable  vss      vss   sg13_lv_nmos w=2u    l=0.13u ng=1
Mupa5       upgatea  upa      vdd      vdd   sg13_lv_pmos w=12u   l=0.13u ng=3  $ taper of two into the output
Mupa6       upgatea  upa      vss      vss   sg13_lv_nmos w=6u    l=0.13u ng=2
* plate A pull-down, ph2 or not en
Mdowna1     downa_mid disable vdd      vdd   sg13_lv_pmos w=4u    l=0.13u ng=1  $ series pair at twice the inverter
Mdowna2     downa    ph2      downa_mid vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
Mdowna3     downa    ph2      vss      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
Mdowna4     downa    disable  vss      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
Mdowna5     downgatea downa   vdd      vdd   sg13_lv_pmos w=5u    l=0.13u ng=1  $ taper of two into the output
Mdowna6     downgatea downa   vss      vss   sg13_lv_nmos w=2.5u  l=0.13u ng=1
* plate A output stage
* The drive is held to a few mA, so a conducting top plate passes its rail
* by less than Ron*I and the well selectors keep up with it.
Mpad        bota     upgatea  vdd      vdd   sg13_lv_pmos w=24u   l=0.13u ng=6  $ half the build's 48 um on half the capacitance
Mnad        bota     downgatea vss     vss   sg13_lv_nmos w=10u   l=0.13u ng=3  $ half the build's 20 um on half the capacitance

* plate B pull-up, ph2 and en
Mupb1       upb_mid  disable  vdd      vdd   sg13_lv_pmos w=8u    l=0.13u ng=2  $ series pair at twice the inverter
Mupb2       upb      ph2b     upb_mid  vdd   sg13_lv_pmos w=8u    l=0.13u ng=2
Mupb3       upb      ph2b     vss      vss   sg13_lv_nmos w=2u    l=0.13u ng=1
Mupb4       upb      disable  vss      vss   sg13_lv_nmos w=2u    l=0.13u ng=1
Mupb5       upgateb  upb      vdd      vdd   sg13_lv_pmos w=12u   l=0.13u ng=3  $ taper of two into the output
Mupb6       upgateb  upb      vss      vss   sg13_lv_nmos w=6u    l=0.13u ng=2
* plate B pull-down, ph1 or not en
Mdownb1     downb_mid disable vdd      vdd   sg13_lv_pmos w=4u    l=0.13u ng=1  $ series pair at twice the inverter
Mdownb2     downb    ph1      downb_mid vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
Mdownb3     downb    ph1      vss      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
Mdownb4     downb    disable  vss      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
Mdownb5     downgateb downb   vdd      vdd   sg13_lv_pmos w=5u    l=0.13u ng=1  $ taper of two into the output
Mdownb6     downgateb downb   vss      vss   sg13_lv_nmos w=2.5u  l=0.13u ng=1
* plate B output stage
Mpbd        botb     upgateb  vdd      vdd   sg13_lv_pmos w=24u   l=0.13u ng=6  $ half the build's 48 um on half the capacitance
Mnbd        botb     downgateb vss     vss   sg13_lv_nmos w=10u   l=0.13u ng=3  $ half the build's 20 um on half the capacitance

* ------------------------------------------------------------------------------
* Flying capacitors, 8 units of 50 um each, 30 pF
* ------------------------------------------------------------------------------
Xca1   topa bota cap_cmim w=50u l=50u
Xca2   topa bota cap_cmim w=50u l=50u
Xca3   topa bota cap_cmim w=50u l=50u
Xca4   topa bota cap_cmim w=50u l=50u
Xca5   topa bota cap_cmim w=50u l=50u
Xca6   topa bota cap_cmim w=50u l=50u
Xca7   topa bota cap_cmim w=50u l=50u
Xca8   topa bota cap_cmim w=50u l=50u
Xcb1   topb botb cap_cmim w=50u l=50u
Xcb2   topb botb cap_cmim w=50u l=50u
Xcb3   topb botb cap_cmim w=50u l=50u
Xcb4   topb botb cap_cmim w=50u l=50u
Xcb5   topb botb cap_cmim w=50u l=50u
Xcb6   topb botb cap_cmim w=50u l=50u
Xcb7   topb botb cap_cmim w=50u l=50u
Xcb8   topb botb cap_cmim w=50u l=50u
* bottom-plate parasitic, 1% estimate
Cpa    bota vss 0.3p
Cpb    botb vss 0.3p

* ------------------------------------------------------------------------------
* Switches, sized at ss, 1.05 V, -20 C
* ------------------------------------------------------------------------------
* End-of-transfer drive is vmid - vdd, about 0.7 V at the slow corner,
* where the HV NMOS is within 0.1 V of threshold and Ron*W is about 1.2e5
* ohm um. The NMOS has twice the build's width per unit of flying
* capacitance and reads 250 ohm there. At 960 um it reads 155 ohm, since
* its plate parasitic lowers vmid and with it the drive, and costs three
* points of burst efficiency. The PMOS keeps 480 um. It empties C1 into CL1,
* 10 pF in series, so its 0.5 kohm at the end settles in 5 ns.
Mna    vdd  topb topa pwa  sg13_hv_nmos w=480u l=0.45u ng=48                    $ 250 ohm at the end, slow
Mpa    vmid topb topa nwa  sg13_hv_pmos w=480u l=0.4u  ng=48                    $ 0.5 kohm at the end, slow
Mnb    vdd  topa topb pwb  sg13_hv_nmos w=480u l=0.45u ng=48                    $ 250 ohm at the end, slow
Mpb    vmid topa topb nwb  sg13_hv_pmos w=480u l=0.4u  ng=48                    $ 0.5 kohm at the end, slow

* ------------------------------------------------------------------------------
* Well selectors
* ------------------------------------------------------------------------------
* p-well to the top plate while it recharges, to vdd while it is high
Msna1  pwa  topb topa pwa  sg13_hv_nmos w=8u   l=0.45u ng=2                     $ the build's width
Msna2  pwa  topa vdd  pwa  sg13_hv_nmos w=8u   l=0.45u ng=2
Msnb1  pwb  topa topb pwb  sg13_hv_nmos w=8u   l=0.45u ng=2                     $ the build's width
Msnb2  pwb  topb vdd  pwb  sg13_hv_nmos w=8u   l=0.45u ng=2
* n-well to the top plate while it transfers, to vmid while it is low
Mspa1  nwa  topb topa nwa  sg13_hv_pmos w=16u  l=0.4u  ng=4                     $ the build's width
Mspa2  nwa  topa vmid nwa  sg13_hv_pmos w=16u  l=0.4u  ng=4
Mspb1  nwb  topa topb nwb  sg13_hv_pmos w=16u  l=0.4u  ng=4                     $ the build's width
Mspb2  nwb  topb vmid nwb  sg13_hv_pmos w=16u  l=0.4u  ng=4

* ------------------------------------------------------------------------------
* Wells while en is low
* ------------------------------------------------------------------------------
* Each n-well is fed from vdd while vmid is a threshold or more below vdd,
* and the device turns itself off once vmid has risen above vdd. At a cold
* start vmid trails vdd by only a threshold, which leaves the device little
* drive, so it is wide.
Mprea  nwa  vmid vdd  nwa  sg13_hv_pmos w=32u  l=0.4u  ng=8                     $ trails a 1 us ramp by 0.27 to 0.38 V
Mpreb  nwb  vmid vdd  nwb  sg13_hv_pmos w=32u  l=0.4u  ng=8                     $ trails a 1 us ramp by 0.27 to 0.38 V
* Each p-well is tied to its top plate while en is low. With both plates
* held low the switches leave the top plates near ground, and a floating
* p-well would be lifted above them through its box by the rising n-well.
Mclampa pwa  disable topa pwa sg13_hv_nmos w=4u l=0.45u ng=1                    $ half a selector, off while en is high
Mclampb pwb  disable topb pwb sg13_hv_nmos w=4u l=0.45u ng=1                    $ half a selector, off while en is high

* ------------------------------------------------------------------------------
* n-well hold capacitors
* ------------------------------------------------------------------------------
* HV PMOS in the n-well with the gate at ground, 0.2 pF each. A gate at vmid
* would leave them in depletion, since the n-well sits at vmid while its
* side is low, and at vdd they would be near threshold at the slow corner.
* Against ground they are inverted from 0.7 V upwards.
* When en falls in a transfer, the high top plate drops below vdd in under
* a nanosecond while the opposite plate stays near vdd, so the p-well
* selector has no drive and the p-well follows mainly through its isolbox
* to the n-well. A large hold capacitor kept the n-well still, and 1 pF left
* the p-well 0.32 V forward at ss, 1.35 V and -20 C.
Mhola  nwa  vss  nwa  nwa  sg13_hv_pmos w=8u   l=5u    ng=1                     $ 0.2 pF, lets the n-well follow its plate
Mholb  nwb  vss  nwb  nwb  sg13_hv_pmos w=8u   l=5u    ng=1                     $ 0.2 pF, lets the n-well follow its plate

* ------------------------------------------------------------------------------
* p-well isolation
* ------------------------------------------------------------------------------
* One box holds a switch, its two selectors, its clamp and the p-well tie.
* It is sized from the kit's cells in a row, 40.7 um for the switch, 2.5 um
* for each selector and 1.7 um for the clamp with 0.62 um gaps, by 11.0 um
* plus a 1.1 um tie row, with 0.62 um to the ring and a 1.05 um ring on each
* side.
Xisoa  pwa  nwa  vss  isolbox w=52.6u l=16.1u
Xisob  pwb  nwb  vss  isolbox w=52.6u l=16.1u

* ------------------------------------------------------------------------------
* Reservoir, 4 units of 50 um, 15 pF
* ------------------------------------------------------------------------------
Xcl1   vmid vss cap_cmim w=50u l=50u
Xcl2   vmid vss cap_cmim w=50u l=50u
Xcl3   vmid vss cap_cmim w=50u l=50u
Xcl4   vmid vss cap_cmim w=50u l=50u

* ------------------------------------------------------------------------------
* Start-up path
* ------------------------------------------------------------------------------
* Precharges vmid to a threshold below vdd, reverse-biased once running.
Mst    vdd  vdd  vmid vss  sg13_hv_nmos w=10u  l=0.45u ng=2                     $ the build's device

.ends doubler1
