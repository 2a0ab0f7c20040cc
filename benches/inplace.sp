* inplace : offset of one comparator among all 15 on the shared VIN
* ----------------------------------------------------------------------------
* inplace.sp : comparator offset in the whole converter
* ----------------------------------------------------------------------------

.include $ROOT/benches/adc_fixture.spice

.param tap = 8
.param dfirst = -0.05

.csparam vdd = {vdd}
.csparam vrefl = {vrefl}
.csparam vrefh = {vrefh}
.csparam tapnum = {tap}

* ----------------------------------------------------------------------------
* Input, test mode off
* ----------------------------------------------------------------------------
* VIN is the tap's ideal voltage, a step of dfirst that ends at the first CK
* fall (40 ns), and vfine, which the control section sets by alter.
vbase   base     0        {vrefl + tap*(vrefh - vrefl)/16}
vstep   stepped  base     pwl(0 {dfirst} 39.9n {dfirst} 40.1n 0)
vfine   vin_src  stepped  dc 0
vtm     tm       0        0
vsel0   sel0     0        0
vsel1   sel1     0        0
vsel2   sel2     0        0
vsel3   sel3     0        0

* ngspice's default tolerance moved no trip by more than 0.04 mV, half a
* bisection step, against the sign-off options' 1e-4 (taps 1 and 8 at
* tt_1v80_27 and ff_1v98_125), and saves a third of the run time.
.options reltol=1e-3

.control
set num_threads = 1
option noinit

* Node vectors of the same names hide the parameters once a run exists.
let supply = vdd
let refl = vrefl
let refh = vrefh
let lsb = (refh - refl)/16
let k = tapnum
set k = "$&k"
let ideal = refl + k*lsb
let vhalf = supply/2
let trips = vector(2)
set valid = 1
save xadc.t$k xadc.xcore.tap$k

* ----------------------------------------------------------------------------
* Tap voltage
* ----------------------------------------------------------------------------
op
let tapshift = v(xadc.xcore.tap$k) - const.ideal
setplot const
let tapshift = op1.tapshift
destroy all

* ----------------------------------------------------------------------------
* Bisection after a 0, then after a 1
* ----------------------------------------------------------------------------
* Seven halvings of the 10 mV bracket leave 0.08 mV, and a trip outside it
* already misses the 3 mV limit. The trip after a 1 is sought within 1.25 mV
* of the trip after a 0, since the one-slice offset testbench holds the
* hysteresis. A first cycle decided the wrong way or a bound that never moved
* voids the figure. The second decision is read 5.5 ns after its CK rise,
* well past the slowest decision near the trip.
foreach before 0 1
  if $before = 0
    alterparam dfirst = -0.05
    let low = -0.005
    let high = 0.005
    let steps = 7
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
    tran 20p 66n 0 200p
    meas tran qfirst find v(xadc.t$k) at=39n
    meas tran qsecond find v(xadc.t$k) at=65.5n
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
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
setplot const
let offset = 1000*(trips[0] + trips[1])/2
let hysteresis = 1000*(trips[1] - trips[0])
let tapshift_mv = 1000*tapshift
print tapshift_mv
print hysteresis
if $valid = 1
  echo "offset_mv = $&offset"
else
  echo "no figure: the bisection met an error"
end
.endc

.end
