noise testbench
* ==============================================================================
* noise.sp    Comparator input noise and divider noise at the trip
* ==============================================================================

* KLU gives wrong .noise results, so this deck goes back to Sparse.
.option sparse

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
* vout sits at 3.0 V, within a few millivolts of the trip, and vmid at
* vmid_bias, twice vdd unless swept. The noise is referred to the vout
* source, which also carries the small-signal input.

.param vmid_bias={2*vdd}

Vsupply   vdd      0   {vdd}
Vvmid     vmid     0   {vmid_bias}
Vvout     vout     0   dc 3.0 ac 1
Vref      vref     0   1.20
Vclk      clk      0   0
Ven       en       0   {vdd}

Xdut      vout vref clk en run vmid vdd 0  sense
Crun      run      0   10f

* ------------------------------------------------------------------------------
* Start of a decision
* ------------------------------------------------------------------------------
* The comparator is held where a decision begins: tail on, precharge off and
* both sides still at vmid. Inductors of 1 GH hold the four nodes at vmid for
* the operating point and leave them to their own capacitance above about
* 100 Hz, so the pair's current integrates on them as in a decision. The
* tail and strobe sources overrule the gates that drive them, and are
* noiseless.

Vfire     xdut.fire    0   {vdd}
Vstrobe   xdut.strobe  0   {2*vdd}
Lpt       xdut.pt      vmid  1e9
Lpr       xdut.pr      vmid  1e9
Lxt       xdut.xt      vmid  1e9
Lxr       xdut.xr      vmid  1e9

* Probe of the capacitance at pt, used by the ac run alone
Iprobe    0        xdut.pt  dc 0 ac 0

* Temperature for kT
Btemp     celsius  0   v = temper

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
* The pair integrates its current on pt and pr until they fall by the latch
* NMOS threshold, so the decision sees its input noise through an integrator
* of that length, whose noise bandwidth is 1/(2*t_int). The noise at both
* outputs is integrated from 1 kHz up to that bandwidth.

.control
set num_threads=1
op
let boltzmann = 1.380649e-23
let kt = boltzmann*(v(celsius) + 273.15)
let id_side = -i(lpt)
let vth_latch_v = @n.xdut.xmlat_nt.nsg13_hv_nmos[vth]
let gm_pair = @n.xdut.xmin_t.nsg13_hv_nmos[gm]
let divider_ratio = v(xdut.tap)/v(vout)
let r_unit = v(vout)/(-10*i(vvout))

* capacitance at pt
alter @vvout[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 100meg 100meg
let c_pt = 1/(2*pi*100e6*mag(v(xdut.pt)))
let t_int = c_pt*op1.vth_latch_v/op1.id_side
let f_band = 1/(2*t_int)
let f_white = f_band/10
alter @iprobe[acmag] = 0
alter @vvout[acmag] = 1

* comparator input over the band
noise v(xdut.pt, xdut.pr) vvout dec 20 1k $&f_band
noise v(xdut.pt, xdut.pr) vvout lin 1 $&ac1.f_white $&ac1.f_white

* divider alone at the tap
noise v(xdut.tap) vvout dec 20 1k $&ac1.f_band
noise v(xdut.tap) vvout lin 1 10k 10k

* figures
* A noise run at one frequency leaves no integrated plot, so the plots are
* noise1 and 2, noise3, noise4 and 5, and noise6. pair_white_tap_nv is the
* thermal noise of the pair alone with a gamma of 2/3. A reading well below
* it, or a negative or missing density, would show a device model that
* gives negative noise. The tail is a fully-on switch, and its noise is
* common mode.
setplot op1
let noise_vout_uv       = 1e6*noise2.inoise_total
let noise_tap_uv        = noise_vout_uv*divider_ratio
let noise_valid         = 0
if vecmin(noise1.onoise_spectrum) > 0
  let noise_valid = 1
end
let white_tap_nv        = 1e9*noise3.inoise_spectrum*divider_ratio
let pair_white_tap_nv   = 1e9*sqrt(2*4*kt*(2/3)/gm_pair)
let divider_tap_uv      = 1e6*noise5.onoise_total
let divider_density_nv  = 1e9*noise6.onoise_spectrum
let divider_thermal_nv  = 1e9*sqrt(4*kt*2.4*r_unit)
let divider_noise_ratio = divider_density_nv/divider_thermal_nv
let t_int_ns            = 1e9*ac1.t_int
let f_band_mhz          = 1e-6*ac1.f_band
let c_pt_ff             = 1e15*ac1.c_pt
let id_side_ua          = 1e6*id_side
let gm_pair_us          = 1e6*gm_pair
echo "noise_vout_uv = $&noise_vout_uv"
echo "noise_tap_uv = $&noise_tap_uv"
echo "noise_valid = $&noise_valid"
echo "white_tap_nv = $&white_tap_nv"
echo "pair_white_tap_nv = $&pair_white_tap_nv"
echo "divider_tap_uv = $&divider_tap_uv"
echo "divider_density_nv = $&divider_density_nv"
echo "divider_thermal_nv = $&divider_thermal_nv"
echo "divider_noise_ratio = $&divider_noise_ratio"
echo "t_int_ns = $&t_int_ns"
echo "f_band_mhz = $&f_band_mhz"
echo "c_pt_ff = $&c_pt_ff"
echo "id_side_ua = $&id_side_ua"
echo "gm_pair_us = $&gm_pair_us"
echo "vth_latch_v = $&vth_latch_v"
.endc
.end
