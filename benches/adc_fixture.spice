* ----------------------------------------------------------------------------
* adc_fixture.spice : sources and loads around vaslo_adc
* ----------------------------------------------------------------------------
* Included by the whole-converter testbenches. Each bench adds vin_src and
* the tm and sel sources.

.include $ROOT/cells/vaslo_slice.spice
.include $ROOT/cells/vaslo_adc.spice
.include $ROOT/build/logic/vaslo_logic.spice
.include $ROOT/build/layout/vaslo_core_references.spice

* supply, references through the core's wires, bias
vdd     vdd      0        {vdd}
vrh     vrh_src  0        {vrefh}
rrh     vrh_src  vrefh    {10 + rwire_vrefh}
vrl     vrl_src  0        {vrefl}
rrl     vrl_src  vrefl    {10 + rwire_vrefl}
ibias   vdd      ibias    dc 10u

* clock, reset
* CK rises at 20 ns and falls at 40 ns in every 40 ns period.
vck     ck_src   0        pulse(0 {vdd} 19.9n 200p 200p 19.8n 40n)
rck     ck_src   ck       50
vrst    rst_src  0        pwl(0 0 5n 0 5.2n {vdd})
rrst    rst_src  rst_n    50

* power-down, off unless a testbench alters vpd's wave
vpd     pd_src   0        pwl(0 0)
rpd     pd_src   pd       50

* input
rvin    vin_src  vin      1k

* converter
xadc vin vrefh vrefl ibias ck rst_n pd tm sel0 sel1 sel2 sel3 d0 d1 d2 d3 rdy vdd 0
+    vaslo_adc

* output loads: one kit buffer input and 20 fF of wire on each output
xld0 d0 0 0 vdd vdd dl0 sky130_fd_sc_hd__buf_2
xld1 d1 0 0 vdd vdd dl1 sky130_fd_sc_hd__buf_2
xld2 d2 0 0 vdd vdd dl2 sky130_fd_sc_hd__buf_2
xld3 d3 0 0 vdd vdd dl3 sky130_fd_sc_hd__buf_2
cld0 d0 0 20f
cld1 d1 0 20f
cld2 d2 0 20f
cld3 d3 0 20f
xldr rdy 0 0 vdd vdd dlr sky130_fd_sc_hd__buf_2
cldr rdy 0 20f
