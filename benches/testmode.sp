* VASLO testmode: each comparator read alone through TM and SEL
* ----------------------------------------------------------------------------
* testmode.sp : comparator reads through TM and SEL
* ----------------------------------------------------------------------------

.include $ROOT/benches/adc_fixture.spice

.csparam vdd={vdd}
.csparam vrefl={vrefl}
.csparam vrefh={vrefh}

* input, test mode on
vin    vin_src 0 pwl(0 {vrefh})
vtm    tm_src  0 {vdd}
rtm    tm_src  tm 50
vsel0  sel0_src 0 pwl(0 0)
vsel1  sel1_src 0 pwl(0 0)
vsel2  sel2_src 0 pwl(0 0)
vsel3  sel3_src 0 pwl(0 0)
rsel0  sel0_src sel0 50
rsel1  sel1_src sel1 50
rsel2  sel2_src sel2 50
rsel3  sel3_src sel3 50

* ngspice's default tolerance is kept for speed. Every read lies at least 5 mV
* from its comparator's threshold, and the ramp, whose closest step lies
* 0.36 mV from a threshold at ff_1v98_125, read the same 128 codes there at
* reltol 1e-3 as at the sign-off options' 1e-4 (whole-converter records,
* section 3).
.options reltol=1e-3

.control
save v(d0) v(d1) v(d2) v(d3) v(vin) v(ck) xadc.ckd xadc.xcore.ckl
save xadc.xcore.tap1 xadc.xcore.tap2 xadc.xcore.tap3 xadc.xcore.tap4 xadc.xcore.tap5 xadc.xcore.tap6 xadc.xcore.tap7
save xadc.xcore.tap8 xadc.xcore.tap9 xadc.xcore.tap10 xadc.xcore.tap11 xadc.xcore.tap12 xadc.xcore.tap13 xadc.xcore.tap14 xadc.xcore.tap15
* Node vectors of the same names hide the parameters once a run exists.
let supply = vdd
let refl   = vrefl
let refh   = vrefh
let lsb    = (refh - refl) / 16
let period = 40n
let half   = supply / 2
let step   = 6.25m

* tap voltages
* A short first run gives each tap's own voltage 1 ns before a CK rise. The
* stimulus is then built in the const plot, which the second run still sees.
let ncycle = 37
tran 0.1n 100n 0 0.5n
let tapvals = vector(16)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran vt find v(xadc.xcore.tap$k) at=99n
  let tapvals[$k] = vt
end
let tap1_v  = tapvals[1]
let tap15_v = tapvals[15]
print tap1_v
print tap15_v
setplot const
let tap = tran1.tapvals

* stimulus
* Cycle 0 reads SEL = 0 with every comparator at 1. Comparator k is then read
* at its tap + 6.25 mV and in the next cycle at its tap - 6.25 mV, so every
* read after the first follows the opposite decision of its own comparator.
* A stale SEL would read right in this order, so after comparators 4, 8 and
* 12 two more cycles hold VIN at the centre of code k - 1 and read
* comparators k - 1 and k + 2. In these two cycles and the next, SEL changes
* at CK rise, the right bit alternates and the comparator of the cycle before
* would give the wrong bit (the nine rise reads). SEL holds from its CK rise
* through the CK fall that takes the bit. VIN changes at CK fall.
let level     = vector(ncycle)
let pick      = vector(ncycle)
let expect    = 0 * vector(ncycle)
let rise_read = 0 * vector(ncycle)
let cycle_pos = vector(16)
let cycle_neg = vector(16)
let pick[0]   = 0
let level[0]  = refh
let c = 1
let k = 1
while k le 15
  let pick[c]      = k
  let level[c]     = tap[k] + step
  let expect[c]    = 1
  let cycle_pos[k] = c
  let c = c + 1
  let pick[c]      = k
  let level[c]     = tap[k] - step
  let cycle_neg[k] = c
  let c = c + 1
  if (k - 4 * floor(k / 4)) eq 0
    let pick[c]          = k - 1
    let level[c]         = tap[k] - lsb / 2
    let expect[c]        = 1
    let rise_read[c]     = 1
    let pick[c + 1]      = k + 2
    let level[c + 1]     = tap[k] - lsb / 2
    let rise_read[c + 1] = 1
    let rise_read[c + 2] = 1
    let c = c + 2
  end
  let k = k + 1
end

let wave = vector(4 * ncycle)
let c = 0
while c lt ncycle
  let wave[4 * c]     = c * period + 100p
  let wave[4 * c + 1] = level[c]
  let wave[4 * c + 2] = (c + 1) * period - 100p
  let wave[4 * c + 3] = level[c]
  let c = c + 1
end
let wave[0] = 0
alter @vin[pwl] = wave

let b = 0
let weight = 1
while b lt 4
  let bits = vector(4 * ncycle)
  let c = 0
  while c lt ncycle
    let bit = floor(pick[c] / weight) - 2 * floor(pick[c] / (2 * weight))
    let bits[4 * c]     = c * period + 20n + 100p
    let bits[4 * c + 1] = supply * bit
    let bits[4 * c + 2] = (c + 1) * period + 20n - 100p
    let bits[4 * c + 3] = supply * bit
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
  let weight = 2 * weight
end

tran 0.1n 1520n 0 0.5n

* reads
* The bit of cycle c is taken on the CK fall at 40(c+1) ns and read 30 ns later.
let got = vector(ncycle)
let rise_reads = 0
let c = 0
while c lt ncycle
  let when = (c + 1) * period + 30n
  meas tran b0 find v(d0) at=$&when
  meas tran b1 find v(d1) at=$&when
  meas tran b2 find v(d2) at=$&when
  meas tran b3 find v(d3) at=$&when
  let got[c] = ((b0 gt half) eq expect[c]) * (b1 lt half) * (b2 lt half) * (b3 lt half)
  if rise_read[c] eq 1
    let sel   = pick[c]
    let want  = expect[c]
    let taken = got[c]
    echo "rise read in cycle $&c sel $&sel expect $&want read $&taken"
    let rise_reads = rise_reads + taken
  end
  let c = c + 1
end
let sel_zero_ok = got[0]

* logic clock lag
meas tran tckd when v(xadc.ckd)=$&half fall=2
meas tran tck when v(ck)=$&half fall=2
let ckd_lag_ps = 1e12 * (tckd - tck)
echo "ckd lags ck fall by $&ckd_lag_ps ps"

* margins
* VIN less the tap, both seen at the latch clock rise of each read.
let read_ok = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let edge = cycle_pos[$k] + 1
  meas tran tck when v(xadc.xcore.ckl)=$&half rise=$&edge
  meas tran vnow find v(vin) at=$&tck
  meas tran vt find v(xadc.xcore.tap$k) at=$&tck
  let margin_pos = 1000 * (vnow - vt)
  let edge = cycle_neg[$k] + 1
  meas tran tck when v(xadc.xcore.ckl)=$&half rise=$&edge
  meas tran vnow find v(vin) at=$&tck
  meas tran vt find v(xadc.xcore.tap$k) at=$&tck
  let margin_neg = 1000 * (vnow - vt)
  let ok = got[cycle_pos[$k]] * got[cycle_neg[$k]]
  echo "comparator $k margin_pos_mv $&margin_pos margin_neg_mv $&margin_neg read $&ok"
  let read_ok = read_ok + ok
end
print sel_zero_ok
print rise_reads
echo "read_ok = $&read_ok"
.endc
.end
