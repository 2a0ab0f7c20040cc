* noise : input-referred noise of the preamp, an estimate from .noise
* ----------------------------------------------------------------------------
* noise.sp : preamp noise over its bandwidth
* ----------------------------------------------------------------------------

* The preamp and its latch load are judged on their schematics, as in the
* preamp testbench, since the configuration lists only the drawn slice.
.include $ROOT/cells/vaslo_preamp.spice
.include $ROOT/cells/vaslo_strongarm.spice
.include $ROOT/cells/vaslo_srlatch.spice

* ----------------------------------------------------------------------------
* Supply, bias
* ----------------------------------------------------------------------------
vdd     vdd      0        {vdd}
ibias   vdd      ibias    dc 10u
xbias   ibias vbn 0 0 vdd 0 vaslo_bias

* ----------------------------------------------------------------------------
* Inputs at the window centre
* ----------------------------------------------------------------------------
vin     vin      0        dc {(vrefl+vrefh)/2} ac 1
vref    vref     0        dc {(vrefl+vrefh)/2}

* ----------------------------------------------------------------------------
* Preamp and its load
* ----------------------------------------------------------------------------
xpre    vin vref pp pn vbn vdd 0 vaslo_preamp
xsa     pp pn 0 sp sn vdd 0 vaslo_strongarm
xsr     sp sn q vdd 0 vaslo_srlatch
cpp     pp       0        3f
cpn     pn       0        3f

.control
set num_threads = 1

* ----------------------------------------------------------------------------
* Low-frequency gain from vin alone
* ----------------------------------------------------------------------------
ac lin 1 1meg 1meg
let gain = abs(v(pp) - v(pn))
set low_gain = "$&gain"
echo "noise_gain = $low_gain"

* ----------------------------------------------------------------------------
* Output noise, integrated to well past the preamp pole
* ----------------------------------------------------------------------------
* The preamp's own pole limits the band. The input-referred figure is the
* integrated output noise over the low-frequency gain.
noise v(pp,pn) vin dec 20 1k 100g 1
setplot noise2
let noise_uv = onoise_total / $low_gain * 1e6
echo "noise_uv = $&noise_uv"

* ----------------------------------------------------------------------------
* Load resistor share
* ----------------------------------------------------------------------------
* The poly loads must show thermal noise; a silent model would read zero here.
* Each load is two strips, and each strip has a body and a head.
let power = 0
foreach strip xr1a xr1b xr2a xr2b
  foreach part rbody rhead
    set term = "onoise_total_r.xpre.{$strip}.x0.{$part}_thermal"
    let power = power + $term^2
  end
end
let resistor = sqrt(power) / $low_gain * 1e6
echo "resistor_noise_uv = $&resistor"
.endc

.end
