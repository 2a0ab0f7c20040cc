* clkedge : latch clock edges of the clock driver
* ----------------------------------------------------------------------------
* clkedge.sp : ckl rise and fall into the latches' load
* ----------------------------------------------------------------------------

.csparam vdd={vdd}

* supply and clock as in the whole-converter fixture
vdd     vdd      0        {vdd}
vck     ck_src   0        pulse(0 {vdd} 19.9n 200p 200p 19.8n 40n)
rck     ck_src   ck       50

* The latch clock carries the tail gates and wire of 15 slices and the top's
* trunk, the logic clock its flip-flops and wire.
xclk    ck ckl ckd vdd 0 vaslo_clkdrv
cckl    ckl      0        0.4p
cckd    ckd      0        75f

.tran 5p 90n 0 20p

.control
* The node vdd hides the parameter once a run exists.
let low = 0.1 * vdd
let high = 0.9 * vdd
set low = "$&low"
set high = "$&high"
run
meas tran rise_start when v(ckl)=$low rise=2
meas tran rise_end when v(ckl)=$high rise=2
meas tran fall_start when v(ckl)=$high fall=2
meas tran fall_end when v(ckl)=$low fall=2
let rise_ps = (rise_end - rise_start) * 1e12
let fall_ps = (fall_end - fall_start) * 1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
.endc

.end
