* ----------------------------------------------------------------------------
* vaslo_bias.spice : preamp tail bias, vbn filter and power-down
* ----------------------------------------------------------------------------

.subckt vaslo_bias ibias vbn pd wake vdd vss

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
xdiode   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the tail unit: 10 uA in, six units a tail

* ----------------------------------------------------------------------------
* vbn filter
* ----------------------------------------------------------------------------
* The resistor carries no DC current. With the capacitor it keeps the clock
* kickback of 15 tails off the diode node.
xrfilter ibias vcap vss sky130_fd_pr__res_high_po_1p41 l=85  $ about 20 kOhm, 36 ns with the capacitor
xcfilter vcap  vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.8 pF, near the 90 tail gates' own

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* In power-down the tail gates are pulled to vss while the filter capacitor,
* cut off from them, stays at the diode's voltage, because IBIAS keeps
* flowing in the diode. On waking it shares that charge with the gates.
xpdn     pdb pd   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum
xpdp     pdb pd   vdd vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static, minimum
xhold    vcap pdb vbn vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt: the body effect at 0.77 V leaves an nfet_01v8 almost off at ss, 1.62 V
xoff     vbn  pd  vss vss sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties 2 pF of gates in about 30 ns; long for low leakage onto vbn

* ----------------------------------------------------------------------------
* Fast charge while waking
* ----------------------------------------------------------------------------
* The switch joins vbn to the diode node past the filter resistor until the
* logic raises RDY, so IBIAS charges the gates directly and the diode's own
* 1/gm, not 20 kOhm, sets the settling. The dummy, half its width, takes
* back the charge that the switch leaves on vbn as it opens.
xwaken   wakeb wake  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum
xwakep   wakeb wake  vdd vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static, minimum
xfast    ibias wake  vbn vss sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 8 cycles to 0.4 % at every corner; 10 um leaves 2 % as it opens
xdummy   vbn   wakeb vbn vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ half the switch: its channel charge cancels the switch's

.ends vaslo_bias
