* ==============================================================================
* doubler2.sp    Second cross-coupled voltage doubler, vmid to vout
* ==============================================================================
* Same switch and well arrangement as doubler1. The bottom-plate inverters
* run on vmid and take their gates from the level shifters.

.subckt doubler2 p1 p1b p2 p2b vmid vout vss

* ------------------------------------------------------------------------------
* Bottom-plate drivers, sg13_hv on vmid
* ------------------------------------------------------------------------------
* About 1.5 mA of drive, so a conducting top plate passes its rail by less
* than Ron*I = 0.3 V and the well selectors keep up with it.
Mpad   bota p1b  vmid vmid sg13_hv_pmos w=10u  l=0.4u  ng=2
Mnad   bota p2   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1
Mpbd   botb p2b  vmid vmid sg13_hv_pmos w=10u  l=0.4u  ng=2
Mnbd   botb p1   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1

* ------------------------------------------------------------------------------
* Flying capacitors, 8 units of 25 um each
* ------------------------------------------------------------------------------
Xca    topa bota cap_cmim w=50u  l=100u
Xcb    topb botb cap_cmim w=50u  l=100u
* bottom-plate parasitic, 1% estimate
Cpa    bota vss 75f
Cpb    botb vss 75f

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* End-of-transfer drive is vout - vmid, about 0.9 V.
Mna    vmid topb topa pwa  sg13_hv_nmos w=30u  l=0.45u ng=6
Mpa    vout topb topa nwa  sg13_hv_pmos w=60u  l=0.4u  ng=12
Mnb    vmid topa topb pwb  sg13_hv_nmos w=30u  l=0.45u ng=6
Mpb    vout topa topb nwb  sg13_hv_pmos w=60u  l=0.4u  ng=12

* ------------------------------------------------------------------------------
* Well selectors
* ------------------------------------------------------------------------------
Msna1  pwa  topb topa pwa  sg13_hv_nmos w=2u   l=0.45u ng=1
Msna2  pwa  topa vmid pwa  sg13_hv_nmos w=2u   l=0.45u ng=1
Msnb1  pwb  topa topb pwb  sg13_hv_nmos w=2u   l=0.45u ng=1
Msnb2  pwb  topb vmid pwb  sg13_hv_nmos w=2u   l=0.45u ng=1
Mspa1  nwa  topb topa nwa  sg13_hv_pmos w=4u   l=0.4u  ng=1
Mspa2  nwa  topa vout nwa  sg13_hv_pmos w=4u   l=0.4u  ng=1
Mspb1  nwb  topa topb nwb  sg13_hv_pmos w=4u   l=0.4u  ng=1
Mspb2  nwb  topb vout nwb  sg13_hv_pmos w=4u   l=0.4u  ng=1

* n-well hold capacitors
Xhna   nwa  vout cap_cmim w=25u  l=25u
Xhnb   nwb  vout cap_cmim w=25u  l=25u

* ------------------------------------------------------------------------------
* Output capacitor, 136 units of 50 um
* ------------------------------------------------------------------------------
Xco    vout vss cap_cmim w=500u l=680u

* ------------------------------------------------------------------------------
* Start-up path
* ------------------------------------------------------------------------------
Mst    vmid vmid vout vss  sg13_hv_nmos w=10u  l=0.45u ng=2

.ends doubler2
