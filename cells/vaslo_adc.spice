* ----------------------------------------------------------------------------
* vaslo_adc.spice : whole converter, typed out by vaslo_adc.py
* ----------------------------------------------------------------------------
* Generated file: edit cells/vaslo_adc.py and run `make netlist`.

.subckt vaslo_adc vin vrefh vrefl ibias ck rst_n tm sel0 sel1 sel2 sel3 d0 d1 d2 d3 vdd vss

* ladder, bias, clock
xladder vrefh vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss vaslo_ladder
xbias   ibias vbn vdd vss vaslo_bias
xclk    ck ckl ckd vdd vss vaslo_clkdrv

* comparators
xs1  vin tap1 ckl vbn t1 vdd vss vaslo_slice
xs2  vin tap2 ckl vbn t2 vdd vss vaslo_slice
xs3  vin tap3 ckl vbn t3 vdd vss vaslo_slice
xs4  vin tap4 ckl vbn t4 vdd vss vaslo_slice
xs5  vin tap5 ckl vbn t5 vdd vss vaslo_slice
xs6  vin tap6 ckl vbn t6 vdd vss vaslo_slice
xs7  vin tap7 ckl vbn t7 vdd vss vaslo_slice
xs8  vin tap8 ckl vbn t8 vdd vss vaslo_slice
xs9  vin tap9 ckl vbn t9 vdd vss vaslo_slice
xs10 vin tap10 ckl vbn t10 vdd vss vaslo_slice
xs11 vin tap11 ckl vbn t11 vdd vss vaslo_slice
xs12 vin tap12 ckl vbn t12 vdd vss vaslo_slice
xs13 vin tap13 ckl vbn t13 vdd vss vaslo_slice
xs14 vin tap14 ckl vbn t14 vdd vss vaslo_slice
xs15 vin tap15 ckl vbn t15 vdd vss vaslo_slice

* thermometer to code
xlogic t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tm sel0 sel1 sel2 sel3 ckd rst_n d0 d1 d2 d3 vdd vss vaslo_logic

* estimated wire loads
cw_vin    vin    vss 60f
cw_ckl    ckl    vss 80f
cw_ckd    ckd    vss 15f
cw_vbn    vbn    vss 100f
cw_tap1   tap1    vss 20f
cw_tap2   tap2    vss 20f
cw_tap3   tap3    vss 20f
cw_tap4   tap4    vss 20f
cw_tap5   tap5    vss 20f
cw_tap6   tap6    vss 20f
cw_tap7   tap7    vss 20f
cw_tap8   tap8    vss 20f
cw_tap9   tap9    vss 20f
cw_tap10  tap10   vss 20f
cw_tap11  tap11   vss 20f
cw_tap12  tap12   vss 20f
cw_tap13  tap13   vss 20f
cw_tap14  tap14   vss 20f
cw_tap15  tap15   vss 20f
cw_t1     t1      vss 8f
cw_t2     t2      vss 8f
cw_t3     t3      vss 8f
cw_t4     t4      vss 8f
cw_t5     t5      vss 8f
cw_t6     t6      vss 8f
cw_t7     t7      vss 8f
cw_t8     t8      vss 8f
cw_t9     t9      vss 8f
cw_t10    t10     vss 8f
cw_t11    t11     vss 8f
cw_t12    t12     vss 8f
cw_t13    t13     vss 8f
cw_t14    t14     vss 8f
cw_t15    t15     vss 8f

.ends vaslo_adc
