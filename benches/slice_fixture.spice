* ----------------------------------------------------------------------------
* slice_fixture.spice : sources and neighbours around one slice
* ----------------------------------------------------------------------------
* Included by the one-slice testbenches, which add the source of vin_src.

.include $ROOT/cells/vaslo_slice.spice
.include $ROOT/cells/vaslo_ladder.spice
.include $ROOT/cells/vaslo_bias.spice
.include $ROOT/cells/vaslo_clkdrv.spice
.include $ROOT/build/layout/vaslo_core_references.spice

* ----------------------------------------------------------------------------
* Supply, references through the core's wires, bias
* ----------------------------------------------------------------------------
vdd     vdd      0        {vdd}
vrh     vrh_src  0        {vrefh}
rrh     vrh_src  vrefh    {10 + rwire_vrefh}
vrl     vrl_src  0        {vrefl}
rrl     vrl_src  vrefl    {10 + rwire_vrefl}
ibias   vdd      ibias    dc 10u

xladder vrefh vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+       tap12 tap13 tap14 tap15 0 vaslo_ladder
xbias   ibias vbn 0 0 vdd 0 vaslo_bias

* the top's estimated routes of tap 8 and vbn
cwtap   tap8     0        20f
cwvbn   vbn      0        100f

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* CK rises at 2 ns and 42 ns. cothers stands for 14 of the 15 slices' share
* of the core's ckl net, whose rise matches a lumped 400 fF (clkedge
* testbench of the core configuration at tt_1v80_27, 377 to 426 fF over the
* corners), and cckd for the logic's clock pins and wire.
vck     ck_src   0        pulse(0 {vdd} 2n 200p 200p 19.8n 40n)
rck     ck_src   ck       50
xclock  ck 0 ckl ckd vdd 0 vaslo_clkdrv
cothers ckl      0        373f
cckd    ckd      0        60f

* ----------------------------------------------------------------------------
* Slice and its load
* ----------------------------------------------------------------------------
rvin    vin_src  vin      1k
xslice  vin tap8 ckl vbn q vdd 0 vaslo_slice
xload1  q vdd 0 0 vdd vdd load1 sky130_fd_sc_hd__xnor2_1
xload2  q vdd 0 0 vdd vdd load2 sky130_fd_sc_hd__nand2_1
cwire   q        0        2f

.csparam vsupply = {vdd}
.csparam vcentre = {(vrefl+vrefh)/2}

