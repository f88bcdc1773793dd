lvlshift bench: vmid swept 1.0 to 2.6 V
* ==============================================================================
* lvlshift.sp    Level shifter flip, delay and skew against vmid
* ==============================================================================

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 chgtol=1e-15 rshunt=1e10 trtol=1

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

Vvdd      vdd       0     {vdd}
Vvmid     vmidsrc   0     1.0
Rvmid     vmidsrc   vmid  10
Cvmid     vmid      0     90p                       $ reservoir of the first doubler

Vin       insrc     0     pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
Vinb      inbsrc    0     pulse({vdd} 0 49.5n 1n 1n 49n 100n)
Rin       insrc     in    200
Rinb      inbsrc    inb   200

* ------------------------------------------------------------------------------
* Shifter and its load
* ------------------------------------------------------------------------------
* Each output drives the gates of the second doubler's plate drivers.

Xdut      in inb out outb vmid 0  lvlshift
Cout      out       0     0.1p
Coutb     outb      0     0.1p

* latch start, in low
.ic v(xdut.latch)=0 v(out)=0

.control
set num_threads=1
save v(in) v(out) v(outb) v(vmid) v(vdd)

let delay_max = 0
let skew_max = 0
let edge_max = 0
let flips_all = 1

* vmid sweep, one transient each
compose levels values 1.0 1.4 1.8 2.2 2.6
let index = 0
foreach tag 1v0 1v4 1v8 2v2 2v6
  let level = levels[index]
  let index = index + 1
  alter vvmid dc=$&level
  tran 1n 250n

  * thresholds
  meas tran supply find v(vdd) at=10n
  meas tran rail find v(vmid) at=140n
  let input_half = 0.5 * supply
  let output_half = 0.5 * rail
  let output_low = 0.1 * rail
  let output_high = 0.9 * rail

  * levels at the end of each half period
  meas tran out_low find v(out) at=148n
  meas tran outb_high find v(outb) at=148n
  meas tran out_high find v(out) at=198n
  meas tran outb_low find v(outb) at=198n
  let flips = (out_low lt output_low) and (outb_high gt output_high) and (out_high gt output_high) and (outb_low lt output_low)

  * edge delays of the second period
  meas tran out_rise trig v(in) val=$&input_half td=140n rise=1 targ v(out) val=$&output_half td=140n rise=1
  meas tran outb_fall trig v(in) val=$&input_half td=140n rise=1 targ v(outb) val=$&output_half td=140n fall=1
  meas tran out_fall trig v(in) val=$&input_half td=140n fall=1 targ v(out) val=$&output_half td=140n fall=1
  meas tran outb_rise trig v(in) val=$&input_half td=140n fall=1 targ v(outb) val=$&output_half td=140n rise=1

  * output edges, 10 to 90 percent
  meas tran out_rise_edge trig v(out) val=$&output_low td=140n rise=1 targ v(out) val=$&output_high td=140n rise=1
  meas tran out_fall_edge trig v(out) val=$&output_high td=140n fall=1 targ v(out) val=$&output_low td=140n fall=1
  meas tran outb_rise_edge trig v(outb) val=$&output_low td=140n rise=1 targ v(outb) val=$&output_high td=140n rise=1
  meas tran outb_fall_edge trig v(outb) val=$&output_high td=140n fall=1 targ v(outb) val=$&output_low td=140n fall=1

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
end

let delay_max_ns = delay_max * 1e9
let skew_max_ns = skew_max * 1e9
let edge_max_ns = edge_max * 1e9
echo "delay_max_ns = $&delay_max_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "flips_all = $&flips_all"
.endc

.end
