* VASLO tapoffsets: in-place offsets of comparators 1, 8 and 15
* ----------------------------------------------------------------------------
* tapoffsets.sp : bisection on the comparators' own outputs, test mode off
* ----------------------------------------------------------------------------
* Run by the model testbench (vaslo/modelbench.py), which reads the lines
* "comparator K tap_v V offset_mv X" and "search_ok = 1" from its log.

.include $ROOT/benches/adc_fixture.spice

.param halvings = 5
.param span = 1.6m

.csparam vdd = {vdd}
.csparam vrefl = {vrefl}
.csparam vrefh = {vrefh}
.csparam nhalf = {halvings}
.csparam bracket = {span}

* ----------------------------------------------------------------------------
* Input, test mode off
* ----------------------------------------------------------------------------
* vbase visits the ideal voltages of taps 1, 8 and 15 in turn with 200 ps
* edges, so each comparator decides after a step of 175 or 350 mV. vfine
* adds the tap's own shift and the bisection's step by alter.
vbase  base     0        pwl(0 {vrefh})
vfine  vin_src  base     dc 0
vtm    tm       0        0
vsel0  sel0     0        0
vsel1  sel1     0        0
vsel2  sel2     0        0
vsel3  sel3     0        0

.options reltol=1e-3

.control
set num_threads = 1
option noinit

* Node vectors of the same names hide the parameters once a run exists.
let supply  = vdd
let refl    = vrefl
let refh    = vrefh
let lsb     = (refh - refl)/16
let period  = 40n
let half    = supply/2
let rounds  = nhalf
let span    = bracket
let first   = 2
let ncycle  = first + 3*rounds
let stopat  = 0

save xadc.t1 xadc.t8 xadc.t15 xadc.xcore.tap1 xadc.xcore.tap8 xadc.xcore.tap15

* ----------------------------------------------------------------------------
* Cycle plan
* ----------------------------------------------------------------------------
* Cycles 0 and 1 decide at VREFH and VREFL. Cycle first + 3r + i reads
* comparator 1, 8 or 15 (i = 0, 1, 2) in round r, on its SR latch output
* 15 ns after the CK rise.
let which = vector(3)
let which[0] = 1
let which[1] = 8
let which[2] = 15
let pick  = vector(ncycle)
let ideal = vector(ncycle)
let c = 0
while c lt ncycle
  if c lt first
    let pick[c] = 0
  else
    let pick[c] = which[c - first - 3*floor((c - first)/3)]
  end
  let ideal[c] = refl + pick[c]*lsb
  let c = c + 1
end
let ideal[0] = refh
let ideal[1] = refl

let wave = vector(4*ncycle)
let c = 0
while c lt ncycle
  let wave[4*c]     = c*period + 100p
  let wave[4*c + 1] = ideal[c]
  let wave[4*c + 2] = (c + 1)*period - 100p
  let wave[4*c + 3] = ideal[c]
  let c = c + 1
end
let wave[0] = 0
alter @vbase[pwl] = wave

* ----------------------------------------------------------------------------
* Brackets
* ----------------------------------------------------------------------------
* vector(16) counts 0 to 15, so every entry in use is set below.
let low    = vector(16)
let high   = vector(16)
let shift  = vector(16)
let movedl = vector(16)
let movedh = vector(16)
foreach k 1 8 15
  let low[$k]    = -span
  let high[$k]   = span
  let movedl[$k] = 0
  let movedh[$k] = 0
end
set valid = 1

let c = first
while c lt ncycle
  let stopat = c*period + 100p
  stop when time = $&stopat
  let c = c + 1
end
let tend = ncycle*period

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* At the start of cycle c the decision of cycle c - 1 has stood on its SR
* latch for 20 ns. Cycle 0 must read 1 and cycle 1 must read 0 on all three.
tran 20p $&tend 0 200p
let c = first
while c le ncycle
  if c eq first
    foreach j 1 8 15
      meas tran vt find v(xadc.xcore.tap$j) at=59n
      let shift[$j] = vt - refl - $j*lsb
      meas tran q0 find v(xadc.t$j) at=35n
      meas tran q1 find v(xadc.t$j) at=75n
      if q0 lt half
        echo "Error: comparator $j read 0 at VREFH"
        set valid = 0
      end
      if q1 gt half
        echo "Error: comparator $j read 1 at VREFL"
        set valid = 0
      end
    end
  end
  let done = c - 1
  if done ge first
    let k = pick[done]
    let when = done*period + 35n
    if k eq 1
      meas tran q find v(xadc.t1) at=$&when
    end
    if k eq 8
      meas tran q find v(xadc.t8) at=$&when
    end
    if k eq 15
      meas tran q find v(xadc.t15) at=$&when
    end
    let middle = (low[k] + high[k])/2
    if q gt half
      let high[k] = middle
      let movedh[k] = 1
    else
      let low[k] = middle
      let movedl[k] = 1
    end
  end
  if c lt ncycle
    let k = pick[c]
    let middle = (low[k] + high[k])/2
    let level = shift[k] + middle
    alter vfine dc = $&level
    resume
  end
  let c = c + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let worst = 0
foreach k 1 8 15
  if movedl[$k] eq 0
    echo "Error: comparator $k trips below its bracket"
    set valid = 0
  end
  if movedh[$k] eq 0
    echo "Error: comparator $k trips above its bracket"
    set valid = 0
  end
  let tapv = refl + $k*lsb + shift[$k]
  let offset = 1000*(low[$k] + high[$k])/2
  echo "comparator $k tap_v $&tapv offset_mv $&offset"
  if abs(offset) gt abs(worst)
    let worst = offset
  end
end
if $valid = 1
  echo "search_ok = 1"
  echo "worst_mv = $&worst"
else
  echo "no figure: the search met an error"
end
.endc

.end
