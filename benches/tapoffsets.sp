* VASLO tapoffsets: in-place offsets of comparators 1, 8 and 15
* ----------------------------------------------------------------------------
* tapoffsets.sp : bisection on the comparators' own outputs, test mode off
* ----------------------------------------------------------------------------
* Run by the model testbench (vaslo/modelbench.py), which reads the lines
* "comparator K tap_v V offset_mv X", "comparator K tap_v V beyond_mv X" and
* "search_ok = 1" from its log.

.include $ROOT/benches/adc_fixture.spice

.param halvings = 4
.param span = 0.8m

.csparam vdd = {vdd}
.csparam vrefl = {vrefl}
.csparam vrefh = {vrefh}
.csparam nhalf = {halvings}
.csparam bracket = {span}

* ----------------------------------------------------------------------------
* Input, test mode off
* ----------------------------------------------------------------------------
* vbase visits the ideal voltages of taps 1, 8 and 15 with 200 ps edges,
* in turn while bisecting, so that each comparator then decides after a step
* of 175 or 350 mV. vfine adds the tap's own shift, the read's LSB/2 and the
* bisection's step by alter.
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
let stopat  = 0
let level   = 0
let ncycle  = 0
let first   = 0
let live    = 0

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

save xadc.t1 xadc.t8 xadc.t15 xadc.xcore.tap1 xadc.xcore.tap8 xadc.xcore.tap15

* ----------------------------------------------------------------------------
* Comparator state
* ----------------------------------------------------------------------------
* vector(16) counts 0 to 15, so every entry in use is set below. above[k]
* holds the read at tap + LSB/2 (1 is right) and upper[k] the level of vfine
* it was read at, below[k] and lower[k] the same at tap - LSB/2 (0 is right).
let low    = vector(16)
let high   = vector(16)
let shift  = vector(16)
let movedl = vector(16)
let movedh = vector(16)
let above  = vector(16)
let below  = vector(16)
let upper  = vector(16)
let lower  = vector(16)
let active = vector(16)
let redo   = vector(16)
foreach k 1 8 15
  let low[$k]    = -span
  let high[$k]   = span
  let movedl[$k] = 0
  let movedh[$k] = 0
  let above[$k]  = 0
  let below[$k]  = 1
  let upper[$k]  = 0
  let lower[$k]  = 0
  let active[$k] = 0
  let redo[$k]   = 0
end
set valid = 1

