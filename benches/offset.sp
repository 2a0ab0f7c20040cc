* offset : input offset and hysteresis of one slice at tap 8
* ----------------------------------------------------------------------------
* offset.sp : slice offset by bisection, after a 0 and a 1
* ----------------------------------------------------------------------------

.include $ROOT/benches/slice_fixture.spice

.param dfirst = -0.05

* series source in vin for the bench's own robustness runs (volts)
.param vseries = 0

.csparam mismatch = {MC_MM_SWITCH}

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* VIN is the window centre, a step of dfirst that ends at CK fall, and vfine.
* The control section sets vfine (tap offset plus test overdrive) by alter,
* since parameters pass through six-digit text and lose the fine steps.
vcentre centre   0        {(vrefl+vrefh)/2}
vstep   stepped  centre   pwl(0 {dfirst} 22.1n {dfirst} 22.3n 0)
vfine   fine     stepped  dc 0
vextra  vin_src  fine     dc {vseries}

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
set valid = 1
destroy all

* ----------------------------------------------------------------------------
* Bisection after a 0, then after a 1
* ----------------------------------------------------------------------------
* Ten halvings of the 40 mV bracket leave 0.04 mV, and the bracket spans
* more than 6 sigma of the slice's offset either side. The trip after a 1 is
* sought within 2.5 mV of the trip after a 0, and seven halvings leave
* 0.04 mV, so the hysteresis reads to 0.04 mV. A first cycle decided the
* wrong way or a bound that never moved voids every figure. A mismatch
* sample seeks only the trip after a 0, which saves a third of the
* 100-sample rows' time: the hysteresis row is judged on the nominal run.
foreach before 0 1
  if $before = 0
    alterparam dfirst = -0.05
    let low = -0.02
    let high = 0.02
    let steps = 10
  else
    alterparam dfirst = 0.05
    let low = trips[0] - 0.0025
    let high = trips[0] + 0.0025
    let steps = 7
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
        set valid = 0
      end
    else
      if qfirst lt const.vhalf
        echo "Error: the first cycle decided 0, not 1"
        set valid = 0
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
    set valid = 0
  end
  if $moved_high = 0
    echo "Error: the trip after a $before lies above the bracket"
    set valid = 0
  end
  setplot const
  let trips[$before] = (low + high)/2
  if mismatch eq 1
    let trips[1] = trips[0]
    break
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
setplot const
let offset = 1000*(trips[0] + trips[1])/2
let hysteresis = 1000*(trips[1] - trips[0])
let tapshift_mv = 1000*tapshift
print tapshift_mv
if $valid = 1
  echo "offset_mv = $&offset"
  if mismatch eq 0
    echo "hysteresis_mv = $&hysteresis"
  end
else
  echo "no figure: the bisection met an error"
end
.endc

.end
