* ----------------------------------------------------------------------------
* vaslo_core.spice : analog core, ladder, bias, clock and 15 slices
* ----------------------------------------------------------------------------

.subckt vaslo_core vin vrefh vrefl ibias ck pd wake ckd
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vdd vss

* ladder, bias, clock
xladder vrefh vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss vaslo_ladder
xbias   ibias vbn pd wake vdd vss vaslo_bias
xclk    ck pd ckl ckd vdd vss vaslo_clkdrv

* comparators
xs1  vin tap1   ckl vbn t1   vdd vss vaslo_slice
xs2  vin tap2   ckl vbn t2   vdd vss vaslo_slice
xs3  vin tap3   ckl vbn t3   vdd vss vaslo_slice
xs4  vin tap4   ckl vbn t4   vdd vss vaslo_slice
xs5  vin tap5   ckl vbn t5   vdd vss vaslo_slice
xs6  vin tap6   ckl vbn t6   vdd vss vaslo_slice
xs7  vin tap7   ckl vbn t7   vdd vss vaslo_slice
xs8  vin tap8   ckl vbn t8   vdd vss vaslo_slice
xs9  vin tap9   ckl vbn t9   vdd vss vaslo_slice
xs10 vin tap10  ckl vbn t10  vdd vss vaslo_slice
xs11 vin tap11  ckl vbn t11  vdd vss vaslo_slice
xs12 vin tap12  ckl vbn t12  vdd vss vaslo_slice
xs13 vin tap13  ckl vbn t13  vdd vss vaslo_slice
xs14 vin tap14  ckl vbn t14  vdd vss vaslo_slice
xs15 vin tap15  ckl vbn t15  vdd vss vaslo_slice

* end dummies, tied off
* Drawn as slices so that comparators 1 and 15 have the neighbours that
* comparator 8 has. Gates, tails and clocks are on vss, so they draw no
* current and their outputs are left open.
xd0  vss vss  vss vss qd0  vdd vss vaslo_slice
xd16 vss vss  vss vss qd16 vdd vss vaslo_slice

.ends vaslo_core
