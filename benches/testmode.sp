* VASLO testmode: each comparator read alone through TM and SEL
* ----------------------------------------------------------------------------
* testmode.sp : comparators at their own tap +/- 6.25 mV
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
save v(d0) v(d1) v(d2) v(d3) v(vin) xadc.xcore.ckl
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
let ncycle = 31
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
* Cycle 0 reads SEL = 0 with every comparator at 1. Cycles 2k-1 and 2k read
* comparator k at its tap + 6.25 mV and - 6.25 mV. SEL changes at CK rise and
* holds through the CK fall that takes the bit; VIN changes at CK fall.
let level  = vector(ncycle)
let pick   = vector(ncycle)
let c = 1
while c lt ncycle
  let pick[c]  = floor((c + 1) / 2)
  let level[c] = tap[pick[c]] + step * (1 - 2 * ((c - 2 * floor(c / 2)) eq 0))
  let c = c + 1
end
let pick[0]  = 0
let level[0] = refh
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

tran 0.1n 1280n 0 0.5n

* reads
* The bit of cycle c is taken on the CK fall at 40(c+1) ns and read 30 ns later.
let got = vector(ncycle)
let c = 0
while c lt ncycle
  let when = (c + 1) * period + 30n
  meas tran b0 find v(d0) at=$&when
  meas tran b1 find v(d1) at=$&when
  meas tran b2 find v(d2) at=$&when
  meas tran b3 find v(d3) at=$&when
  let high = ((c - 2 * floor(c / 2)) eq 1)
  let got[c] = ((b0 gt half) eq high) * (b1 lt half) * (b2 lt half) * (b3 lt half)
  let c = c + 1
end
let sel_zero_ok = got[0]

* margins
* VIN less the tap, both seen at the latch clock rise of each read.
let read_ok = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let edge = 2 * $k
  meas tran tck when v(xadc.xcore.ckl)=$&half rise=$&edge
  meas tran vnow find v(vin) at=$&tck
  meas tran vt find v(xadc.xcore.tap$k) at=$&tck
  let margin_pos = 1000 * (vnow - vt)
  let edge = 2 * $k + 1
  meas tran tck when v(xadc.xcore.ckl)=$&half rise=$&edge
  meas tran vnow find v(vin) at=$&tck
  meas tran vt find v(xadc.xcore.tap$k) at=$&tck
  let margin_neg = 1000 * (vnow - vt)
  let ok = got[2 * $k - 1] * got[2 * $k]
  echo "comparator $k margin_pos_mv $&margin_pos margin_neg_mv $&margin_neg read $&ok"
  let read_ok = read_ok + ok
end
print sel_zero_ok
echo "read_ok = $&read_ok"
.endc
.end
