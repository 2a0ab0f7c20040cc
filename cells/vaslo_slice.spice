* ----------------------------------------------------------------------------
* vaslo_slice.spice : one comparator slice
* ----------------------------------------------------------------------------

* pp rises and the latch pulls sn low when vin > vref, which sets q.
.subckt vaslo_slice vin vref ckl vbn q vdd vss
xpre vin vref pp pn vbn vdd vss vaslo_preamp
xsa  pp  pn   ckl sp sn vdd vss vaslo_strongarm
xsr  sp  sn   q   vdd vss vaslo_srlatch

.ends vaslo_slice
