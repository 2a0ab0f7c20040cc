* preamp_drawn : gain and noise of the drawn preamp, latch in reset
* ----------------------------------------------------------------------------
* preamp_drawn.sp : drawn preamp gain and noise
* ----------------------------------------------------------------------------

.include $ROOT/cells/vaslo_slice.spice
.include $ROOT/cells/vaslo_bias.spice

* ----------------------------------------------------------------------------
* Supply, bias
* ----------------------------------------------------------------------------
vdd     vdd      0        {vdd}
ibias   vdd      ibias    dc 10u
xbias   ibias vbn 0 0 vdd 0 vaslo_bias
cwvbn   vbn      0        100f

* ----------------------------------------------------------------------------
* Inputs at the window centre
* ----------------------------------------------------------------------------
vin     vin      0        dc {(vrefl+vrefh)/2} ac 0.5
vref    vref     0        dc {(vrefl+vrefh)/2} ac -0.5

* ----------------------------------------------------------------------------
* Slice, latch held in reset
* ----------------------------------------------------------------------------
* The SR latch keeps either state with both its inputs high, and the
* operating point can land between them, so q is held at 0 by a source.
* The source then carries only the leakage into q.
vckl    ckl      0        dc 0
xslice  vin vref ckl vbn q vdd 0 vaslo_slice
vq      q        0        dc 0

.csparam vsupply = {vdd}

.control
set num_threads = 1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* Both loads must carry about half the 60 uA tail, both latch outputs must
* be reset high and qb must be high, or no figure is printed.
set valid = 1
op
let drop_p = vsupply - v(xslice.pp)
let drop_n = vsupply - v(xslice.pn)
let reset_low = min(v(xslice.sp), v(xslice.sn)) / vsupply
let qb_level = v(xslice.xsr.qb) / vsupply
let hold_ua = abs(i(vq)) * 1e6
echo "load drops in V: $&drop_p $&drop_n"
echo "lower latch output: $&reset_low of vdd, qb $&qb_level of vdd, leakage into q $&hold_ua uA"
if drop_p lt 0.2 or drop_p gt 0.8 or drop_n lt 0.2 or drop_n gt 0.8
  echo "Error: preamp load drops outside 0.2 to 0.8 V"
  set valid = 0
end
if reset_low lt 0.9
  echo "Error: the latch is not in reset"
  set valid = 0
end
if qb_level lt 0.9
  echo "Error: the SR latch does not hold 0"
  set valid = 0
end

* ----------------------------------------------------------------------------
* Gain and bandwidth, inputs in antiphase
* ----------------------------------------------------------------------------
ac dec 40 100k 100g
let response = abs(v(xslice.pp) - v(xslice.pn))
meas ac low_gain find response at=1e6
let third = response / low_gain - 0.7071
meas ac pole_hz when third=0
let gain = low_gain
let pole_mhz = pole_hz / 1e6

* ----------------------------------------------------------------------------
* Gain from vin alone
* ----------------------------------------------------------------------------
alter vref ac = 0
alter vin ac = 1
ac lin 1 1meg 1meg
let single = abs(v(xslice.pp) - v(xslice.pn))
set single_gain = "$&single"

* ----------------------------------------------------------------------------
* Output noise over the preamp band
* ----------------------------------------------------------------------------
* The sparse solver is selected because KLU gives wrong .noise results.
* A noise analysis that fails leaves the placeholder of -1 in the constants.
option sparse
setplot const
let noise_uv = -1
noise v(xslice.pp, xslice.pn) vin dec 20 1k 100g 1
let noise_uv = onoise_total / $single_gain * 1e6
if noise_uv lt 0
  echo "Error: no noise analysis"
  set valid = 0
end

if $valid = 1
  echo "gain = $&ac1.gain"
  echo "pole_mhz = $&ac1.pole_mhz"
  echo "noise_gain = $single_gain"
  echo "noise_uv = $&noise_uv"
end
.endc

.end
