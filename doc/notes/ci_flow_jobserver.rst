=====================================
Flow stopped under a parallel make
=====================================

What was seen
   The first ``.ci/run`` with the configurations signed off side by side
   (clean clone of commit 34664c0) ended with exit 2: the flow testbench
   printed no slack, because the stock flow stopped at its floorplan with
   "No rule to make target ... 2_1_floorplan.sdc".

Cause
   ``make test`` runs the four ``signoff run`` commands as targets of one
   ``make -k -j 4``. Its MAKEFLAGS, with the job server and -k, reached the
   flow script's own ``make`` of the stock flow through signoff, and that
   Makefile is not written to run its stages in parallel.

Fix
   Each ``signoff run`` starts with MAKEFLAGS, MFLAGS and MAKELEVEL removed
   from its environment, so the flow's make runs as it does when called
   alone. The flow then ran to its routed layout in the next CI run.
