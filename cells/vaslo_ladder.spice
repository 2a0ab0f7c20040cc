* ----------------------------------------------------------------------------
* vaslo_ladder.spice : reference ladder, 16 poly segments
* ----------------------------------------------------------------------------

.subckt vaslo_ladder vrefh vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss

* ----------------------------------------------------------------------------
* Segments
* ----------------------------------------------------------------------------
* Three 2.5 um strips a segment keep the ladder's slowest mode near 1 ns,
* so the kick of a VIN step through 15 preamp gates dies within the 20 ns
* before the next decision. With single 2 kOhm segments tap 8 was still 1 mV
* off after a 25 mV step, with three 7.4 um strips a 100 mV step left
* 0.2 mV on tap 8 at ss_1v62_m40, and with three 3.7 um strips 0.27 mV of
* hysteresis showed at tap 8 with fast devices, high poly resistance and
* 125 C. Each 1.41 um strip holds near 1 % sigma.
xr1a tap1   vrefl  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr1b tap1   vrefl  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr1c tap1   vrefl  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr2a tap2   tap1   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr2b tap2   tap1   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr2c tap2   tap1   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr3a tap3   tap2   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr3b tap3   tap2   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr3c tap3   tap2   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr4a tap4   tap3   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr4b tap4   tap3   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr4c tap4   tap3   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr5a tap5   tap4   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr5b tap5   tap4   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr5c tap5   tap4   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr6a tap6   tap5   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr6b tap6   tap5   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr6c tap6   tap5   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr7a tap7   tap6   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr7b tap7   tap6   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr7c tap7   tap6   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr8a tap8   tap7   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr8b tap8   tap7   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr8c tap8   tap7   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr9a tap9   tap8   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr9b tap9   tap8   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr9c tap9   tap8   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr10a tap10  tap9   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr10b tap10  tap9   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr10c tap10  tap9   vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr11a tap11  tap10  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr11b tap11  tap10  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr11c tap11  tap10  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr12a tap12  tap11  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr12b tap12  tap11  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr12c tap12  tap11  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr13a tap13  tap12  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr13b tap13  tap12  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr13c tap13  tap12  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr14a tap14  tap13  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr14b tap14  tap13  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr14c tap14  tap13  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr15a tap15  tap14  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr15b tap15  tap14  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr15c tap15  tap14  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr16a vrefh  tap15  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr16b vrefh  tap15  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt
xr16c vrefh  tap15  vss sky130_fd_pr__res_high_po_1p41 l=2.5  $ three in parallel, about 0.29 kOhm at tt

.ends vaslo_ladder
