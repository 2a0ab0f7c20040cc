==================================
Kit model bins that stop ngspice
==================================

What was seen
   ngspice stopped with a BSIM4 fatal parameter check for an nfet_01v8_lvt
   w=2 l=0.2 nf=2 device at the ff section, with negative Dsub and Pclm for a
   pfet_01v8_hvt w=0.42 l=0.5 device at ss, and with "u0 is not positive" for
   the clock driver's nfet_01v8 w=6 l=0.15 nf=2 (3 um fingers) at ff at -40,
   27 and 125 C, which voided every testbench at ff_1v98_125 that holds the
   clock driver.

Cause
   Those width and length bins of the kit's models carry invalid parameters at
   those corners.

Fix
   None of these sizes is used. The latch nfet_01v8_lvt keeps l=0.15, the
   buffer pull-up is a pfet_01v8, whose 0.42/0.5 bin runs at every corner, and
   the clock driver's third stage is nfet_01v8 w=8 nf=2 (4 um fingers), which
   runs at tt, ss and ff.
