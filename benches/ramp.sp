* VASLO ramp: whole converter, ramp in LSB/8 steps
* ----------------------------------------------------------------------------
* ramp.sp : static linearity from a stepped ramp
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

* The codes are read with at least 1.5 mV of overdrive, so ngspice's default
* tolerance serves. The sign-off options' 1e-4 nearly doubles the run time.
.options reltol=1e-3
.tran 0.1n 5240n 0 0.5n

.control
* Node vectors of the same names hide the parameters once a run exists.
let supply = vdd
let refl   = vrefl
let refh   = vrefh
let lsb    = (refh - refl) / 16
let period = 40n
let half   = supply / 2

* stimulus
* 128 steps of LSB/8 from VREFL + LSB/16, so that every ideal threshold lies
* midway between two steps. Cycle 0 repeats the first step from reset.
let nstep  = 128
let ncycle = nstep + 1
let level  = vector(ncycle)
let c = 0
while c lt ncycle
  let level[c] = refl + lsb / 16 + (c - 1) * lsb / 8
  let c = c + 1
end
let level[0] = level[1]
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
echo "# vin_volts code" > ramp_codes.txt
let c = 1
while c lt ncycle
  let when = (c + 1) * period + 30n
  meas tran b0 find v(d0) at=$&when
  meas tran b1 find v(d1) at=$&when
  meas tran b2 find v(d2) at=$&when
  meas tran b3 find v(d3) at=$&when
  let code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half)
  let vstep = level[c]
  echo "$&vstep $&code" >> ramp_codes.txt
  let c = c + 1
end
.endc
.end
