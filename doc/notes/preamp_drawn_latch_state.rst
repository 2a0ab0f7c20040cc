===================================
SR latch between states at DC
===================================

What was seen
   The first preamp_drawn testbench gave q at 0.44 to 0.50 of VDD in its
   operating point at ss_1v62_m40 (-40 and 125 C) and at ff_1v98_125,
   -40 C, although q had a nodeset at 0 V. Its own check stopped those
   runs before any figure.

Cause
   With the latch in reset both SR latch inputs are high, so the NAND pair
   keeps either state, and the operating point can settle on the point
   between them. A nodeset only starts the iteration.

Fix
   A source holds q at 0 V. The testbench checks that qb is high, so the
   latch holds 0 with the source carrying only leakage (0.41 uA at
   ff_1v98_125, 125 C). Every corner then gives its figures.
