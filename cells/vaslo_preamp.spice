* ----------------------------------------------------------------------------
* vaslo_preamp.spice : resistively loaded input preamp
* ----------------------------------------------------------------------------

.subckt vaslo_preamp vin vref outp outn vbn vdd vss

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
xm1 outn vin  tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8  as=7.25 pd=42.32 ps=52.9  $ gm/ID 17.5 at ff_1v98_125, 20 um2 for offset
xm2 outp vref tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8  as=7.25 pd=42.32 ps=52.9  $ gm/ID 17.5 at ff_1v98_125, 20 um2 for offset

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Each load is two strips in series, as drawn, so that the kit's end
* resistance of 409 Ohm a strip is counted twice. One load is 15.42 kOhm at
* tt and 27 C, 3.5 % above a single strip of the same total length.
xr1a vdd   joinn vss   sky130_fd_pr__res_high_po_0p69 l=15.25  $ 7.71 kOhm at tt
xr1b joinn outn  vss   sky130_fd_pr__res_high_po_0p69 l=15.25  $ 7.71 kOhm at tt
xr2a vdd   joinp vss   sky130_fd_pr__res_high_po_0p69 l=15.25  $ 7.71 kOhm at tt
xr2b joinp outp  vss   sky130_fd_pr__res_high_po_0p69 l=15.25  $ 7.71 kOhm at tt

* ----------------------------------------------------------------------------
* Output capacitors
* ----------------------------------------------------------------------------
* These divide the latch's kick on the outputs, which the pair carries on to
* VIN and the tap. With 25 fF each the outputs still settle from a full-scale
* step well within the 20 ns reset phase.
xc1 outn vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4  $ 25 fF
xc2 outp vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4  $ 25 fF

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
xt1 tail vbn  vss vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias mirror unit, 10 uA
xt2 tail vbn  vss vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias mirror unit, 10 uA
xt3 tail vbn  vss vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias mirror unit, 10 uA
xt4 tail vbn  vss vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias mirror unit, 10 uA
xt5 tail vbn  vss vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias mirror unit, 10 uA
xt6 tail vbn  vss vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias mirror unit, 10 uA

.ends vaslo_preamp
