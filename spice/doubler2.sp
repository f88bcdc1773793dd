* ==============================================================================
* doubler2.sp    Second cross-coupled voltage doubler, vmid to vout
* ==============================================================================
* Same switch and well arrangement as doubler1, except that each n-well is
* tied to its own top plate during the cold start. The bottom-plate
* inverters run on vmid and take their gates from the level shifters.

.subckt doubler2 p1 p1b p2 p2b vmid vout vss

* ------------------------------------------------------------------------------
* Bottom-plate drivers, sg13_hv on vmid
* ------------------------------------------------------------------------------
* The drive is held to a few mA, so a conducting top plate passes its rail
* by less than Ron*I and the well selectors keep up with it. At each edge
* the switch that is still on holds its top plate against the driver, so
* the driver must lift the plate through it by about half of vout - vmid
* less a threshold. The build's drivers, half these, on switches twice
* these, locked the stage at about 1.15 V between vout and vmid at the fast
* corner, with the bottom plates swinging and the top plates still.
Mpad   bota p1b  vmid vmid sg13_hv_pmos w=20u  l=0.4u  ng=4
Mnad   bota p2   vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=2
Mpbd   botb p2b  vmid vmid sg13_hv_pmos w=20u  l=0.4u  ng=4
Mnbd   botb p1   vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=2

* ------------------------------------------------------------------------------
* Flying capacitors, 2 units of 50 um each, 7.5 pF
* ------------------------------------------------------------------------------
Xca1   topa bota cap_cmim w=50u l=50u
Xca2   topa bota cap_cmim w=50u l=50u
Xcb1   topb botb cap_cmim w=50u l=50u
Xcb2   topb botb cap_cmim w=50u l=50u
* bottom-plate parasitic, 1% estimate
Cpa    bota vss 75f
Cpb    botb vss 75f

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* End-of-transfer drive is vout - vmid, about 1 V. The widths are half the
* build's so that the drivers can turn the stage over.
Mna    vmid topb topa pwa  sg13_hv_nmos w=15u  l=0.45u ng=3
Mpa    vout topb topa nwa  sg13_hv_pmos w=30u  l=0.4u  ng=6
Mnb    vmid topa topb pwb  sg13_hv_nmos w=15u  l=0.45u ng=3
Mpb    vout topa topb nwb  sg13_hv_pmos w=30u  l=0.4u  ng=6

* ------------------------------------------------------------------------------
* Well selectors
* ------------------------------------------------------------------------------
* p-well to the top plate while it recharges, to vmid while it is high
Msna1  pwa  topb topa pwa  sg13_hv_nmos w=4u   l=0.45u ng=1
Msna2  pwa  topa vmid pwa  sg13_hv_nmos w=4u   l=0.45u ng=1
Msnb1  pwb  topa topb pwb  sg13_hv_nmos w=4u   l=0.45u ng=1
Msnb2  pwb  topb vmid pwb  sg13_hv_nmos w=4u   l=0.45u ng=1
* n-well to the top plate while it transfers, to vout while it is low
Mspa1  nwa  topb topa nwa  sg13_hv_pmos w=8u   l=0.4u  ng=2
Mspa2  nwa  topa vout nwa  sg13_hv_pmos w=8u   l=0.4u  ng=2
Mspb1  nwb  topa topb nwb  sg13_hv_pmos w=8u   l=0.4u  ng=2
Mspb2  nwb  topb vout nwb  sg13_hv_pmos w=8u   l=0.4u  ng=2

