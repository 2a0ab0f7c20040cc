* VASLO seltiming: test mode reads with SEL changing at CK rise
* ----------------------------------------------------------------------------
* seltiming.sp : test mode reads of the whole converter, SEL at CK rise
* ----------------------------------------------------------------------------
* VIN holds comparators 1 to 5 at 1 and 6 to 15 at 0. SEL alternates between
* 5 and 6 each cycle at CK rise, as the ports table of the README asks, so
* the right reads alternate 1, 0, 1, 0. SEL changing at CK fall and its lead
* before that fall are read by the sellead testbench.

.include $ROOT/benches/adc_fixture.spice

.csparam vdd={vdd}

* input at the centre of code 5: comparators 1 to 5 read 1, 6 to 15 read 0
vin     vin_src  0        {vrefl + 5.5*(vrefh - vrefl)/16}

* test mode on
vtm     tm_src   0        {vdd}
rtm     tm_src   tm       50
vsel0   sel0_src 0        pwl(0 {vdd})
vsel1   sel1_src 0        pwl(0 0)
vsel2   sel2_src 0        pwl(0 {vdd})
vsel3   sel3_src 0        pwl(0 0)
rsel0   sel0_src sel0     50
rsel1   sel1_src sel1     50
rsel2   sel2_src sel2     50
rsel3   sel3_src sel3     50

* Every comparator decides with at least half an LSB of overdrive, so the
* default tolerance serves the comparators. The reads and the SEL lead
* depend on the logic's timing alone.
.options reltol=1e-3

.control
save d0 ck xadc.ckd
* Node vectors of the same names hide the parameters once a run exists.
let supply = vdd
let period = 40n
let half   = supply / 2
let ncycle = 10

* Cycle c decides at the CK rise at 40c + 20 ns and its bit is taken on the
* CK fall at 40(c+1) ns. SEL is 5 in even cycles and 6 in odd ones, so bits 0
* and 1 of SEL change at the CK rise of every cycle. Each SEL edge runs from
* 100 ps before the nominal instant to 100 ps after it, as the clock's do,
* so its midpoint is the clock edge's: cycle c's level holds
* from the end of its own edge to the start of the next one.
foreach offset 20n
  let wave0 = vector(4 * ncycle)
  let wave1 = vector(4 * ncycle)
  let c = 0
  while c lt ncycle
    let odd = c - 2 * floor(c / 2)
    let start = c * period + $offset - 100p
    let wave0[4 * c]     = start + 200p
    let wave0[4 * c + 1] = supply * (1 - odd)
    let wave0[4 * c + 2] = start + period
    let wave0[4 * c + 3] = supply * (1 - odd)
    let wave1[4 * c]     = start + 200p
    let wave1[4 * c + 1] = supply * odd
    let wave1[4 * c + 2] = start + period
    let wave1[4 * c + 3] = supply * odd
    let c = c + 1
  end
  let wave0[0] = 0
  let wave1[0] = 0
  alter @vsel0[pwl] = wave0
  alter @vsel1[pwl] = wave1
  * 0.2 ns largest step: every SEL and CK corner is a source breakpoint, and
  * 0.05 ns gave the same reads but outran its time-out in CI.
  tran 0.05n 440n 0 0.2n

  * Cycle 0 starts from reset and is not counted.
  let good = 0
  let c = 1
  while c lt ncycle
    let tread = (c + 1) * period + 30n
    meas tran b0 find v(d0) at=$&tread
    let even = ((c - 2 * floor(c / 2)) eq 0)
    let good = good + ((b0 gt half) eq even)
    let c = c + 1
  end
  meas tran tckd when v(xadc.ckd)=$&half fall=2
  meas tran tck when v(ck)=$&half fall=2
  let ckd_lag_ps = 1e12 * (tckd - tck)
  echo "sel changes $offset after the cycle's start: ckd_lag_ps $&ckd_lag_ps reads $&good of 9"
  * Plain variables outlive the run's plot.
  set rise = "$&good"
end

let rise_reads = $rise
print rise_reads
.endc
.end
