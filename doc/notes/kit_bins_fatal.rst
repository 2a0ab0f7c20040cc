==================================
Kit model bins that stop ngspice
==================================

What was seen
   ngspice stopped with a BSIM4 fatal parameter check for an
   nfet_01v8_lvt w=2 l=0.2 nf=2 device at the ff_mm section, and with
   negative Dsub and Pclm for a pfet_01v8_hvt w=0.42 l=0.5 device at ss.

Cause
   Those width and length bins of the kit's models carry invalid parameters at
   those corners.

Fix
   Neither size is used. The latch nfet_01v8_lvt keeps l=0.15 and the buffer
   pull-up is a pfet_01v8, whose 0.42/0.5 bin runs at every corner.
