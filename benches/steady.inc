* ==============================================================================
* steady.inc    Steady supply, clock, enable and reference
* ==============================================================================
* The supply has 0.5 ohm of wiring and 1 nF of decoupling. Clock and enable
* come through real source impedances with 1 ns edges.

Vdd    svdd  0 {vdd}
Rdd    svdd  vdd 0.5
Cdd    vdd   0   1n
Vclk   sclk  0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
Rclk   sclk  clk 200
Ven    sen   0 {vdd}
Ren    sen   en 1k
Vref   sref  0 1.2
Rref   sref  vref 10k
Cref   vref  0 1p
