=====================================
Ladder taps slow after a VIN step
=====================================

What was seen
   In the whole converter with single 2 kOhm ladder segments, the convert
   testbench found tap 8 up to 0.99 mV (tt_1v80_27) and 1.45 mV
   (ss_1v62_m40) away from 1.1 V at the bench clock's rise after each 25 mV
   VIN step, against the 0.1 mV that the plan sets. In the second cycle at
   the same input the error was under 0.1 mV.

Cause
   A VIN step reaches every tap through the gate capacitance of 15 preamp
   pairs, and the ladder with its tap loads has a slowest mode of a few ns,
   so the kick had not died in the 20 ns between the VIN step at CK fall and
   the next decision. A trial with two strips a segment cut the error tenfold,
   as an exponential settling predicts.

Fix
   Each segment is now three 2 kOhm res_high_po strips in parallel, which
   costs 10 uW more in the ladder. The whole sign-off run of commit dc3fcd9
   gives tap-8 errors of 0.023, 0.045 and 0.013 mV at tt_1v80_27, ss_1v62_m40
   and ff_1v98_125 (schematic). The lower tap impedance raised the slice's
   systematic offset (see the note on kickback offset).
