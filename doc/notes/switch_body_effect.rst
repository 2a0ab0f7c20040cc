=====================================
Bias switches nearly off at ss
=====================================

What was seen
   With an nfet_01v8 fast-charge switch of 2 um the tail current settled
   with a time constant of about 80 ns at ss_1v62_m40, twice the tt_1v80_27
   figure, and the wake-up took 11 cycles there against 7 at tt_1v80_27
   (bias and 15 preamp schematics, plain ngspice, outside CI).

Cause
   Both sides of the switch sit at vbn, 0.77 V at ss_1v62_m40, so its gate
   overdrive from 1.62 V is about 0.85 V less a threshold raised by the body
   effect to about 0.8 V. The switch was barely on.

Fix
   The hold and fast-charge switches are nfet_01v8_lvt. The 3 um fast-charge
   switch then settles the tails about as fast at ss_1v62_m40 as at
   tt_1v80_27.
