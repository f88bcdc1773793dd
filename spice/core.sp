* ==============================================================================
* core.sp    Drawn core, both doublers and their level shifters
* ==============================================================================

.subckt core ph1 ph1b ph2 ph2b en vdd vmid vout vss

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xls1   ph1 ph1b p1 p1b vmid vss                lvlshift
Xls2   ph2 ph2b p2 p2b vmid vss                lvlshift
Xd1    ph1 ph1b ph2 ph2b en vdd vmid vss       doubler1
Xd2    p1 p1b p2 p2b vmid vout vss             doubler2

.ends core
