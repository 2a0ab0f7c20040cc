* VASLO powerdown: supply current in power-down, wake-up and the first ready codes
* ----------------------------------------------------------------------------
* powerdown.sp : power-down, wake-up and ready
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

* tail current replica
* The core's tails cannot be reached in its extraction, so six tail units in
* saturation copy the current that the core's vbn sets. The source copies vbn
* without loading it.
erep   vbn_copy 0 xadc.xcore.vbn 0 1
vrep   rep_drain 0 0.5
xrep1  rep_drain vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep2  rep_drain vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep3  rep_drain vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep4  rep_drain vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep5  rep_drain vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep6  rep_drain vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ngspice's default tolerance is kept for speed. The closest read lies 1 mV
* from a tap, and the ramp, whose closest step lies 0.36 mV from a threshold
* at ff_1v98_125, read the same 128 codes there at reltol 1e-3 as at the
* sign-off options' 1e-4 (whole-converter records, section 3).
.options reltol=1e-3
.tran 0.1n 1540n 0 0.5n

.control
save v(d0) v(d1) v(d2) v(d3) v(rdy) v(vin) v(pd) xadc.xcore.vbn i(vrep) vdd#branch
* Node vectors of the same names hide the parameters once a run exists.
let supply = vdd
let refl   = vrefl
let refh   = vrefh
let lsb    = (refh - refl) / 16
let period = 40n
let half   = supply / 2

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* CK rises at 20 + 40k ns. PD rises 10 ns into the high phase that starts at
* 100 ns and falls at 275 ns, 5 ns before a CK fall: that truncated high
* phase is cycle 0 and the fall that ends it is the ready count's first, so
* the first decision that RDY offers is cycle READY_CYCLES - 1, the least
* settled that any phase of PD can give. Cycle k after waking rises at
* 260 + 40k ns.
let pd_rise  = 110n
let pd_fall  = 275n
let wake_ck  = 260n
let ncycle   = 32
* the logic's READY_CYCLES less one
let ready_design = 9

* VIN: code 11's centre before power-down and until three cycles after the
* designed first ready decision, because the tail current moves by about
* 1 % with VIN, then tap 8 plus and minus 1 mV and the 16 code centres. It
* moves 100 ps after each CK fall.
let before = refl + 11.5 * lsb
let steady = ready_design + 3
let level = vector(ncycle)
let k = 0
while k lt ncycle
  let level[k] = before
  let k = k + 1
end
let level[steady + 1] = refl + 8 * lsb + 1m
let level[steady + 2] = refl + 8 * lsb - 1m
let k = 0
while k lt 16
  let level[steady + 3 + k] = refl + (k + 0.5) * lsb
  let k = k + 1
end
let wave = vector(4 + 4 * ncycle)
let wave[0] = 0
let wave[1] = before
let wave[2] = wake_ck - 0.5 * period + 100p
let wave[3] = before
let k = 0
while k lt ncycle
  let wave[4 + 4 * k]     = wake_ck + (k - 0.5) * period + 300p
  let wave[4 + 4 * k + 1] = level[k]
  let wave[4 + 4 * k + 2] = wake_ck + (k + 0.5) * period + 100p
  let wave[4 + 4 * k + 3] = level[k]
  let k = k + 1
end
alter @vin[pwl] = wave
let edges = vector(10)
let edges[0] = 0
let edges[1] = 0
let edges[2] = pd_rise
let edges[3] = 0
let edges[4] = pd_rise + 200p
let edges[5] = supply
let edges[6] = pd_fall - 200p
let edges[7] = supply
let edges[8] = pd_fall
let edges[9] = 0
alter @vpd[pwl] = edges

run

* ----------------------------------------------------------------------------
* Code before power-down
* ----------------------------------------------------------------------------
* Cycle 1's decision, taken on the CK fall at 80 ns, must be code 11, or the
* converter never worked and the run prints no figure.
let failed = 0
meas tran b0 find v(d0) at=95n
meas tran b1 find v(d1) at=95n
meas tran b2 find v(d2) at=95n
meas tran b3 find v(d3) at=95n
let held = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half)
echo "before power-down: code $&held"
if held ne 11
  echo "error: the code before power-down is $&held, not 11"
  let failed = 1
end

