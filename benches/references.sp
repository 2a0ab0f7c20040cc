* VASLO references: ladder current and taps against reference resistance
* ----------------------------------------------------------------------------
* references.sp : operating point of the ladder, own reference resistance
* ----------------------------------------------------------------------------

.include $ROOT/build/layout/vaslo_core_references.spice

.param rref = 10

.csparam vrefl = {vrefl}
.csparam vrefh = {vrefh}

vrh     vrh_src  0        {vrefh}
rrh     vrh_src  vrefh    {rref + rwire_vrefh}
vrl     vrl_src  0        {vrefl}
rrl     vrl_src  vrefl    {rref + rwire_vrefl}

xladder vrefh vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+       tap12 tap13 tap14 tap15 0 vaslo_ladder

.control
set num_threads = 1
op
let iref = -1e6*i(vrh)
echo "iref_ua = $&iref"
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vt = v(tap$k)
  echo "tap$k = $&vt"
end
.endc

.end
