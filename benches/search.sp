* VASLO search: the 15 thresholds of the whole converter through test mode
* ----------------------------------------------------------------------------
* search.sp : bisection of every threshold through TM, SEL and D0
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
* Input, test mode on
* ----------------------------------------------------------------------------
* vbase walks the ideal tap voltages with 200 ps edges, one comparator a
* cycle. vfine adds each tap's own shift and the bisection's step, and is
* set by alter at the CK fall that starts the cycle.
vbase  base     0        pwl(0 {vrefh})
vfine  vin_src  base     dc 0
vtm    tm_src   0        {vdd}
rtm    tm_src   tm       50
vsel0  sel0_src 0        pwl(0 0)
vsel1  sel1_src 0        pwl(0 0)
vsel2  sel2_src 0        pwl(0 0)
vsel3  sel3_src 0        pwl(0 0)
rsel0  sel0_src sel0     50
rsel1  sel1_src sel1     50
rsel2  sel2_src sel2     50
rsel3  sel3_src sel3     50

* The decisions are bisected to 0.1 mV, far above the 0.04 mV that ngspice's
* default tolerance moved any trip in the in-place testbench.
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
let ncycle  = first + 15*rounds
let stopat  = 0

save v(d0) v(d1) v(d2) v(d3) xadc.xcore.tap1 xadc.xcore.tap2 xadc.xcore.tap3 xadc.xcore.tap4
+    xadc.xcore.tap5 xadc.xcore.tap6 xadc.xcore.tap7 xadc.xcore.tap8 xadc.xcore.tap9 xadc.xcore.tap10
+    xadc.xcore.tap11 xadc.xcore.tap12 xadc.xcore.tap13 xadc.xcore.tap14 xadc.xcore.tap15

* ----------------------------------------------------------------------------
* Cycle plan
* ----------------------------------------------------------------------------
* Cycles 0 and 1 read SEL = 0 with every comparator at 1, then at 0, so the
* latches start from a defined state. Cycle first + 15r + k - 1 reads
* comparator k in round r. VIN changes at CK fall (40c ns), SEL at CK rise.
let pick  = vector(ncycle)
let ideal = vector(ncycle)
let c = 0
while c lt ncycle
  if c lt first
    let pick[c] = 0
  else
    let pick[c] = c - first - 15*floor((c - first)/15) + 1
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

let b = 0
let weight = 1
while b lt 4
  let bits = vector(4*ncycle)
  let c = 0
  while c lt ncycle
    let bit = floor(pick[c]/weight) - 2*floor(pick[c]/(2*weight))
    let bits[4*c]     = c*period + 20n + 100p
    let bits[4*c + 1] = supply*bit
    let bits[4*c + 2] = (c + 1)*period + 20n - 100p
    let bits[4*c + 3] = supply*bit
    let c = c + 1
  end
  let bits[0] = 0
  if b eq 0
    alter @vsel0[pwl] = bits
  end
  if b eq 1
    alter @vsel1[pwl] = bits
  end
  if b eq 2
    alter @vsel2[pwl] = bits
  end
  if b eq 3
    alter @vsel3[pwl] = bits
  end
  let b = b + 1
  let weight = 2*weight
end

* ----------------------------------------------------------------------------
* Brackets
* ----------------------------------------------------------------------------
let low    = vector(16)
let high   = vector(16)
let shift  = vector(16)
let movedl = vector(16)
let movedh = vector(16)
let k = 1
while k lt 16
  let low[k]  = -span
  let high[k] = span
  let movedl[k] = 0
  let movedh[k] = 0
  let k = k + 1
end
set valid = 1

* One stop at the start of every search cycle, 100 ps after its CK fall.
let c = first
while c lt ncycle
  let stopat = c*period + 100p
  stop when time = $&stopat
  let c = c + 1
end
let tend = ncycle*period + 31n

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* At the start of cycle c the bit of cycle c - 2 has been on D0 for 30 ns. It
* moves the bracket of its comparator, which is read again 13 cycles later.
* The last resume runs to the end, where the last two bits are read.
tran 20p $&tend 0 200p
let c = first
while c le ncycle + 1
  if c eq first
    foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran vt find v(xadc.xcore.tap$j) at=59n
      let shift[$j] = vt - refl - $j*lsb
    end
  end
  let done = c - 2
  let when = (done + 1)*period + 30n
  meas tran b0 find v(d0) at=$&when
  meas tran b1 find v(d1) at=$&when
  meas tran b2 find v(d2) at=$&when
  meas tran b3 find v(d3) at=$&when
  if b1 gt half
    echo "Error: D1 high in test mode, cycle $&done"
    set valid = 0
  end
  if b2 gt half
    echo "Error: D2 high in test mode, cycle $&done"
    set valid = 0
  end
  if b3 gt half
    echo "Error: D3 high in test mode, cycle $&done"
    set valid = 0
  end
  let k = pick[done]
  if k eq 0
    if b0 gt half
      echo "Error: SEL = 0 read 1, cycle $&done"
      set valid = 0
    end
  else
    let middle = (low[k] + high[k])/2
    if b0 gt half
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
let k = 1
while k lt 16
  if movedl[k] eq 0
    echo "Error: comparator $&k trips below its bracket"
    set valid = 0
  end
  if movedh[k] eq 0
    echo "Error: comparator $&k trips above its bracket"
    set valid = 0
  end
  let tapv = refl + k*lsb + shift[k]
  let offset = 1000*(low[k] + high[k])/2
  echo "comparator $&k tap_v $&tapv offset_mv $&offset"
  let k = k + 1
end
if $valid = 1
  echo "search_ok = 1"
else
  echo "no figure: the search met an error"
end
.endc

.end
