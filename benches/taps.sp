* VASLO taps: ladder tap voltages from the bench references
* ----------------------------------------------------------------------------
* taps.sp : operating point of the ladder
* ----------------------------------------------------------------------------

.csparam vrefl = {vrefl}
.csparam vrefh = {vrefh}

* references, buffered on the bench
vrh     vrh_src  0        {vrefh}
rrh     vrh_src  vrefh    10
vrl     vrl_src  0        {vrefl}
rrl     vrl_src  vrefl    10

xladder vrefh vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+       tap12 tap13 tap14 tap15 0 vaslo_ladder

.control
set num_threads = 1
op
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vt = v(tap$k)
  echo "tap$k = $&vt"
end
.endc

.end
