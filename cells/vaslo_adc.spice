* ----------------------------------------------------------------------------
* vaslo_adc.spice : whole converter, typed out by vaslo_adc.py
* ----------------------------------------------------------------------------
* Generated file: edit cells/vaslo_adc.py and run `make netlist`.

.subckt vaslo_adc vin vrefh vrefl ibias ck rst_n pd tm sel0 sel1 sel2 sel3 d0 d1 d2 d3 rdy vdd vss

* analog core, drawn
xcore vin vrefh vrefl ibias ck pd wake ckd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss vaslo_core

* thermometer to code
xlogic t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tm sel0 sel1 sel2 sel3 ckd rst_n pd d0 d1 d2 d3 rdy wake vdd vss vaslo_logic

* estimated wire loads, core to logic
cw_ckd    ckd    vss 15f
cw_wake   wake   vss 15f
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
