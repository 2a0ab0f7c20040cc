* ----------------------------------------------------------------------------
* vaslo_srlatch.spice : latch output buffers and NAND SR latch
* ----------------------------------------------------------------------------

.subckt vaslo_srlatch inp inn q vdd vss

* ----------------------------------------------------------------------------
* First inverters
* ----------------------------------------------------------------------------
* These trip at 0.5 to 0.58 V, below the latch's metastable common mode (0.75
* to 0.85 V), so a buffer moves only once its latch side has resolved low.
xa1n ap inp vss vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ strong low-vth pull-down
xa1p ap inp vdd vdd sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up for the low trip
xa2n an inn vss vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ strong low-vth pull-down
xa2p an inn vdd vdd sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up for the low trip

* ----------------------------------------------------------------------------
* Second inverters
* ----------------------------------------------------------------------------
xb1n bp ap  vss vss sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ drives one NAND input
xb1p bp ap  vdd vdd sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ drives one NAND input
xb2n bn an  vss vss sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ drives one NAND input
xb2p bn an  vdd vdd sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ drives one NAND input

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* q = nand(bn, qb) sets on inn low; qb = nand(bp, q) clears on inp low. With
* both inputs high (latch in reset) the pair holds.
xs1p q  bn  vdd vdd sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum NAND2
xs2p q  qb  vdd vdd sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum NAND2
xs1n q  bn  s1  vss sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum NAND2
xs2n s1 qb  vss vss sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum NAND2
xr1p qb bp  vdd vdd sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum NAND2
xr2p qb q   vdd vdd sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum NAND2
xr1n qb bp  r1  vss sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum NAND2
xr2n r1 q   vss vss sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum NAND2

* ----------------------------------------------------------------------------
* Dummy load on qb
* ----------------------------------------------------------------------------
xd1n qd1 qb vss vss sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ one logic input as on q
xd1p qd1 qb vdd vdd sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ one logic input as on q
xd2n qd2 qb vss vss sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ one logic input as on q
xd2p qd2 qb vdd vdd sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ one logic input as on q

.ends vaslo_srlatch
