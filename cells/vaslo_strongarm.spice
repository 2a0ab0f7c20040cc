* ----------------------------------------------------------------------------
* vaslo_strongarm.spice : clocked StrongARM latch
* ----------------------------------------------------------------------------
.subckt vaslo_strongarm inp inn ck outp outn vdd vss

* clocked tail
xmt  tail ck  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ fast first discharge

* input pair
xmi1 dn   inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ own offset under 15 mV
xmi2 dp   inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ own offset under 15 mV

* cross-coupled inverters
xmn1 outn outp dn  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regeneration gm
xmn2 outp outn dp  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regeneration gm
xmp1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the winning side
xmp2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the winning side

* reset switches
xrs1 outn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ precharge within the low phase
xrs2 outp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ precharge within the low phase
xrs3 dn   ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ precharge within the low phase
xrs4 dp   ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ precharge within the low phase

* estimated wire loads
cdn   dn   vss 1f
cdp   dp   vss 1f
ctail tail vss 1f
.ends vaslo_strongarm
