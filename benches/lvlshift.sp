lvlshift bench: vmid stepped 1.0 to 2.6 V
* ==============================================================================
* lvlshift.sp    Level shifter flips, delay, skew and kick against vmid
* ==============================================================================

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 chgtol=1e-15 rshunt=1e10

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* vmid holds each level for 300 ns and moves in 20 ns while ph1 is high.

Vvdd      vdd       0     {vdd}
Vvmid     vmidsrc   0     pwl(0 1.0 310n 1.0 330n 1.4 610n 1.4 630n 1.8 910n 1.8 930n 2.2 1210n 2.2 1230n 2.6)
Rvmid     vmidsrc   vmid  10
* reservoir of the first doubler, 4 units
Xres1     vmid      0     cap_cmim w=50u l=50u
Xres2     vmid      0     cap_cmim w=50u l=50u
Xres3     vmid      0     cap_cmim w=50u l=50u
Xres4     vmid      0     cap_cmim w=50u l=50u

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* As in the doubler benches, ph1 high 42 ns, ph2 high 44 ns, 1 ns edges.

Vph1      sph1      0     pulse(0 {vdd} 4n 1n 1n 42n 100n)
Vph1b     sph1b     0     pulse({vdd} 0 4n 1n 1n 42n 100n)
Vph2      sph2      0     pulse({vdd} 0 0n 1n 1n 54n 100n)
Vph2b     sph2b     0     pulse(0 {vdd} 0n 1n 1n 54n 100n)
Rph1      sph1      ph1   200
Rph1b     sph1b     ph1b  200
Rph2      sph2      ph2   200
Rph2b     sph2b     ph2b  200

* ------------------------------------------------------------------------------
* Shifters and their load
* ------------------------------------------------------------------------------
* Each output drives one gate of the second doubler's plate drivers, whose
* drains carry a plate of 2 units. The 20 fF are the core's wire estimate.

Xdut1     ph1 ph1b p1 p1b vmid 0  lvlshift
Xdut2     ph2 ph2b p2 p2b vmid 0  lvlshift
Xpullupa  bota  p1b   vmid  vmid  sg13_hv_pmos w=20u  l=0.4u  ng=4
Xpulldowna bota  p2    0     0     sg13_hv_nmos w=8u   l=0.45u ng=2
Xpullupb  botb  p2b   vmid  vmid  sg13_hv_pmos w=20u  l=0.4u  ng=4
Xpulldownb botb  p1    0     0     sg13_hv_nmos w=8u   l=0.45u ng=2
Xplatea1  bota      0     cap_cmim w=50u l=50u
Xplatea2  bota      0     cap_cmim w=50u l=50u
Xplateb1  botb      0     cap_cmim w=50u l=50u
Xplateb2  botb      0     cap_cmim w=50u l=50u
Cwp1      p1        0     20f
Cwp1b     p1b       0     20f
Cwp2      p2        0     20f
Cwp2b     p2b       0     20f

* latch start, ph1 high and ph2 low
.ic v(xdut1.latch)=1.0 v(xdut1.latchb)=0 v(xdut2.latch)=0 v(xdut2.latchb)=1.0

.control
set num_threads=1
.include $ROOT/benches/lvlshift_save.inc
save ph1 ph2 p1 p1b p2 p2b vmid vdd
save xdut1.latch xdut1.latchb xdut2.latch xdut2.latchb
tran 1n 1500n
.include $ROOT/benches/lvlshift_scan.inc

let delay_max = 0
let skew_max = 0
let edge_max = 0
let flips_all = 1

