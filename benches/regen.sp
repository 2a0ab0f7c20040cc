* regen : regeneration time constant and decision delay of one slice
* ----------------------------------------------------------------------------
* regen.sp : slice trip point, decision delays, q glitch
* ----------------------------------------------------------------------------

.include $ROOT/benches/slice_fixture.spice

* series source in vin for the bench's own robustness runs (volts)
.param vseries = 0

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* Every run decides 0 in its first cycle (50 mV below the window centre) and
* steps at CK fall to the centre plus vfine. The control section sets vfine
* by alter, since parameters pass through six-digit text.
vcentre centre   0        {(vrefl+vrefh)/2}
vstep   stepped  centre   pwl(0 -0.05 22.1n -0.05 22.3n 0)
vfine   fine     stepped  dc 0
vextra  vin_src  fine     dc {vseries}

.control
set num_threads = 1
option noinit
save q ckl tap8

* Tight tolerances for every run, so the trip point and the delay runs see
* the same numerical offset well below the 0.01 mV point.
option reltol = 1e-5 vntol = 1e-8 abstol = 1e-14

* ----------------------------------------------------------------------------
* Tap voltage
* ----------------------------------------------------------------------------
op
let tapshift = v(tap8) - vcentre
setplot const
let tapshift = op1.tapshift
let vhalf = vsupply/2
set half = "$&vhalf"
set valid = 1
destroy all

* ----------------------------------------------------------------------------
* Trip point after a 0
* ----------------------------------------------------------------------------
* Nineteen halvings of the 80 mV bracket leave 0.00015 mV.
let low = -0.04
let high = 0.04
let step = 0
set moved_low = 0
set moved_high = 0
while step lt 19
  setplot const
  let step = step + 1
  let middle = (low + high)/2
  alter vfine dc = tapshift + middle
  tran 10p 50n 0 20p
  meas tran qfirst find v(q) at=21n
  meas tran qsecond find v(q) at=50n
  if qfirst gt const.vhalf
    echo "Error: the first cycle decided 1, not 0"
    set valid = 0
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
  echo "Error: the trip lies below the bracket"
  set valid = 0
end
if $moved_high = 0
  echo "Error: the trip lies above the bracket"
  set valid = 0
end
setplot const
let trip = (low + high)/2
let trip_mv = 1000*trip
let trip_step_uv = 1e6*(high - low)
print trip_mv

* ----------------------------------------------------------------------------
* Decision delays
* ----------------------------------------------------------------------------
* ckl rise to q rise at 1, 0.1 and 0.01 mV beyond the trip, each after a
* cycle decided 0. A missing edge leaves its measure empty and voids the run.
let overdrives = vector(3)
let overdrives[0] = 1e-3
let overdrives[1] = 1e-4
let overdrives[2] = 1e-5
let delays = vector(3)
let point = 0
while point lt 3
  setplot const
  alter vfine dc = tapshift + trip + overdrives[point]
  tran 10p 50n 0 20p
  meas tran qbefore find v(q) at=41n
  meas tran cklrise when v(ckl)=$half rise=1 td=30n
  meas tran qrise when v(q)=$half rise=1 td=30n
  if qbefore gt const.vhalf
    echo "Error: q was high before the decision"
    set valid = 0
  end
  let delay = (qrise - cklrise)*1e9
  set delay = "$&delay"
  setplot const
  let delays[point] = $delay
  let point = point + 1
  destroy all
end

* ----------------------------------------------------------------------------
* Glitch on q
* ----------------------------------------------------------------------------
* 0.1 mV below the trip after a 0: q must stay low through the second cycle.
setplot const
alter vfine dc = tapshift + trip - 1e-4
tran 10p 50n 0 20p
meas tran qglitch max v(q) from=25n to=50n
let glitch = 1000*qglitch
set glitch = "$&glitch"
setplot const
let q_glitch_mv = $glitch
destroy all

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The delays go to the tau fit only from a run that met no error.
setplot const
let delay_1mv = delays[0]
let delay_100uv = delays[1]
let delay_10uv = delays[2]
if $valid = 1
  echo "# overdrive_mv delay_ns" > regen_delays.txt
  echo "1 $&delay_1mv" >> regen_delays.txt
  echo "0.1 $&delay_100uv" >> regen_delays.txt
  echo "0.01 $&delay_10uv" >> regen_delays.txt
  echo "trip_step_uv = $&trip_step_uv"
  echo "delay_ns = $&delay_1mv"
  echo "delay_100uv_ns = $&delay_100uv"
  echo "delay_10uv_ns = $&delay_10uv"
  echo "q_glitch_mv = $&q_glitch_mv"
else
  echo "no figure: the run met an error"
end
.endc

.end
