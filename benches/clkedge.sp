* VASLO clkedge: latch clock edges on the drawn core's ckl net
* ----------------------------------------------------------------------------
* clkedge.sp : ckl rise and fall in the core, and its lumped equivalent
* ----------------------------------------------------------------------------

.include $ROOT/build/layout/vaslo_core_references.spice

.csparam vdd={vdd}

* supply, references and bias as in the whole-converter fixture
vdd     vdd      0        {vdd}
vrh     vrh_src  0        {vrefh}
rrh     vrh_src  vrefh    {10 + rwire_vrefh}
vrl     vrl_src  0        {vrefl}
rrl     vrl_src  vrefl    {10 + rwire_vrefl}
ibias   vdd      ibias    dc 10u

* clock with the whole-converter fixture's edges, rising at 2 ns
vck     ck_src   0        pulse(0 {vdd} 1.9n 200p 200p 19.8n 40n)
rck     ck_src   ck       50

* VIN held at the centre of code 8
vin     vin_src  0        {vrefl + 8.5*(vrefh - vrefl)/16}
rvin    vin_src  vin      1k

xcore vin vrefh vrefl ibias ck 0 0 ckd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+     vdd 0 vaslo_core

* next stages: the logic's clock root and its comparator inputs, with the
* top's estimated wires
xckd    ckd 0 0 vdd vdd ckd_root sky130_fd_sc_hd__clkbuf_8
cckd    ckd      0        15f
xt1  t1  0 0 vdd vdd tl1  sky130_fd_sc_hd__clkdlybuf4s15_1
xt2  t2  0 0 vdd vdd tl2  sky130_fd_sc_hd__clkdlybuf4s15_1
xt3  t3  0 0 vdd vdd tl3  sky130_fd_sc_hd__clkdlybuf4s15_1
xt4  t4  0 0 vdd vdd tl4  sky130_fd_sc_hd__clkdlybuf4s15_1
xt5  t5  0 0 vdd vdd tl5  sky130_fd_sc_hd__clkdlybuf4s15_1
xt6  t6  0 0 vdd vdd tl6  sky130_fd_sc_hd__clkdlybuf4s15_1
xt7  t7  0 0 vdd vdd tl7  sky130_fd_sc_hd__clkdlybuf4s15_1
xt8  t8  0 0 vdd vdd tl8  sky130_fd_sc_hd__clkdlybuf4s15_1
xt9  t9  0 0 vdd vdd tl9  sky130_fd_sc_hd__clkdlybuf4s15_1
xt10 t10 0 0 vdd vdd tl10 sky130_fd_sc_hd__clkdlybuf4s15_1
xt11 t11 0 0 vdd vdd tl11 sky130_fd_sc_hd__clkdlybuf4s15_1
xt12 t12 0 0 vdd vdd tl12 sky130_fd_sc_hd__clkdlybuf4s15_1
xt13 t13 0 0 vdd vdd tl13 sky130_fd_sc_hd__clkdlybuf4s15_1
xt14 t14 0 0 vdd vdd tl14 sky130_fd_sc_hd__clkdlybuf4s15_1
xt15 t15 0 0 vdd vdd tl15 sky130_fd_sc_hd__clkdlybuf4s15_1
cwt1  t1  0 8f
cwt2  t2  0 8f
cwt3  t3  0 8f
cwt4  t4  0 8f
cwt5  t5  0 8f
cwt6  t6  0 8f
cwt7  t7  0 8f
cwt8  t8  0 8f
cwt9  t9  0 8f
cwt10 t10 0 8f
cwt11 t11 0 8f
cwt12 t12 0 8f
cwt13 t13 0 8f
cwt14 t14 0 8f
cwt15 t15 0 8f

