* VASLO sellead: test mode reads with SEL changing at CK fall, and SEL's lead
* ----------------------------------------------------------------------------
* sellead.sp : the clock driver, the logic and ideal comparator outputs
* ----------------------------------------------------------------------------
* Comparators 1 to 5 read 1 and 6 to 15 read 0. SEL alternates between 5 and
* 6 each cycle, so the right reads alternate 1, 0, 1, 0. SEL changes at CK
* fall, with the same 200 ps edge as CK, which is the moment the register
* takes the bit, and a bisection then finds how far SEL may lead CK fall.
* The clock driver carries the drawn core's ckl load, so the whole converter,
* which the testmode testbench holds with SEL changing at CK rise, is not
* needed here.

.include $ROOT/build/logic/vaslo_logic.spice

.csparam vdd={vdd}

* supply, clock, reset as in the whole-converter fixture
vdd     vdd      0        {vdd}
vck     ck_src   0        pulse(0 {vdd} 19.9n 200p 200p 19.8n 40n)
rck     ck_src   ck       50
vrst    rst_src  0        pwl(0 0 5n 0 5.2n {vdd})
rrst    rst_src  rst_n    50

* clock driver, its latch clock loaded with the lumped 400 fF whose rise
* matches the drawn core's ckl net (clkedge testbench of the core
* configuration at tt_1v80_27, 377 to 426 fF over the corners)
xclk    ck 0 ckl ckd vdd 0 vaslo_clkdrv
ckl     ckl      0        400f
* the wire from the clock driver to the logic, as in the top
cckd    ckd      0        15f

* comparator outputs: 1 to 5 high, 6 to 15 low
vhi     thi      0        {vdd}
vlo     tlo      0        0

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

xlogic  thi thi thi thi thi tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo
+       tm sel0 sel1 sel2 sel3 ckd rst_n 0 d0 d1 d2 d3 rdy wake vdd 0 vaslo_logic

* output loads as in the whole-converter fixture
xld0 d0 0 0 vdd vdd dl0 sky130_fd_sc_hd__buf_2
xld1 d1 0 0 vdd vdd dl1 sky130_fd_sc_hd__buf_2
xld2 d2 0 0 vdd vdd dl2 sky130_fd_sc_hd__buf_2
xld3 d3 0 0 vdd vdd dl3 sky130_fd_sc_hd__buf_2
cld0 d0 0 20f
cld1 d1 0 20f
cld2 d2 0 20f
cld3 d3 0 20f

.control
* Node vectors of the same names hide the parameters once a run exists.
let supply = vdd
let period = 40n
let half   = supply / 2
let ncycle = 10

* Cycle c decides at the CK rise at 40c + 20 ns and its bit is taken on the
* CK fall at 40(c+1) ns. SEL is 5 in even cycles and 6 in odd ones, so bits 0
* and 1 of SEL change every cycle, at the CK fall that ends the cycle before
* it. Each SEL edge runs from 100 ps before the nominal instant to 100 ps after it, as
* the clock's do, so its midpoint is the clock edge's: cycle c's level holds
* from the end of its own edge to the start of the next one.
foreach offset 0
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
  * 0.5 ns largest step, as in the whole-converter testbenches: every SEL and
  * CK corner is a source breakpoint, and 0.2 ns gave the same reads and the
  * same SEL lead at tt_1v80_27 and ff_1v98_125 for about a third more CPU time.
  tran 0.1n 440n 0 0.5n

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
  meas tran tckd when v(ckd)=$&half fall=2
  meas tran tck when v(ck)=$&half fall=2
  let ckd_lag_ps = 1e12 * (tckd - tck)
  echo "sel changes $offset after the cycle's start: ckd_lag_ps $&ckd_lag_ps reads $&good of 9"
  * Plain variables outlive the run's plot.
  set fall = "$&good"
end

* SEL lead that still reads right
* SEL is 5 through the CK fall at 80 ns and 6 through the one at 120 ns, and
* each change leads its CK fall by lead, so the right reads are 1 then 0. A
* bisection finds, to 25 ps, the largest lead below 1.6 ns at which both are
* still right: the hold slack of SEL against CK at the pins.
set lo = 0
set hi = 1.6n
set probe = 1.6n
repeat 7
  let lead = $probe
  let t1 = 80n - lead - 100p
  let t2 = 120n - lead - 100p
  let w0 = vector(6)
  let w0[0] = 0
  let w0[1] = supply
  let w0[2] = t1
  let w0[3] = supply
  let w0[4] = t1 + 200p
  let w0[5] = 0
  let w1 = w0
  let w1[1] = 0
  let w1[3] = 0
  let w1[5] = supply
  let w0b = vector(10)
  let w1b = vector(10)
  let i = 0
  while i lt 6
    let w0b[i] = w0[i]
    let w1b[i] = w1[i]
    let i = i + 1
  end
  let w0b[6] = t2
  let w0b[7] = 0
  let w0b[8] = t2 + 200p
  let w0b[9] = supply
  let w1b[6] = t2
  let w1b[7] = supply
  let w1b[8] = t2 + 200p
  let w1b[9] = 0
  alter @vsel0[pwl] = w0b
  alter @vsel1[pwl] = w1b
  tran 0.1n 160n 0 0.5n
  meas tran r1 find v(d0) at=110n
  meas tran r2 find v(d0) at=150n
  let right = (r1 gt half) * (r2 lt half)
  if right
    set lo = "$probe"
  else
    set hi = "$probe"
  end
  let mid = ($lo + $hi) / 2
  set probe = "$&mid"
end

let fall_reads = $fall
let sel_lead_ps = 1e12 * $lo
print fall_reads
print sel_lead_ps
.endc
.end
