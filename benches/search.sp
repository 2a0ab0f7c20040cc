* VASLO search: the 15 thresholds of the whole converter through test mode
* ----------------------------------------------------------------------------
* search.sp : bisection of every threshold through TM, SEL and D0
* ----------------------------------------------------------------------------
* Run by the model testbench (vaslo/modelbench.py), which reads the lines
* "comparator K tap_v V offset_mv X", "comparator K tap_v V beyond_mv X" and
* "search_ok = 1" from its log. One run searches comparators lowest to
* highest and prints those from reported up, and the testbench runs two such
* parts side by side, 1 to 8 and 8 to 15 printing 9 to 15. Each printed read
* thus follows the read of the comparator below it, as in one run of all 15,
* and comparator 1 follows the highest of its part, as it follows 15 there.

.include $ROOT/benches/adc_fixture.spice

.param halvings = 4
.param span = 0.8m
.param lowest = 1
.param highest = 15
.param reported = 1

.csparam vdd = {vdd}
.csparam vrefl = {vrefl}
.csparam vrefh = {vrefh}
.csparam nhalf = {halvings}
.csparam bracket = {span}
.csparam partlow = {lowest}
.csparam parthigh = {highest}
.csparam partfrom = {reported}

* ----------------------------------------------------------------------------
* Input, test mode on
* ----------------------------------------------------------------------------
* vbase walks the ideal tap voltages with 200 ps edges, one comparator a
* cycle. vfine adds each tap's own shift, the read's LSB/2 or the
* bisection's step, and is set by alter at the CK fall that starts the
* cycle.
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
let bottom  = partlow
let top     = parthigh
let shown   = partfrom
let ncycle  = 0
let stopat  = 0
let level   = 0
let needed  = 0

* Halvings of LSB that leave no more than the first bracket's last step
let finest = 2*span
let r = 0
while r lt rounds
  let finest = finest/2
  let r = r + 1
end
let wide  = lsb
let widen = 0
while wide gt finest
  let wide  = wide/2
  let widen = widen + 1
end

save v(d0) v(d1) v(d2) v(d3) xadc.xcore.tap1 xadc.xcore.tap2 xadc.xcore.tap3 xadc.xcore.tap4
+    xadc.xcore.tap5 xadc.xcore.tap6 xadc.xcore.tap7 xadc.xcore.tap8 xadc.xcore.tap9 xadc.xcore.tap10
+    xadc.xcore.tap11 xadc.xcore.tap12 xadc.xcore.tap13 xadc.xcore.tap14 xadc.xcore.tap15

* ----------------------------------------------------------------------------
* Comparator state
* ----------------------------------------------------------------------------
* queue[k] marks the comparators of the pass in hand. above[k] holds the
* read at tap + LSB/2 (1 is right) and upper[k] the level of vfine it was
* read at, below[k] and lower[k] the same at tap - LSB/2 (0 is right).
let low    = vector(16)
let high   = vector(16)
let shift  = vector(16)
let movedl = vector(16)
let movedh = vector(16)
let queue  = vector(16)
let listed = vector(16)
let right  = vector(16)
let above  = vector(16)
let below  = vector(16)
let upper  = vector(16)
let lower  = vector(16)
let k = 1
while k lt 16
  let low[k]    = -span
  let high[k]   = span
  let movedl[k] = 0
  let movedh[k] = 0
  let queue[k]  = (k ge bottom) and (k le top)
  let listed[k] = 0
  let right[k]  = 0
  let above[k]  = 0
  let below[k]  = 1
  let upper[k]  = 0
  let lower[k]  = 0
  let k = k + 1
end
set valid = 1

