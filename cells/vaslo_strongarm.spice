* ----------------------------------------------------------------------------
* vaslo_strongarm.spice : clocked StrongARM latch
* ----------------------------------------------------------------------------

.subckt vaslo_strongarm inp inn ck outp outn vdd vss

* ----------------------------------------------------------------------------
* Clocked tail
* ----------------------------------------------------------------------------
xmt  tail ck   vss  vss sky130_fd_pr__nfet_01v8     w=8    l=0.15 nf=4 ad=1.16   as=1.74   pd=9.16 ps=13.74  $ fast common-mode discharge

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
xmi1 dn   inp  tail vss sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58 ps=4.58   $ small gate, small kick into the preamp; latch sigma 18.7 mV at ff_1v98_125
xmi2 dp   inn  tail vss sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58 ps=4.58   $ small gate, small kick into the preamp; latch sigma 18.7 mV at ff_1v98_125

* ----------------------------------------------------------------------------
* Cross-coupled inverters
* ----------------------------------------------------------------------------
* Low-threshold devices keep tau near 30 ps at 1.62 V and -40 C, where the
* standard pair hangs close to its thresholds.
xmn1 outn outp dn   vss sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 nf=2 ad=0.435  as=0.87   pd=3.58 ps=7.16   $ least tau of the sized candidates
xmn2 outp outn dp   vss sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 nf=2 ad=0.435  as=0.87   pd=3.58 ps=7.16   $ least tau of the sized candidates
xmp1 outn outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=2 ad=0.29   as=0.58   pd=2.58 ps=5.16   $ shortest low-vth pfet
xmp2 outp outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=2 ad=0.29   as=0.58   pd=2.58 ps=5.16   $ shortest low-vth pfet

* ----------------------------------------------------------------------------
* Reset switches
* ----------------------------------------------------------------------------
xrs1 outn ck   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, precharge well within the low phase
xrs2 outp ck   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, precharge well within the low phase
xrs3 dn   ck   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, precharge well within the low phase
xrs4 dp   ck   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, precharge well within the low phase

.ends vaslo_strongarm
