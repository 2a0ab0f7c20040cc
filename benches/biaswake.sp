* VASLO biaswake: the drawn bias waking 15 preamp tails after power-down
* ----------------------------------------------------------------------------
* biaswake.sp : tail currents after PD falls
* ----------------------------------------------------------------------------

.include $ROOT/cells/vaslo_preamp.spice

vdd     vdd      0        {vdd}
ibias   vdd      ibias    dc 10u
vin     vin      0        1.1

* PD and wake as the logic drives them
* PD rises at 110 ns and falls at 275 ns, 5 ns before a CK fall, as in the
* powerdown testbench. The logic raises wake as PD falls and drops it with
* RDY on the READY_CYCLES-th (tenth) fall of the latch clock, at 640 ns.
vpd     pd_src   0        pwl(0 0 110n 0 110.2n {vdd} 274.8n {vdd} 275n 0)
rpd     pd_src   pd       50
vwake   wake_src 0        pwl(0 0 275.2n 0 275.4n {vdd} 640.5n {vdd} 640.7n 0)
rwake   wake_src wake     200

xbias   ibias vbn pd wake vdd 0 vaslo_bias

* the core's vbn wire, estimated
cwvbn   vbn      0        100f

* preamps, inputs together
xp1  vin vin p1  n1  vbn vdd 0 vaslo_preamp
xp2  vin vin p2  n2  vbn vdd 0 vaslo_preamp
xp3  vin vin p3  n3  vbn vdd 0 vaslo_preamp
xp4  vin vin p4  n4  vbn vdd 0 vaslo_preamp
xp5  vin vin p5  n5  vbn vdd 0 vaslo_preamp
xp6  vin vin p6  n6  vbn vdd 0 vaslo_preamp
xp7  vin vin p7  n7  vbn vdd 0 vaslo_preamp
xp8  vin vin p8  n8  vbn vdd 0 vaslo_preamp
xp9  vin vin p9  n9  vbn vdd 0 vaslo_preamp
xp10 vin vin p10 n10 vbn vdd 0 vaslo_preamp
xp11 vin vin p11 n11 vbn vdd 0 vaslo_preamp
xp12 vin vin p12 n12 vbn vdd 0 vaslo_preamp
xp13 vin vin p13 n13 vbn vdd 0 vaslo_preamp
xp14 vin vin p14 n14 vbn vdd 0 vaslo_preamp
xp15 vin vin p15 n15 vbn vdd 0 vaslo_preamp

.tran 0.5n 760n 0 0.5n

.control
set num_threads = 1
* The 15 tails share vbn and vss here, so the tail of slice 8 stands for all.
* The six units of a tail share gate, drain and source, so one unit carries
* a sixth of it.
save @m.xp8.xt1.msky130_fd_pr__nfet_01v8[id] vbn
run

* ----------------------------------------------------------------------------
* Tail current after waking
* ----------------------------------------------------------------------------
* Cycle k rises at 260 + 40k ns. The tail is read 0.5 ns before each rise
* and against its value before PD rises.
meas tran before find @m.xp8.xt1.msky130_fd_pr__nfet_01v8[id] at=99.5n
let wake = -1
let k = 11
while k gt 0
  let when = 260n + k * 40n - 0.5n
  meas tran now find @m.xp8.xt1.msky130_fd_pr__nfet_01v8[id] at=$&when
  let error = 100 * abs(now / before - 1)
  echo "cycle $&k error $&error %"
  if error gt 1
    if wake lt 0
      let wake = k + 1
    end
  end
  let k = k - 1
end
if wake lt 0
  let wake = 1
end
* A tail still outside 1 % at cycle 11 has a wake-up beyond the run, which
* is printed as 12 cycles, the least it can be.
if wake gt 11
  echo "the tail is not within 1 % by cycle 11"
end
echo "bias_wake_cycles = $&wake"
.endc
.end
