=======================================
Kickback offset with unequal sources
=======================================

What was seen
   A scratch transient of one slice (schematic, not kept in the repository)
   with VIN through 1 kOhm and vref through 10 Ohm tripped at -0.9 mV at
   tt_1v80_27 and -1.9 mV at ff_1v98_125. With 10 Ohm on both inputs the
   trip moved to within 0.25 mV of zero.

Cause
   When ckl rises, the StrongARM input pair pulls both preamp outputs down by
   about 200 mV. The pair's gate-drain capacitance carries this common-mode
   step to its gates, and only the input with the higher source impedance
   moves, which the preamp then sees as a differential input.

Fix
   None in the cells. A clocked dummy capacitor on each latch input that was
   meant to cancel the step moved the trip to -2.1 to -2.4 mV at ff_1v98_125
   and was removed. The offset testbench, whose vref comes from a ladder tap,
   reads -0.14 mV at tt_1v80_27 and -0.49 mV at ff_1v98_125 (schematic,
   ``signoff sim signoff/vaslo.toml offset --corner tt_1v80_27,ff_1v98_125
   --samples 0 -j 1``). A testbench that feeds the two inputs through unequal
   impedances will read this offset.

   With the three-strip ladder segments (see the note on ladder settling)
   the same testbench reads -0.45 mV at tt_1v80_27 and -1.11 mV at
   ff_1v98_125 (schematic, whole sign-off run of commit dc3fcd9). The tap
   impedance fell from 7.9 to 2.6 kOhm and the offset still grew, so what
   is left of each input's kick when the latch decides sets this offset, not
   the ratio of the source impedances alone.
