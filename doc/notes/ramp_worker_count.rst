=========================================
Ramp testbench running one part at a time
=========================================

What was seen
   The first ``make sim`` of the ramp in four parts printed "4 parts, 1 at
   a time", and its first part alone took 172 s, so the whole run would
   have taken longer than one unbroken ramp.

Cause
   The testbench took its worker count from ``nproc``. signoff sets
   ``OMP_NUM_THREADS=1`` for every command it runs, and ``nproc`` prints
   that value when the variable is set, whatever the machine has.

Fix
   The worker count is now the size of the process's CPU affinity, which
   is what ``nproc`` prints without that variable, and a unit test sets
   ``OMP_NUM_THREADS=1`` and expects the full count. The next ``make sim``
   ran the four parts at once in 190 s at tt_1v80_27 (whole-converter
   records, section 3).
