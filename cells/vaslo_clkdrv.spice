* ----------------------------------------------------------------------------
* vaslo_clkdrv.spice : latch and logic clock buffers
* ----------------------------------------------------------------------------

.subckt vaslo_clkdrv ck ckl ckd vdd vss

* ----------------------------------------------------------------------------
* Shared input stages
* ----------------------------------------------------------------------------
* Small first stage to keep the load on the bench clock near 4 fF.
xn1 ckb1 ck   vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 ckb1 ck   vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn2 ck2  ckb1 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xp2 ck2  ckb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5  l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58

* ----------------------------------------------------------------------------
* Latch clock, 15 slices
* ----------------------------------------------------------------------------
* The last stage is sized for a 150 ps edge into 0.4 pF at ss, 1.62 V, -40 C.
xn3 cklb ck2  vss vss sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=2
xp3 cklb ck2  vdd vdd sky130_fd_pr__pfet_01v8 w=18   l=0.15 ad=2.61 as=2.61 pd=19.2 ps=19.2 nf=2
xn4 ckl  cklb vss vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=2.90 as=2.90 pd=21.2 ps=21.2 nf=4
xp4 ckl  cklb vdd vdd sky130_fd_pr__pfet_01v8 w=64   l=0.15 ad=9.28 as=9.28 pd=66.6 ps=66.6 nf=8

* ----------------------------------------------------------------------------
* Logic clock
* ----------------------------------------------------------------------------
xn5 ckdb ck2  vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 ckdb ck2  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xn6 ckd  ckdb vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp6 ckd  ckdb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5  l=0.15 ad=2.18 as=2.18 pd=15.6 ps=15.6

.ends vaslo_clkdrv
