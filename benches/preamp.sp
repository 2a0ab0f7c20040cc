* preamp : gain, bandwidth, input capacitance and headroom of the preamp
* ----------------------------------------------------------------------------
* preamp.sp : preamp gain and saturation margins
* ----------------------------------------------------------------------------

* The preamp is judged on its schematic, with the latch and buffers that load
* it, so its blocks are included here rather than the drawn slice.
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
* Inputs
* ----------------------------------------------------------------------------
* Both inputs start at the window centre. The control section moves them with
* alter, and drives them in antiphase for the gain.
vin     vin      0        dc {(vrefl+vrefh)/2} ac 0.5
vref    vref     0        dc {(vrefl+vrefh)/2} ac -0.5

* ----------------------------------------------------------------------------
* Preamp and its load
* ----------------------------------------------------------------------------
* The latch is held in reset (ck low), which is its state while the preamp
* settles. Each latch output carries its buffer and SR latch.
xpre    vin vref pp pn vbn vdd 0 vaslo_preamp
xsa     pp pn 0 sp sn vdd 0 vaslo_strongarm
xsr     sp sn q vdd 0 vaslo_srlatch
cpp     pp       0        3f
cpn     pn       0        3f

.csparam vlow  = {vrefl}
.csparam vhigh = {vrefh}

.control
set num_threads = 1
let lsb = (vhigh - vlow) / 16

* ----------------------------------------------------------------------------
* Gain and bandwidth at the window centre
* ----------------------------------------------------------------------------
ac dec 40 100k 100g
let response = abs(v(pp) - v(pn))
meas ac low_gain find response at=1e6
let third = response / low_gain - 0.7071
meas ac pole_hz when third=0
let gain = low_gain
let pole_mhz = pole_hz / 1e6
echo "gain = $&gain"
echo "pole_mhz = $&pole_mhz"

* ----------------------------------------------------------------------------
* Capacitance on vin alone
* ----------------------------------------------------------------------------
alter vref ac = 0
alter vin ac = 1
ac lin 1 10meg 10meg
let cin_ff = imag(i(vin)) / (2 * pi * 10e6) * -1e15
echo "cin_ff = $&cin_ff"

* ----------------------------------------------------------------------------
* Saturation margins at tap 1 and tap 15, VIN within 2 LSB
* ----------------------------------------------------------------------------
* Each margin is VDS - VDSAT of one device; the smallest of each group over
* the four inputs is printed.
set pair_mv = 10000
set tail_mv = 10000
foreach tap 1 15
  foreach side -2 2
    let vtap = vlow + $tap * lsb
    let vinput = vtap + $side * lsb
    alter vref dc = $&vtap
    alter vin dc = $&vinput
    op
    set line = ""
    foreach device xm1 xm2
      set vds = "@m.xpre.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]"
      set vdsat = "@m.xpre.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
      let margin = ($vds - $vdsat) * 1000
      set line = "$line $device $&margin"
      if margin < $pair_mv
        set pair_mv = "$&margin"
      end
    end
    foreach device xt1 xt2 xt3 xt4 xt5 xt6
      set vds = "@m.xpre.{$device}.msky130_fd_pr__nfet_01v8[vds]"
      set vdsat = "@m.xpre.{$device}.msky130_fd_pr__nfet_01v8[vdsat]"
      let margin = ($vds - $vdsat) * 1000
      set line = "$line $device $&margin"
      if margin < $tail_mv
        set tail_mv = "$&margin"
      end
    end
    echo "margins in mV, tap $tap, $side LSB:$line"
  end
end
echo "pair_margin_mv = $pair_mv"
echo "tail_margin_mv = $tail_mv"
.endc

.end