* one window of 300 ns for each vmid level
let start = 0
foreach tag 1v0 1v4 1v8 2v2 2v6
  let t_edges = start + 100n
  let t_high = start + 140n
  let t_low = start + 195n

  * thresholds
  meas tran supply find v(vdd) at=$&t_high
  meas tran rail find v(vmid) at=$&t_high
  let input_half = 0.5 * supply
  let output_half = 0.5 * rail
  let output_low = 0.1 * rail
  let output_high = 0.9 * rail

  * levels with ph1 high, then with ph2 high
  meas tran p1_high find v(p1) at=$&t_high
  meas tran p1b_low find v(p1b) at=$&t_high
  meas tran p2_low find v(p2) at=$&t_high
  meas tran p2b_high find v(p2b) at=$&t_high
  meas tran p1_low find v(p1) at=$&t_low
  meas tran p1b_high find v(p1b) at=$&t_low
  meas tran p2_high find v(p2) at=$&t_low
  meas tran p2b_low find v(p2b) at=$&t_low
  let highs = (p1_high gt output_high) and (p1b_high gt output_high) and (p2_high gt output_high) and (p2b_high gt output_high)
  let lows = (p1_low lt output_low) and (p1b_low lt output_low) and (p2_low lt output_low) and (p2b_low lt output_low)
  let flips = highs and lows

  * edge delays of the ph1 shifter
  meas tran out_rise trig v(ph1) val=$&input_half td=$&t_edges rise=1 targ v(p1) val=$&output_half td=$&t_edges rise=1
  meas tran outb_fall trig v(ph1) val=$&input_half td=$&t_edges rise=1 targ v(p1b) val=$&output_half td=$&t_edges fall=1
  meas tran out_fall trig v(ph1) val=$&input_half td=$&t_edges fall=1 targ v(p1) val=$&output_half td=$&t_edges fall=1
  meas tran outb_rise trig v(ph1) val=$&input_half td=$&t_edges fall=1 targ v(p1b) val=$&output_half td=$&t_edges rise=1

  * output edges, 10 to 90 percent
  meas tran out_rise_edge trig v(p1) val=$&output_low td=$&t_edges rise=1 targ v(p1) val=$&output_high td=$&t_edges rise=1
  meas tran out_fall_edge trig v(p1) val=$&output_high td=$&t_edges fall=1 targ v(p1) val=$&output_low td=$&t_edges fall=1
  meas tran outb_rise_edge trig v(p1b) val=$&output_low td=$&t_edges rise=1 targ v(p1b) val=$&output_high td=$&t_edges rise=1
  meas tran outb_fall_edge trig v(p1b) val=$&output_high td=$&t_edges fall=1 targ v(p1b) val=$&output_low td=$&t_edges fall=1

  let delay = max(max(out_rise, outb_fall), max(out_fall, outb_rise))
  let skew = max(abs(out_rise - outb_fall), abs(out_fall - outb_rise))
  let edge = max(max(out_rise_edge, out_fall_edge), max(outb_rise_edge, outb_fall_edge))
  let delay_max = max(delay_max, delay)
  let skew_max = max(skew_max, skew)
  let edge_max = max(edge_max, edge)
  let flips_all = flips_all and flips

  let out_rise_ns = out_rise * 1e9
  let out_fall_ns = out_fall * 1e9
  let outb_rise_ns = outb_rise * 1e9
  let outb_fall_ns = outb_fall * 1e9
  let delay_ns = delay * 1e9
  let skew_ns = skew * 1e9
  echo "flips_{$tag} = $&flips"
  echo "delay_{$tag}_ns = $&delay_ns"
  echo "skew_{$tag}_ns = $&skew_ns"
  echo "out_rise_{$tag}_ns = $&out_rise_ns"
  echo "out_fall_{$tag}_ns = $&out_fall_ns"
  echo "outb_rise_{$tag}_ns = $&outb_rise_ns"
  echo "outb_fall_{$tag}_ns = $&outb_fall_ns"
  let start = start + 300n
end

* kick below ground of any latch node
let latch_min = min(min(vecmin(v(xdut1.latch)), vecmin(v(xdut1.latchb))), min(vecmin(v(xdut2.latch)), vecmin(v(xdut2.latchb))))
let kick_mv = 1000 * max(0, -latch_min)

let delay_max_ns = delay_max * 1e9
let skew_max_ns = skew_max * 1e9
let edge_max_ns = edge_max * 1e9
echo "delay_max_ns = $&delay_max_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "kick_mv = $&kick_mv"
echo "flips_all = $&flips_all"
.endc

.end
