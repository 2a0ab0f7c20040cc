* ----------------------------------------------------------------------------
* vaslo_clkdrv.spice : latch and logic clock buffers
* ----------------------------------------------------------------------------

.subckt vaslo_clkdrv ck pd ckl ckd vdd vss

* ----------------------------------------------------------------------------
* Shared input stages
* ----------------------------------------------------------------------------
* The first stage is a NAND of CK and not PD, so both clocks stop low in
* power-down: the latches stay in reset and the register holds.
xn0 pdb  pd   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum
xp0 pdb  pd   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static, minimum
xn1 ckb1 ck   nand vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18  $ two in series: twice the inverter's 0.65 um; ck next to the output
xn7 nand pdb  vss  vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18  $ two in series: twice the inverter's 0.65 um
xp1 ckb1 ck   vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as the inverter's, balanced edges
xp7 ckb1 pdb  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ holds ckb1 high in power-down
xn2 ck2  ckb1 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fanout of 3 from the first stage
xp2 ck2  ckb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5  l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58  $ fanout of 3 from the first stage

* ----------------------------------------------------------------------------
* Latch clock, 15 slices
* ----------------------------------------------------------------------------
xn3 cklb ck2  vss vss sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ fanout of 4 into the last stage; the 3 um finger bin fails at ff
xp3 cklb ck2  vdd vdd sky130_fd_pr__pfet_01v8 w=18   l=0.15 nf=2 ad=2.61 as=5.22 pd=18.6 ps=37.2  $ strong pull-up for the last stage's fall
xn4 ckl  cklb vss vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 nf=4 ad=2.90 as=4.35 pd=23.2 ps=34.8  $ ckl fall 112 ps on the core's ckl net at ss, 125 C
xp4 ckl  cklb vdd vdd sky130_fd_pr__pfet_01v8 w=64   l=0.15 nf=8 ad=9.28 as=11.6 pd=70.3 ps=87.9  $ ckl rise 121 ps on the core's ckl net at ss, -40 C

* ----------------------------------------------------------------------------
* Logic clock
* ----------------------------------------------------------------------------
xn5 ckdb ck2  vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light branch off ck2
xp5 ckdb ck2  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ light branch off ck2
xn6 ckd  ckdb vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 60 fF of flip-flop clock pins and wire
xp6 ckd  ckdb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5  l=0.15 ad=2.18 as=2.18 pd=15.6 ps=15.6  $ 60 fF of flip-flop clock pins and wire

.ends vaslo_clkdrv