* ----------------------------------------------------------------------------
* Current in power-down
* ----------------------------------------------------------------------------
* Two whole cycles from 60 ns after PD rises, with CK running. IBIAS's bench
* source hangs from vdd, so its 10 uA is taken out, and the ladder's current
* flows from the references.
meas tran ipd avg i(vdd) from=170n to=250n
let pd_current_ua = -1e6 * ipd - 10

* ----------------------------------------------------------------------------
* Tail current after waking
* ----------------------------------------------------------------------------
* Read 0.5 ns before each CK rise, before the latches kick vbn, while VIN
* stays where it was before power-down. The settled value is the one read
* before PD rises.
meas tran settled find i(vrep) at=99.5n
let tail = vector(steady + 1)
let k = 1
while k le steady
  let when = wake_ck + k * period - 0.5n
  meas tran ik find i(vrep) at=$&when
  let tail[k] = ik
  let k = k + 1
end
let wake_cycles = -1
let k = steady
while k gt 0
  let now = tail[k]
  let error = 100 * abs(now / settled - 1)
  echo "cycle $&k tail $&now A, $&error % from settled"
  if error gt 1
    if wake_cycles lt 0
      let wake_cycles = k + 1
    end
  end
  let k = k - 1
end
if wake_cycles lt 0
  let wake_cycles = 1
end
* A tail current still outside 1 % at the last cycle read has a wake-up
* beyond it, which is printed as that cycle plus one, the least it can be.
if wake_cycles gt steady
  echo "the tail current is not within 1 % by cycle $&steady"
end

* ----------------------------------------------------------------------------
* Ready
* ----------------------------------------------------------------------------
* RDY rises just after the CK fall that takes its first decision, so that
* decision is the cycle whose rise came before.
meas tran trdy when v(rdy)=$&half rise=1 from=$&pd_fall
if trdy le pd_fall
  echo "error: RDY does not rise after PD falls"
  let failed = 1
end
let ready_cycle = floor((trdy - wake_ck) / period)
echo "RDY rises at $&trdy s, first ready decision cycle $&ready_cycle"

* ----------------------------------------------------------------------------
* Held code and RDY in power-down and while waking
* ----------------------------------------------------------------------------
let held_reads = 0
let rdy_low_reads = 0
let when = 135n
while when lt trdy
  meas tran b0 find v(d0) at=$&when
  meas tran b1 find v(d1) at=$&when
  meas tran b2 find v(d2) at=$&when
  meas tran b3 find v(d3) at=$&when
  meas tran r find v(rdy) at=$&when
  let code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half)
  let held_reads = held_reads + (code eq held)
  let rdy_low_reads = rdy_low_reads + (r lt half)
  let when = when + period
end
let held_of = floor((trdy - 135n) / period) + 1
echo "before RDY: $&held_reads reads of the held code and $&rdy_low_reads of RDY low, of $&held_of"

* ----------------------------------------------------------------------------
* Codes from the first ready decision
* ----------------------------------------------------------------------------
let codes_ok = 0
let reads = 0
let k = ready_cycle
while k lt ncycle
  if k lt ready_cycle + 22
    let when = wake_ck + (k + 0.5) * period + 15n
    meas tran b0 find v(d0) at=$&when
    meas tran b1 find v(d1) at=$&when
    meas tran b2 find v(d2) at=$&when
    meas tran b3 find v(d3) at=$&when
    meas tran r find v(rdy) at=$&when
    let code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half)
    let expected = 0
    let j = 1
    while j lt 16
      let expected = expected + (level[k] gt refl + j * lsb)
      let j = j + 1
    end
    let right = (code eq expected) * (r gt half)
    let vnow = level[k]
    echo "cycle $&k vin $&vnow read $&code expected $&expected rdy $&r"
    let codes_ok = codes_ok + right
    let reads = reads + 1
  end
  let k = k + 1
end
if reads lt 22
  echo "error: $&reads ready cycles before the run's end, not 22"
  let failed = 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let ready_margin = ready_cycle - wake_cycles
if failed eq 0
  echo "pd_current_ua = $&pd_current_ua"
  echo "wake_cycles = $&wake_cycles"
  echo "ready_cycle = $&ready_cycle"
  echo "ready_margin = $&ready_margin"
  echo "ready_codes_ok = $&codes_ok"
  echo "held_reads = $&held_reads"
end
.endc
.end
