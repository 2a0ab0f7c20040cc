* VASLO power: whole converter at 25 MS/s, DC and toggling input
* ----------------------------------------------------------------------------
* power.sp : supply and reference power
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

* ngspice's default tolerance is kept for speed. VIN lies at least 11 mV from
* every threshold, and the ramp, whose closest step lies 0.36 mV from a
* threshold at ff_1v98_125, read the same 128 codes there at reltol 1e-3 as at
* the sign-off options' 1e-4 (whole-converter records, section 3).
.options reltol=1e-3
.tran 0.1n 740n 0 0.5n

.control
save vdd#branch vrh#branch vrl#branch
* Node vectors of the same names hide the parameters once a run exists.
let supply = vdd
let refl   = vrefl
let refh   = vrefh
let lsb    = (refh - refl) / 16
let period = 40n

* stimulus
* Cycles 0 to 5 hold the code-15 centre, cycles 6 to 17 alternate between
* the code-0 and code-15 centres, so every latch and the logic toggle. Every
* cycle of the first part is alike and the second repeats every two cycles,
* so four and ten whole cycles give their means.
let ncycle = 18
let low    = refl + 0.5 * lsb
let high   = refl + 15.5 * lsb
let level  = vector(ncycle)
let c = 0
while c lt ncycle
  let level[c] = high
  if c ge 6
    let level[c] = low + (high - low) * ((c - 2 * floor(c / 2)) eq 1)
  end
  let c = c + 1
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

run

* power over 4 and 10 whole cycles, each after two cycles of settling
* Supply current, IBIAS (drawn from vdd) and the ladder through both references.
meas tran idc_vdd avg i(vdd) from=80n  to=240n
meas tran idc_vrh avg i(vrh) from=80n  to=240n
meas tran idc_vrl avg i(vrl) from=80n  to=240n
meas tran iac_vdd avg i(vdd) from=320n to=720n
meas tran iac_vrh avg i(vrh) from=320n to=720n
meas tran iac_vrl avg i(vrl) from=320n to=720n
let power_dc_mw = -1000 * (supply * idc_vdd + refh * idc_vrh + refl * idc_vrl)
let power_mw    = -1000 * (supply * iac_vdd + refh * iac_vrh + refl * iac_vrl)
let ladder_uw   = -1e6 * (refh * iac_vrh + refl * iac_vrl)
print ladder_uw
print power_dc_mw
print power_mw
.endc
.end
