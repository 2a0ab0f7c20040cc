* VASLO ramp: whole converter, ramp in LSB/8 steps
* ----------------------------------------------------------------------------
* ramp.sp : static linearity from a stepped ramp
* ----------------------------------------------------------------------------
* Run by the ramp testbench (vaslo/rampbench.py), one part of the ramp a run.

.include $ROOT/benches/adc_fixture.spice

.param first_step = 1
.param part_steps = 128

.csparam vdd = {vdd}
.csparam vrefl = {vrefl}
.csparam vrefh = {vrefh}
.csparam partfirst = {first_step}
.csparam partsteps = {part_steps}

* input, test mode off
vin    vin_src 0 pwl(0 {vrefl})
vtm    tm      0 0
vsel0  sel0    0 0
vsel1  sel1    0 0
vsel2  sel2    0 0
vsel3  sel3    0 0

* ngspice's default tolerance is kept for speed. At ff_1v98_125 a step lies
* only 0.36 mV below comparator 15's threshold, and the whole ramp there read
* the same 128 codes at reltol 1e-3 as at the sign-off options' 1e-4
* (whole-converter records, section 3).
.options reltol=1e-3

.control
set num_threads = 1

* Node vectors of the same names hide the parameters once a run exists.
let supply = vdd
let refl   = vrefl
let refh   = vrefh
let first  = partfirst
let count  = partsteps
let lsb    = (refh - refl) / 16
let period = 40n
let half   = supply / 2

save v(d0) v(d1) v(d2) v(d3)

* stimulus
* The whole ramp is 128 steps of LSB/8 from VREFL + LSB/16, so that every
* ideal threshold lies midway between two steps. Cycle c reads step
* first - 1 + c. Cycle 0 decides from reset at the step before the part's
* first, or at step 1 for the first part, so every step follows the same
* step as in one unbroken ramp.
let ncycle = count + 1
let level  = vector(ncycle)
let c = 0
while c lt ncycle
  let number = first - 1 + c
  let level[c] = refl + lsb / 16 + (number - 1) * lsb / 8
  let c = c + 1
end
if first eq 1
  let level[0] = level[1]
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

let finish = ncycle * period + 31n
tran 0.1n $&finish 0 0.5n

* codes
* The code of cycle c is taken on the CK fall at 40(c+1) ns and read 30 ns
* later. A failed meas keeps its vector's old value, so each bit is preset
* out of range and a step with a bit missing is written as such.
echo "# vin_volts code" > ramp_codes.txt
let c = 1
while c lt ncycle
  let when = (c + 1) * period + 30n
  let b0 = -1
  let b1 = -1
  let b2 = -1
  let b3 = -1
  meas tran b0 find v(d0) at=$&when
  meas tran b1 find v(d1) at=$&when
  meas tran b2 find v(d2) at=$&when
  meas tran b3 find v(d3) at=$&when
  let vstep = level[c]
  let missing = (b0 lt -0.5) + (b1 lt -0.5) + (b2 lt -0.5) + (b3 lt -0.5)
  if missing gt 0
    echo "$&vstep missing" >> ramp_codes.txt
  else
    let code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half)
    echo "$&vstep $&code" >> ramp_codes.txt
  end
  let c = c + 1
end
.endc
.end