* ----------------------------------------------------------------------------
* Passes
* ----------------------------------------------------------------------------
* Pass 1 bisects all 15 comparators within their brackets. Passes 2 and 3
* run only for a comparator whose bracket never moved one side, so a good
* die pays nothing for them on CI's longest transient. Pass 2 reads each
* such comparator at its tap plus and minus LSB/2, and pass 3 bisects those
* that read right on both sides between their two reads. The reads take
* a transient of their own so that a comparator far from its tap costs two
* cycles and no bisection. Each pass starts again from the two SEL = 0
* cycles at VREFH and VREFL and reuses the tap shifts read in pass 1.
let pass = 1
while pass le 3
  let needed = 0
  let k = 1
  while k lt 16
    let needed = needed + queue[k]
    let k = k + 1
  end
  if needed eq 0
    break
  end

  * Cycle plan
  * Cycles 0 and 1 read SEL = 0 with every comparator at 1, then at 0, so
  * the latches start from a defined state. pick[c] is the comparator that
  * cycle c reads (0 for SEL = 0) and side[c] the side of its tap for a read
  * (0 for a bisection step). D0 lags its comparator by two cycles, so a
  * lone comparator in pass 3 is bisected every other cycle, with SEL = 0 at
  * VREFL between. VIN changes at CK fall (40c ns), SEL at CK rise.
  setplot const
  if pass eq 1
    let ncycle = first + needed*rounds
  end
  if pass eq 2
    let ncycle = first + 2*needed
  end
  if pass eq 3
    let slots  = needed + (needed eq 1)
    let ncycle = first + slots*widen
  end
  let pick = vector(ncycle)
  let side = vector(ncycle)
  let c = 0
  while c lt ncycle
    let pick[c] = 0
    let side[c] = 0
    let c = c + 1
  end
  if pass eq 1
    let c = first
    while c lt ncycle
      let pick[c] = c - first - needed*floor((c - first)/needed) + bottom
      let c = c + 1
    end
  end
  if pass eq 2
    let c = first
    let k = 1
    while k lt 16
      if queue[k] eq 1
        let pick[c]     = k
        let side[c]     = 1
        let pick[c + 1] = k
        let side[c + 1] = -1
        let c = c + 2
      end
      let k = k + 1
    end
  end
  if pass eq 3
    let c = first
    while c lt ncycle
      let slot = c - first - slots*floor((c - first)/slots)
      let k = 1
      while k lt 16
        if queue[k] eq 1
          if slot eq 0
            let pick[c] = k
          end
          let slot = slot - 1
        end
        let k = k + 1
      end
      let c = c + 1
    end
    let k = 1
    while k lt 16
      if queue[k] eq 1
        let low[k]    = lower[k] - shift[k]
        let high[k]   = upper[k] - shift[k]
        let movedl[k] = 0
        let movedh[k] = 0
      end
      let k = k + 1
    end
  end

  let ideal = vector(ncycle)
  let c = 0
  while c lt ncycle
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
  alter vfine dc = 0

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

  * One stop at the start of every cycle after the first two, 100 ps after
  * its CK fall.
  delete all
  let c = first
  while c lt ncycle
    let stopat = c*period + 100p
    stop when time = $&stopat
    let c = c + 1
  end
  let tend = ncycle*period + 31n

  * Run
  * At the start of cycle c the bit of cycle c - 2 has been on D0 for 30 ns.
  * It moves the bracket of its comparator, which is read again a round
  * later. The last resume runs to the end, where the last two bits are
  * read. A failed measure keeps its vector's old value, so every measure is
  * preset out of range and a failed one voids the run.
  tran 0.1n $&tend 0 0.5n
  let c = first
  while c le ncycle + 1
    if c eq first
      if pass eq 1
        foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
          let vt = -1
          meas tran vt find v(xadc.xcore.tap$j) at=59n
          if vt lt -0.5
            echo "Error: no voltage of tap $j"
            set valid = 0
          end
          let shift[$j] = vt - refl - $j*lsb
        end
      end
    end

    let done = c - 2
    let when = (done + 1)*period + 30n
    let b0 = -1
    let b1 = -1
    let b2 = -1
    let b3 = -1
    meas tran b0 find v(d0) at=$&when
    meas tran b1 find v(d1) at=$&when
    meas tran b2 find v(d2) at=$&when
    meas tran b3 find v(d3) at=$&when
    if (b0 lt -0.5) or (b1 lt -0.5) or (b2 lt -0.5) or (b3 lt -0.5)
      echo "Error: D missing, pass $&pass cycle $&done"
      set valid = 0
      let b0 = 0
    end
    if b1 gt half
      echo "Error: D1 high in test mode, pass $&pass cycle $&done"
      set valid = 0
    end
    if b2 gt half
      echo "Error: D2 high in test mode, pass $&pass cycle $&done"
      set valid = 0
    end
    if b3 gt half
      echo "Error: D3 high in test mode, pass $&pass cycle $&done"
      set valid = 0
    end
    let k = pick[done]
    let bit = b0 gt half
    if k eq 0
      if bit eq 1
        echo "Error: SEL = 0 read 1, pass $&pass cycle $&done"
        set valid = 0
      end
    else
      if side[done] gt 0
        let above[k] = bit
        if bit eq 0
          echo "comparator $&k read 0 at its tap + LSB/2"
        end
      end
      if side[done] lt 0
        let below[k] = bit
        if bit eq 1
          echo "comparator $&k read 1 at its tap - LSB/2"
        end
      end
      if side[done] eq 0
        let middle = (low[k] + high[k])/2
        if bit eq 1
          let high[k] = middle
          let movedh[k] = 1
        else
          let low[k] = middle
          let movedl[k] = 1
        end
      end
    end

    if c lt ncycle
      let k = pick[c]
      let level = 0
      if k gt 0
        let level = shift[k] + side[c]*lsb/2
        if side[c] gt 0
          let upper[k] = level
        end
        if side[c] lt 0
          let lower[k] = level
        end
        if side[c] eq 0
          let level = shift[k] + (low[k] + high[k])/2
        end
      end
      alter vfine dc = $&level
      resume
    end
    let c = c + 1
  end

  * Next queue
  let k = 1
  while k lt 16
    if queue[k] eq 1
      if pass eq 1
        let listed[k] = ((movedl[k] eq 0) or (movedh[k] eq 0)) and (k ge shown)
        let queue[k]  = listed[k]
      end
      if pass eq 2
        let right[k] = (above[k] eq 1) and (below[k] eq 0)
        let queue[k] = right[k]
      end
      if pass eq 3
        let queue[k] = 0
      end
    end
    let k = k + 1
  end
  let pass = pass + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* A wrong read at tap + LSB/2 is printed as beyond its distance from the tap
* (+12.5 mV at the typical references), one at tap - LSB/2 as beyond
* -12.5 mV, and a comparator wrong on both sides as beyond +12.5 mV. A
* second bracket that never moved one side prints its last step there as
* the bound.
setplot const
let k = shown
while k le top
  let tapv = refl + k*lsb + shift[k]
  let bound = 0
  if listed[k] eq 1
    if above[k] eq 0
      let bound = upper[k] - shift[k]
    else
      if below[k] eq 1
        let bound = lower[k] - shift[k]
      end
    end
    if right[k] eq 1
      if movedh[k] eq 0
        let bound = low[k]
      end
      if movedl[k] eq 0
        let bound = high[k]
      end
    end
  end
  if bound ne 0
    let offset = 1000*bound
    echo "comparator $&k tap_v $&tapv beyond_mv $&offset"
  else
    let offset = 1000*(low[k] + high[k])/2
    echo "comparator $&k tap_v $&tapv offset_mv $&offset"
  end
  let k = k + 1
end
if $valid = 1
  echo "search_ok = 1"
else
  echo "no figure: the search met an error"
end
.endc

.end