* ----------------------------------------------------------------------------
* Lumped equivalent
* ----------------------------------------------------------------------------
* Drawn clock drivers on their own supply, so that they load nothing of the
* core's, each drive one capacitor from 0.25 to 1 pF. The capacitor whose
* rise matches the core's ckl rise, read between two of them, is the load
* that testbenches without the core give their clock drivers. Their ckd
* loads stand for the logic's clock root and its wire.
vdd2    vdd2     0        {vdd}
xalone1  ck 0 ckl_alone1  ckd_alone1  vdd2 0 vaslo_clkdrv
cload1   ckl_alone1  0 0.25p
cckd1    ckd_alone1  0 25f
xalone2  ck 0 ckl_alone2  ckd_alone2  vdd2 0 vaslo_clkdrv
cload2   ckl_alone2  0 0.30p
cckd2    ckd_alone2  0 25f
xalone3  ck 0 ckl_alone3  ckd_alone3  vdd2 0 vaslo_clkdrv
cload3   ckl_alone3  0 0.35p
cckd3    ckd_alone3  0 25f
xalone4  ck 0 ckl_alone4  ckd_alone4  vdd2 0 vaslo_clkdrv
cload4   ckl_alone4  0 0.40p
cckd4    ckd_alone4  0 25f
xalone5  ck 0 ckl_alone5  ckd_alone5  vdd2 0 vaslo_clkdrv
cload5   ckl_alone5  0 0.45p
cckd5    ckd_alone5  0 25f
xalone6  ck 0 ckl_alone6  ckd_alone6  vdd2 0 vaslo_clkdrv
cload6   ckl_alone6  0 0.50p
cckd6    ckd_alone6  0 25f
xalone7  ck 0 ckl_alone7  ckd_alone7  vdd2 0 vaslo_clkdrv
cload7   ckl_alone7  0 0.55p
cckd7    ckd_alone7  0 25f
xalone8  ck 0 ckl_alone8  ckd_alone8  vdd2 0 vaslo_clkdrv
cload8   ckl_alone8  0 0.60p
cckd8    ckd_alone8  0 25f
xalone9  ck 0 ckl_alone9  ckd_alone9  vdd2 0 vaslo_clkdrv
cload9   ckl_alone9  0 0.65p
cckd9    ckd_alone9  0 25f
xalone10 ck 0 ckl_alone10 ckd_alone10 vdd2 0 vaslo_clkdrv
cload10  ckl_alone10 0 0.70p
cckd10   ckd_alone10 0 25f
xalone11 ck 0 ckl_alone11 ckd_alone11 vdd2 0 vaslo_clkdrv
cload11  ckl_alone11 0 0.75p
cckd11   ckd_alone11 0 25f
xalone12 ck 0 ckl_alone12 ckd_alone12 vdd2 0 vaslo_clkdrv
cload12  ckl_alone12 0 0.80p
cckd12   ckd_alone12 0 25f
xalone13 ck 0 ckl_alone13 ckd_alone13 vdd2 0 vaslo_clkdrv
cload13  ckl_alone13 0 0.85p
cckd13   ckd_alone13 0 25f
xalone14 ck 0 ckl_alone14 ckd_alone14 vdd2 0 vaslo_clkdrv
cload14  ckl_alone14 0 0.90p
cckd14   ckd_alone14 0 25f
xalone15 ck 0 ckl_alone15 ckd_alone15 vdd2 0 vaslo_clkdrv
cload15  ckl_alone15 0 0.95p
cckd15   ckd_alone15 0 25f
xalone16 ck 0 ckl_alone16 ckd_alone16 vdd2 0 vaslo_clkdrv
cload16  ckl_alone16 0 1.00p
cckd16   ckd_alone16 0 25f

.control
set num_threads = 1
* Node vectors of the same names hide the parameters once a run exists.
let low   = 0.1 * vdd
let high  = 0.9 * vdd
let half  = 0.5 * vdd
set low   = "$&low"
set high  = "$&high"
set half  = "$&half"
save xcore.ckl ck t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ckl_alone1 ckl_alone2 ckl_alone3 ckl_alone4 ckl_alone5 ckl_alone6 ckl_alone7 ckl_alone8 ckl_alone9 ckl_alone10 ckl_alone11 ckl_alone12 ckl_alone13 ckl_alone14 ckl_alone15 ckl_alone16

* The latches start in reset, so the first cycle loads ckl as every other
* does. A missing edge leaves its measure at -1, and the run prints no
* figure.
tran 5p 24n 0 20p
set valid = 1
let rise_start = -1
let rise_end   = -1
let fall_start = -1
let fall_end   = -1
meas tran rise_start when v(xcore.ckl)=$low rise=1
meas tran rise_end when v(xcore.ckl)=$high rise=1
meas tran fall_start when v(xcore.ckl)=$high fall=1
meas tran fall_end when v(xcore.ckl)=$low fall=1
let missing = (rise_start lt 0) + (rise_end lt 0) + (fall_start lt 0) + (fall_end lt 0)
if missing gt 0
  echo "Error: a ckl edge of the first cycle is missing"
  set valid = 0
end
let rise_ps = (rise_end - rise_start) * 1e12
let fall_ps = (fall_end - fall_start) * 1e12

* lumped rise against load
compose loads values 0.25p 0.30p 0.35p 0.40p 0.45p 0.50p 0.55p 0.60p 0.65p 0.70p 0.75p 0.80p 0.85p 0.90p 0.95p 1.00p
let edges = vector(16)
let k = 1
while k le 16
  let edge_start = -1
  let edge_end   = -1
  meas tran edge_start when v(ckl_alone$&k)=$low rise=1
  meas tran edge_end when v(ckl_alone$&k)=$high rise=1
  if (edge_start lt 0) + (edge_end lt 0) gt 0
    echo "Error: the rise into load $&k is missing"
    set valid = 0
  end
  let edges[k - 1] = (edge_end - edge_start) * 1e12
  let k = k + 1
end

* load at the core's rise, between two lumped ones
let ckl_load_ff = 0
if (rise_ps lt edges[0]) + (rise_ps gt edges[15]) gt 0
  echo "Error: the core's ckl rise lies outside the lumped loads' rises"
  set valid = 0
else
  let k = 0
  while edges[k + 1] lt rise_ps
    let k = k + 1
  end
  let share = (rise_ps - edges[k]) / (edges[k + 1] - edges[k])
  let ckl_load_ff = 1e15 * (loads[k] + share * (loads[k + 1] - loads[k]))
end

* thermometer of the first decision, held by the SR latches through reset
* VIN sits at the centre of code 8, so comparators 1 to 8 must read 1 and 9
* to 15 must read 0.
let decisions_ok = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = -1
  meas tran level find v(t$k) at=23.5n
  if level lt -0.5
    echo "Error: t$k was not read"
    set valid = 0
  end
  let decisions_ok = decisions_ok + ((level gt $half) eq ($k le 8))
end

if $valid = 1
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "ckl_load_ff = $&ckl_load_ff"
  echo "decisions_ok = $&decisions_ok"
else
  echo "no figure: the testbench met an error"
end
.endc

.end
