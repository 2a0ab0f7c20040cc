=============================================
SEL timing testbench's early SEL edges
=============================================

What was seen
   Reading the seltiming testbench once more, its comment said that each SEL
   edge starts 100 ps before the clock edge it goes with, but the
   piecewise-linear points held each level only until 300 ps before it. The
   SEL edges were centred 200 ps early. In the run that changes SEL at CK
   fall, SEL therefore led CK fall by 200 ps, the whole lead that
   ff_1v98_125 allows, and not by zero as the records said.

Cause
   Each cycle's level was written from the start of its own edge to 200 ps
   before the start of the next one, so every edge began one edge time
   early.

Fix
   Each level now holds from the end of its own edge to the start of the
   next, as in the testmode testbench. The same reads, SEL leads and clock
   lags within 1 ps as before came out at tt_1v80_27, ss_1v62_m40 and
   ff_1v98_125, with ``signoff sim signoff/vaslo.toml seltiming``.
