=====================================
Tail current follows VIN
=====================================

What was seen
   The first power-down testbench took the tail current's settled value
   from the run's last cycle, after the code-centre sweep. At tt_1v80_27 the
   tail current read 1 to 2 % off that value in cycles whose VIN differed,
   and the row read no wake-up at all (schematic core and a stand-in for the
   logic, plain ngspice, outside CI).

Cause
   The latches' kick reaches vbn through the tails' gate-drain capacitance,
   and its average, which the filter resistor turns into a shift of vbn,
   depends on where VIN sits against the taps. vbn moved from 717.4 mV with
   VIN at code 0 to 719.3 mV at code 15, about 3 % of tail current.

Fix
   The testbench holds VIN at code 11's centre from before power-down until
   three cycles after the first ready decision, reads the tail current only
   in those cycles, and takes its value before PD rises as the settled one.
   Then come tap 8 plus and minus 1 mV and the 16 code centres.
