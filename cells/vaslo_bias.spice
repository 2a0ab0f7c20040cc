* ----------------------------------------------------------------------------
* vaslo_bias.spice : preamp tail bias, diode and vbn filter
* ----------------------------------------------------------------------------

.subckt vaslo_bias ibias vbn vdd vss

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
xdiode   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the tail unit: 10 uA in, six units a tail

* ----------------------------------------------------------------------------
* vbn filter
* ----------------------------------------------------------------------------
* The resistor carries no DC current. With the capacitor it keeps the clock
* kickback of 15 tails off the diode node.
xrfilter ibias vbn vss sky130_fd_pr__res_high_po_1p41 l=85  $ about 20 kOhm, 36 ns with the capacitor
xcfilter vbn   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.8 pF, near the 90 tail gates' own

.ends vaslo_bias
