==================================
Slow first inverter of the buffer
==================================

What was seen
   With a pfet_01v8_hvt 0.42/1 pull-up in the first buffer inverter, a
   scratch transient of the slice (schematic, with an ideal 50 Ohm clock, not
   kept in the repository) took 1.9 ns from latch clock to q at 1 mV
   overdrive at ss_1v62_m40, -40 C.

Cause
   The weak high-threshold pull-up that sets the low trip point charged the
   second inverter's gate slowly at 1.62 V and -40 C.

Fix
   The pull-up is now pfet_01v8 0.42/0.5 with an nfet_01v8_lvt 2/0.15
   pull-down. The trip stays at 0.5 to 0.58 V over the corners, below the
   latch's metastable common mode of 0.75 to 0.85 V, and the same transient
   gives 1.05 ns.
