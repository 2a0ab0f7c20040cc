* ----------------------------------------------------------------------------
* vaslo_ladder.spice : reference ladder, 16 poly segments
* ----------------------------------------------------------------------------

.subckt vaslo_ladder vrefh vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss

* ----------------------------------------------------------------------------
* Segments
* ----------------------------------------------------------------------------
* Tap8 sees 7.9 kOhm at tt and 9.4 kOhm with high R at 125 C. The 1.41 um
* width keeps each segment near 0.6 % sigma.
xr1  tap1   vrefl  vss sky130_fd_pr__res_high_po_1p41 l=7.4  $ 1.99 kOhm at tt
xr2  tap2   tap1   vss sky130_fd_pr__res_high_po_1p41 l=7.4  $ 1.99 kOhm at tt
xr3  tap3   tap2   vss sky130_fd_pr__res_high_po_1p41 l=7.4  $ 1.99 kOhm at tt
xr4  tap4   tap3   vss sky130_fd_pr__res_high_po_1p41 l=7.4  $ 1.99 kOhm at tt
xr5  tap5   tap4   vss sky130_fd_pr__res_high_po_1p41 l=7.4  $ 1.99 kOhm at tt
xr6  tap6   tap5   vss sky130_fd_pr__res_high_po_1p41 l=7.4  $ 1.99 kOhm at tt
xr7  tap7   tap6   vss sky130_fd_pr__res_high_po_1p41 l=7.4  $ 1.99 kOhm at tt
xr8  tap8   tap7   vss sky130_fd_pr__res_high_po_1p41 l=7.4  $ 1.99 kOhm at tt
xr9  tap9   tap8   vss sky130_fd_pr__res_high_po_1p41 l=7.4  $ 1.99 kOhm at tt
xr10 tap10  tap9   vss sky130_fd_pr__res_high_po_1p41 l=7.4  $ 1.99 kOhm at tt
xr11 tap11  tap10  vss sky130_fd_pr__res_high_po_1p41 l=7.4  $ 1.99 kOhm at tt
xr12 tap12  tap11  vss sky130_fd_pr__res_high_po_1p41 l=7.4  $ 1.99 kOhm at tt
xr13 tap13  tap12  vss sky130_fd_pr__res_high_po_1p41 l=7.4  $ 1.99 kOhm at tt
xr14 tap14  tap13  vss sky130_fd_pr__res_high_po_1p41 l=7.4  $ 1.99 kOhm at tt
xr15 tap15  tap14  vss sky130_fd_pr__res_high_po_1p41 l=7.4  $ 1.99 kOhm at tt
xr16 vrefh  tap15  vss sky130_fd_pr__res_high_po_1p41 l=7.4  $ 1.99 kOhm at tt

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Estimated route from each tap to its slice (about 100 um of met2), ideal
* capacitors until the top level is drawn.
cw1  tap1   vss 20f
cw2  tap2   vss 20f
cw3  tap3   vss 20f
cw4  tap4   vss 20f
cw5  tap5   vss 20f
cw6  tap6   vss 20f
cw7  tap7   vss 20f
cw8  tap8   vss 20f
cw9  tap9   vss 20f
cw10 tap10  vss 20f
cw11 tap11  vss 20f
cw12 tap12  vss 20f
cw13 tap13  vss 20f
cw14 tap14  vss 20f
cw15 tap15  vss 20f

.ends vaslo_ladder
