* VASLO convert: whole converter at the 16 code centres
* ----------------------------------------------------------------------------
* convert.sp : code centres, two cycles each
* ----------------------------------------------------------------------------

.include $ROOT/benches/adc_fixture.spice

.csparam vdd={vdd}
.csparam vrefl={vrefl}
.csparam vrefh={vrefh}

* input, test mode off
vin    vin_src 0 pwl(0 {vrefl})
vtm    tm      0 0
vsel0  sel0    0 0
vsel1  sel1    0 0
vsel2  sel2    0 0
vsel3  sel3    0 0

* ngspice's default tolerance is kept for speed. Every code centre lies at
* least 11 mV from a threshold, and the ramp, whose closest step lies 0.36 mV
* from a threshold at ff_1v98_125, read the same 128 codes there at reltol
* 1e-3 as at the sign-off options' 1e-4 (whole-converter records, section 3).
.options reltol=1e-3
.tran 0.1n 1400n 0 0.5n

.control
save v(d0) v(d1) v(d2) v(d3) v(vin) xadc.xcore.tap8
* Node vectors of the same names hide the parameters once a run exists.
let supply = vdd
let refl   = vrefl
let refh   = vrefh
let lsb    = (refh - refl) / 16
let period = 40n
let half   = supply / 2

* stimulus
* Cycle 0 decides code 0 from reset; cycles 2k+1 and 2k+2 hold code k's
* centre. VIN moves 100 ps either side of each CK fall.
let ncycle = 33
let level  = vector(ncycle)
let c = 1
while c lt ncycle
  let level[c] = refl + (floor((c - 1) / 2) + 0.5) * lsb
  let c = c + 1
end
let level[0] = refl + 0.5 * lsb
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

run

* codes
* The code of cycle c is taken on the CK fall at 40(c+1) ns and read 30 ns later.
let good = 0
let k = 0
while k lt 16
  let hits = 0
  let c = 2 * k + 1
  while c lt 2 * k + 3
    let when = (c + 1) * period + 30n
    meas tran b0 find v(d0) at=$&when
    meas tran b1 find v(d1) at=$&when
    meas tran b2 find v(d2) at=$&when
    meas tran b3 find v(d3) at=$&when
    let code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half)
    echo "cycle $&c centre $&k read $&code"
    let hits = hits + (code eq k)
    let c = c + 1
  end
  let good = good + (hits eq 2)
  let k = k + 1
end

* settling of tap 8 and vin before each latch decision
* Read at the bench clock's rise, before the clock driver moves ckl, so that
* the latch's own kickback is left out.
let taperr = vector(ncycle)
let vinerr = vector(ncycle)
let c = 1
while c lt ncycle
  let when = c * period + 20n
  meas tran vtap find v(xadc.xcore.tap8) at=$&when
  meas tran vnow find v(vin) at=$&when
  let taperr[c] = abs(vtap - (refl + 8 * lsb))
  let vinerr[c] = abs(vnow - level[c])
  let c = c + 1
end
let tap8_error_mv = 1000 * vecmax(taperr)
let vin_error_mv  = 1000 * vecmax(vinerr)
print tap8_error_mv
print vin_error_mv
echo "codes_ok = $&good"
.endc
.end
