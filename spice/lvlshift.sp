* ==============================================================================
* lvlshift.sp    Cross-coupled level shifter, 0..vdd to 0..vmid
* ==============================================================================

.subckt lvlshift in inb out outb vmid vss

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------
* The pull-downs see only vdd on their gates, so at ss, 1.05 V and -20 C each
* one must win against a load with vmid across it. The loads are narrow and
* long, which gives a current ratio of 3.4 at vmid = 2.6 V and a W/L ratio of 16.

Mpulldown   latch   inb     vss   vss   sg13_hv_nmos w=4u   l=0.45u ng=2  $ 83 uA at Vgs 1.05 V, gmid slow
Mpulldownb  latchb  in      vss   vss   sg13_hv_nmos w=4u   l=0.45u ng=2  $ 83 uA at Vgs 1.05 V, gmid slow
Mload       latch   latchb  vmid  vmid  sg13_hv_pmos w=0.5u l=0.9u  ng=1  $ 25 uA at Vsg 2.6 V, gmid slow
Mloadb      latchb  latch   vmid  vmid  sg13_hv_pmos w=0.5u l=0.9u  ng=1  $ 25 uA at Vsg 2.6 V, gmid slow

* ------------------------------------------------------------------------------
* Charge-cancelling dummies
* ------------------------------------------------------------------------------
* A pull-down that turns off leaves its overlap and channel charge on its
* latch node, which is low and light, and kicks it below ground. A half-size
* device with drain and source on the node, gated by the opposite input,
* turns on at the same edge and takes up that charge. It also loads the
* rising node, so at vmid = 1.0 V the skew grows from 1.2 to 2.9 ns at the
* slow corner. From 1.4 V up it stays under 0.5 ns.

Mdummy      latch   in      latch vss   sg13_hv_nmos w=2u   l=0.45u ng=1  $ kick 0.37 to 0.12 V, slow
Mdummyb     latchb  inb     latchb vss  sg13_hv_nmos w=2u   l=0.45u ng=1  $ kick 0.37 to 0.12 V, slow

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
* The first inverters have a low threshold. A latch node rises slowly through
* its long load but falls fast, so the low threshold advances the slow edge
* and retards the fast one, and out and outb move together.

Mfirstn     drive   latch   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1  $ skew 1.1 ns at vmid 1.0 V, slow
Mfirstp     drive   latch   vmid  vmid  sg13_hv_pmos w=0.3u l=0.4u  ng=1  $ minimum width
Mlastn      out     drive   vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1  $ 0.5 ns edge on 0.1 pF at 1.9 V, delay slow
Mlastp      out     drive   vmid  vmid  sg13_hv_pmos w=6u   l=0.4u  ng=2  $ 3 times the NMOS, delay slow

Mfirstbn    driveb  latchb  vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1  $ skew 1.1 ns at vmid 1.0 V, slow
Mfirstbp    driveb  latchb  vmid  vmid  sg13_hv_pmos w=0.3u l=0.4u  ng=1  $ minimum width
Mlastbn     outb    driveb  vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1  $ 0.5 ns edge on 0.1 pF at 1.9 V, delay slow
Mlastbp     outb    driveb  vmid  vmid  sg13_hv_pmos w=6u   l=0.4u  ng=2  $ 3 times the NMOS, delay slow

.ends lvlshift