* ----------------------------------------------------------------------------
* Passes
* ----------------------------------------------------------------------------
* Pass 1 reads each comparator at its tap plus and minus LSB/2 and then
* bisects, within its bracket, every comparator that read right on both
* sides. Pass 2 runs only for a comparator whose bracket never moved one
* side, and bisects it between its two reads. A comparator outside either
* bracket is a measured result, printed as beyond_mv.
let pass = 1
while pass le 2
  let needed = 0
  foreach k 1 8 15
    let needed = needed + redo[$k]
  end
  if pass eq 2
    if needed eq 0
      break
    end
  end

  * Cycle plan
  * pick[c] is the comparator that cycle c reads (0 for none), side[c] the
  * read's side of the tap (0 for a bisection step) and expect[c] what the
  * others must read (-1 for no check). Pass 1 opens at tap 15 + LSB/2 and
  * tap 1 - LSB/2, where the other two comparators lie 175 mV or more away
  * and start the latches from a defined state.
  setplot const
  if pass eq 1
    let first = 6
    let ncycle = first + 3*rounds
    let pick   = vector(ncycle)
    let side   = vector(ncycle)
    let expect = vector(ncycle)
    let c = 0
    while c lt ncycle
      let pick[c]   = 15
      let side[c]   = 0
      let expect[c] = -1
      let c = c + 1
    end
    let side[0]   = 1
    let expect[0] = 1
    let pick[1]   = 1
    let side[1]   = -1
    let expect[1] = 0
    let pick[2]   = 1
    let side[2]   = 1
    let pick[3]   = 8
    let side[3]   = 1
    let pick[4]   = 8
    let side[4]   = -1
    let side[5]   = -1
    let c = first
    while c lt ncycle
      let slot = c - first - 3*floor((c - first)/3)
      let pick[c] = 1 + 7*slot
      let c = c + 1
    end
  else
    let first = 2
    let ncycle = first + needed*widen
    let pick   = vector(ncycle)
    let side   = vector(ncycle)
    let expect = vector(ncycle)
    let c = 0
    while c lt first
      let pick[c]   = 0
      let side[c]   = 0
      let expect[c] = 1 - c
      let c = c + 1
    end
    let c = first
    foreach k 1 8 15
      if redo[$k] eq 1
        let low[$k]    = lower[$k] - shift[$k]
        let high[$k]   = upper[$k] - shift[$k]
        let movedl[$k] = 0
        let movedh[$k] = 0
        let active[$k] = 1
      else
        let active[$k] = 0
      end
    end
    while c lt ncycle
      let slot = c - first - needed*floor((c - first)/needed)
      foreach k 1 8 15
        if redo[$k] eq 1
          if slot eq 0
            let pick[c]   = $k
            let side[c]   = 0
            let expect[c] = -1
          end
          let slot = slot - 1
        end
      end
      let c = c + 1
    end
  end

  let ideal = vector(ncycle)
  let c = 0
  while c lt ncycle
    if pick[c] eq 0
      let ideal[c] = refl + expect[c]*(refh - refl)
    else
      let ideal[c] = refl + pick[c]*lsb
    end
    let c = c + 1
  end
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

  delete all
  let c = 0
  while c lt ncycle
    let stopat = c*period + 100p
    stop when time = $&stopat
    let c = c + 1
  end
  let tend = ncycle*period

  * Run
  * At the start of cycle c the decision of cycle c - 1 has stood on its SR
  * latch for 20 ns. A failed measure keeps its vector's old value, so every
  * measure is preset out of range and a failed one voids the run.
  tran 0.1n $&tend 0 0.5n
  let c = 0
  while c le ncycle
    if pass eq 1
      if c eq 0
        * The first two reads are placed on the taps of the operating point
        * that the transient starts from, because the taps are read at
        * 59 ns, just before cycle 1 decides. Every figure takes the tap at
        * 59 ns, and a bound the distance of its read from it.
        foreach j 1 8 15
          let vt = -1
          meas tran vt find v(xadc.xcore.tap$j) at=50p
          if vt lt -0.5
            echo "Error: no voltage of tap $j"
            set valid = 0
          end
          let shift[$j] = vt - refl - $j*lsb
        end
      end
      if c eq 2
        foreach j 1 8 15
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

    let done = c - 1
    if done ge 0
      let k = pick[done]
      let when = done*period + 35n
      if expect[done] ge 0
        foreach j 1 8 15
          if $j ne k
            let q = -1
            meas tran q find v(xadc.t$j) at=$&when
            if q lt -0.5
              echo "Error: no decision of comparator $j, cycle $&done"
              set valid = 0
            else
              if (q gt half) ne expect[done]
                echo "Error: comparator $j read wrong far from its tap, cycle $&done"
                set valid = 0
              end
            end
          end
        end
      end
      if k gt 0
        let q = -1
        meas tran q find v(xadc.t$&k) at=$&when
        if q lt -0.5
          echo "Error: no decision of comparator $&k, cycle $&done"
          set valid = 0
          let q = half
        end
        let bit = q gt half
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
          if active[k] eq 1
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
      end
    end

    if c eq first
      if pass eq 1
        let live = 0
        foreach k 1 8 15
          let active[$k] = (above[$k] eq 1) and (below[$k] eq 0)
          let live = live + active[$k]
        end
        if live eq 0
          break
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

  if pass eq 1
    foreach k 1 8 15
      if active[$k] eq 1
        let redo[$k] = (movedl[$k] eq 0) or (movedh[$k] eq 0)
      end
    end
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
let worst = 0
foreach k 1 8 15
  let tapv = refl + $k*lsb + shift[$k]
  let bound = 0
  if above[$k] eq 0
    let bound = upper[$k] - shift[$k]
  else
    if below[$k] eq 1
      let bound = lower[$k] - shift[$k]
    end
  end
  if redo[$k] eq 1
    if movedh[$k] eq 0
      let bound = low[$k]
    end
    if movedl[$k] eq 0
      let bound = high[$k]
    end
  end
  if bound ne 0
    let offset = 1000*bound
    echo "comparator $k tap_v $&tapv beyond_mv $&offset"
  else
    let offset = 1000*(low[$k] + high[$k])/2
    echo "comparator $k tap_v $&tapv offset_mv $&offset"
  end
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
