* VASLO taps: ladder tap voltages from the bench references
* ----------------------------------------------------------------------------
* taps.sp : operating point of the ladder
* ----------------------------------------------------------------------------

.include $ROOT/build/layout/vaslo_core_references.spice

.csparam vrefl = {vrefl}
.csparam vrefh = {vrefh}

* references, buffered on the bench, and the core's wires to the ladder
vrh     vrh_src  0        {vrefh}
rrh     vrh_src  vrefh    {10 + rwire_vrefh}
vrl     vrl_src  0        {vrefl}
rrl     vrl_src  vrefl    {10 + rwire_vrefl}

xladder vrefh vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+       tap12 tap13 tap14 tap15 0 vaslo_ladder

.control
set num_threads = 1
* Node vectors of the same names hide the parameters once a run exists.
let lsb = (vrefh - vrefl) / 16
let low = vrefl
op
let shift = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vt = v(tap$k)
  echo "tap$k = $&vt"
  let away = vt - low - $k * lsb
  if abs(away) gt abs(shift)
    let shift = away
  end
end
let shift_mv = 1000 * shift
echo "shift_mv = $&shift_mv"
.endc

.end
