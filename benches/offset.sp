* offset : input offset and hysteresis of one slice at tap 8
* ----------------------------------------------------------------------------
* offset.sp : slice offset by bisection, after a 0 and a 1
* ----------------------------------------------------------------------------

.include $ROOT/cells/vaslo_slice.spice

.param dfirst = -0.05

* ----------------------------------------------------------------------------
* Supply, references, bias
* ----------------------------------------------------------------------------
vdd     vdd      0        {vdd}
vrh     vrh_src  0        {vrefh}
rrh     vrh_src  vrefh    10
vrl     vrl_src  0        {vrefl}
rrl     vrl_src  vrefl    10
ibias   vdd      ibias    dc 10u

xladder vrefh vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+       tap12 tap13 tap14 tap15 0 vaslo_ladder
xbias   ibias vbn vdd 0 vaslo_bias

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* CK rises at 2 ns and 42 ns. The capacitor stands for the ckl pins and wire
* of the other 14 slices, the other for the logic's clock pins and wire.
vck     ck_src   0        pulse(0 {vdd} 2n 200p 200p 19.8n 40n)
rck     ck_src   ck       50
xclock  ck ckl ckd vdd 0 vaslo_clkdrv
cothers ckl      0        350f
cckd    ckd      0        60f

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* VIN is the window centre, a step of dfirst that ends at CK fall, and vfine.
* The control section sets vfine (tap offset plus test overdrive) by alter,
* since parameters pass through six-digit text and lose the fine steps.
vcentre centre   0        {(vrefl+vrefh)/2}
vstep   stepped  centre   pwl(0 {dfirst} 22.1n {dfirst} 22.3n 0)
vfine   vin_src  stepped  dc 0
rvin    vin_src  vin      1k

* ----------------------------------------------------------------------------
* Slice and its load
* ----------------------------------------------------------------------------
xslice  vin tap8 ckl vbn q vdd 0 vaslo_slice
xload1  q vdd 0 0 vdd vdd load1 sky130_fd_sc_hd__xnor2_1
xload2  q vdd 0 0 vdd vdd load2 sky130_fd_sc_hd__nand2_1
cwire   q        0        2f

.csparam vsupply = {vdd}
.csparam vcentre = {(vrefl+vrefh)/2}

.control
set num_threads = 1
option noinit
save q tap8

* ----------------------------------------------------------------------------
* Tap voltage
* ----------------------------------------------------------------------------
op
let tapshift = v(tap8) - vcentre
setplot const
let tapshift = op1.tapshift
let vhalf = vsupply/2
let trips = vector(2)
destroy all

* ----------------------------------------------------------------------------
* Bisection after a 0, then after a 1
* ----------------------------------------------------------------------------
* Ten halvings of the 80 mV bracket leave 0.08 mV. The trip after a 1 is
* sought within 1.25 mV of the trip after a 0 (five halvings). A bound that
* never moved means that the trip lies outside its bracket.
foreach before 0 1
  if $before = 0
    alterparam dfirst = -0.05
    let low = -0.04
    let high = 0.04
    let steps = 10
  else
    alterparam dfirst = 0.05
    let low = trips[0] - 0.00125
    let high = trips[0] + 0.00125
    let steps = 5
  end
  reset
  set moved_low = 0
  set moved_high = 0
  let step = 0
  while step lt steps
    setplot const
    let step = step + 1
    let middle = (low + high)/2
    alter vfine dc = tapshift + middle
    tran 20p 50n 0 200p
    meas tran qfirst find v(q) at=21n
    meas tran qsecond find v(q) at=50n
    if $before = 0
      if qfirst gt const.vhalf
        echo "Error: the first cycle decided 1, not 0"
      end
    else
      if qfirst lt const.vhalf
        echo "Error: the first cycle decided 0, not 1"
      end
    end
    if qsecond gt const.vhalf
      set decided = 1
    else
      set decided = 0
    end
    setplot const
    if $decided = 1
      let high = middle
      set moved_high = 1
    else
      let low = middle
      set moved_low = 1
    end
    destroy all
  end
  if $moved_low = 0
    echo "Error: the trip after a $before lies below the bracket"
  end
  if $moved_high = 0
    echo "Error: the trip after a $before lies above the bracket"
  end
  setplot const
  let trips[$before] = (low + high)/2
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
setplot const
let offset = 1000*(trips[0] + trips[1])/2
let hysteresis = 1000*(trips[1] - trips[0])
let tapshift_mv = 1000*tapshift
print tapshift_mv
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
.endc

.end
