=====================================
CI over its CPU budget with the core
=====================================

What was seen
   The first ``.ci/run`` with every whole-converter testbench on the
   drawn core (clean clone of commit 34664c0) took 213.7 CPU-minutes
   (211.7 user, 2.1 system) and 31.4 minutes of wall time, over the
   200-minute budget, while the flow had stopped early.

Cause
   Four changes added up. The core's wiring made every whole-converter
   transient about 12 % slower. The SEL timing testbench moved from the
   clock driver and logic to the whole converter for all of its 50 cycles,
   about 26 CPU-minutes over the three corners against 11. The core's own
   row bisected comparators 1, 8 and 15 at all three corners. The convert,
   testmode and power testbenches kept every node of the flat core and
   logic at every time point.

Fix
   The convert, testmode and power testbenches save only the nodes they
   read, which took convert at tt_1v80_27 from 4.5 to 3.3 CPU-minutes and
   testmode and power to about 3.6 and 4.0. SEL changing at CK rise, the
   row's case, stays on the whole converter (11 cycles, 2.0 CPU-minutes at
   tt_1v80_27). SEL changing at CK fall and SEL's lead before it are read
   by the sellead testbench on the clock driver and the logic with the
   core's extracted ckl load (2.0 CPU-minutes), and the reads at CK fall
   became an own row. The core's row runs at the typical corner, because
   the converter's configuration judges the drawn core at every corner.
   The figures are ``signoff sim`` runs at tt_1v80_27 on commit 3420a85.
