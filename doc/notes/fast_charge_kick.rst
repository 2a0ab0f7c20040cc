=====================================
Fast-charge switch kicks the tails
=====================================

What was seen
   A 10 um lvt fast-charge switch brought the tails within 0.2 % in 8
   cycles, and then, as it opened, moved the tail current by 2 to 3.5 % at
   every corner, which the filter took about three cycles to remove. Slowing
   its gate edge to 5 and 15 ns changed nothing (bias and 15 preamp
   schematics, plain ngspice, outside CI).

Cause
   The channel charge and the gate overlap of the switch land on vbn, the
   side with 3.8 pF behind 20 kOhm, whatever the edge rate.

Fix
   The switch is 3 um, with a 1.5 um dummy on vbn driven by the inverted
   wake signal, which takes back the switch's charge. The kick fell to at
   most 0.46 % (ff), and the wake-up stayed at 7 cycles.