* ------------------------------------------------------------------------------
* n-well tie and hold during the cold start
* ------------------------------------------------------------------------------
* While vout is a threshold or more below a top plate, each n-well is tied
* to its own top plate, which is then the highest node in the well. The
* device turns itself off once vout has risen near the top plate.
* At each edge of a cold start the plate pair moves as a whole in a few
* tenths of a ns, and a tie that is already on lets the well follow. Fed
* from vmid, the well fell back to vmid in every low phase and lagged the
* next rising plate by 0.5 V, as the selectors engage only mid-edge.
Mprea  nwa  vout topa nwa  sg13_hv_pmos w=16u  l=0.4u  ng=4                     $ at tt 4u lagged 0.61 V, 16u 0.43 V
Mpreb  nwb  vout topb nwb  sg13_hv_pmos w=16u  l=0.4u  ng=4                     $ at tt 4u lagged 0.61 V, 16u 0.43 V
* The hold capacitors are HV PMOS in the n-well with the gate at vmid, 0.2 pF
* each. The n-well sits near vout, about 1 V above vmid once running, so
* they are inverted there. A larger hold slows the n-well where a top plate
* passes vout.
Mhola  nwa  vmid nwa  nwa  sg13_hv_pmos w=10u  l=4u    ng=1
Mholb  nwb  vmid nwb  nwb  sg13_hv_pmos w=10u  l=4u    ng=1

* ------------------------------------------------------------------------------
* p-well isolation
* ------------------------------------------------------------------------------
* One box holds a switch, its two selectors and the p-well tie, sized from
* the kit's cells in a row as in doubler1, 3.3 um for the switch and 1.7 um
* for each selector, by 6.0 um plus the tie row.
Xisoa  pwa  nwa  vss  isolbox w=11.3u l=11.1u
Xisob  pwb  nwb  vss  isolbox w=11.3u l=11.1u

* ------------------------------------------------------------------------------
* Output capacitor, 40 units of 50 um, 150 pF
* ------------------------------------------------------------------------------
Xco1   vout vss cap_cmim w=50u l=50u
Xco2   vout vss cap_cmim w=50u l=50u
Xco3   vout vss cap_cmim w=50u l=50u
Xco4   vout vss cap_cmim w=50u l=50u
Xco5   vout vss cap_cmim w=50u l=50u
Xco6   vout vss cap_cmim w=50u l=50u
Xco7   vout vss cap_cmim w=50u l=50u
Xco8   vout vss cap_cmim w=50u l=50u
Xco9   vout vss cap_cmim w=50u l=50u
Xco10  vout vss cap_cmim w=50u l=50u
Xco11  vout vss cap_cmim w=50u l=50u
Xco12  vout vss cap_cmim w=50u l=50u
Xco13  vout vss cap_cmim w=50u l=50u
Xco14  vout vss cap_cmim w=50u l=50u
Xco15  vout vss cap_cmim w=50u l=50u
Xco16  vout vss cap_cmim w=50u l=50u
Xco17  vout vss cap_cmim w=50u l=50u
Xco18  vout vss cap_cmim w=50u l=50u
Xco19  vout vss cap_cmim w=50u l=50u
Xco20  vout vss cap_cmim w=50u l=50u
Xco21  vout vss cap_cmim w=50u l=50u
Xco22  vout vss cap_cmim w=50u l=50u
Xco23  vout vss cap_cmim w=50u l=50u
Xco24  vout vss cap_cmim w=50u l=50u
Xco25  vout vss cap_cmim w=50u l=50u
Xco26  vout vss cap_cmim w=50u l=50u
Xco27  vout vss cap_cmim w=50u l=50u
Xco28  vout vss cap_cmim w=50u l=50u
Xco29  vout vss cap_cmim w=50u l=50u
Xco30  vout vss cap_cmim w=50u l=50u
Xco31  vout vss cap_cmim w=50u l=50u
Xco32  vout vss cap_cmim w=50u l=50u
Xco33  vout vss cap_cmim w=50u l=50u
Xco34  vout vss cap_cmim w=50u l=50u
Xco35  vout vss cap_cmim w=50u l=50u
Xco36  vout vss cap_cmim w=50u l=50u
Xco37  vout vss cap_cmim w=50u l=50u
Xco38  vout vss cap_cmim w=50u l=50u
Xco39  vout vss cap_cmim w=50u l=50u
Xco40  vout vss cap_cmim w=50u l=50u

* ------------------------------------------------------------------------------
* Start-up path
* ------------------------------------------------------------------------------
Mst    vmid vmid vout vss  sg13_hv_nmos w=10u  l=0.45u ng=2

.ends doubler2
