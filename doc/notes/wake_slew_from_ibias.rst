=====================================
Wake-up slewed from IBIAS alone
=====================================

What was seen
   The first power-down bias pulled vbn, the filter capacitor and the 90
   tail gates together to vss, and a switch across the filter resistor
   joined vbn to the diode while waking. The bias with 15 preamp
   schematics, PD falling at a CK rise, took 10 cycles to bring the tail
   current within 1 % at tt_1v80_27, against 21 without the switch (bias
   and preamp schematics, plain ngspice, outside CI).

Cause
   About 3.8 pF at vbn had to be charged by about 0.7 V from IBIAS's 10 uA
   alone, which takes some 230 ns before the diode conducts at all.

Fix
   A hold switch (xhold) now cuts the filter capacitor off from the tail
   gates in power-down. IBIAS keeps flowing in the diode, so the capacitor
   stays at the diode's voltage, and on waking it gives the gates most of
   their charge. The same run then took 7 cycles at tt_1v80_27 and
   ff_1v98_125, and 11 at ss_1v62_m40 until the switches became lvt devices
   (note on the bias switches at ss). The datasheet states that IBIAS must
   keep flowing in power-down.
