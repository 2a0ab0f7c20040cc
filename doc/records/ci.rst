====================================
VASLO CI records
====================================

CI runs ``.ci/run`` in a clean clone, which builds the logic, the top-level
netlist and the layouts, runs pytest and then ``signoff run`` on each
configuration in ``signoff/`` (periphery, slice, vaslo). The budget is
200 CPU-minutes, user plus system time of ``.ci/run`` and everything it
starts, with an aim of 30 minutes of wall time on eight cores. Since commit
08c8bad ``.ci/run`` prints its own CPU time at the end (bash ``times``).

1. Runs
=======

The following table lists every timed run of ``.ci/run`` on a clean clone in
a fresh folder with an empty HOME, on this eight-core machine. The first
three rows come from the earlier records and closing notes.

=========  ==========  ==========  =========  ===================================
Commit     CPU (min)   Wall (min)  Exit       Verdicts
=========  ==========  ==========  =========  ===================================
first      107         15          0          first build, schematic only
49a589f    .           37          0          spec check 2212 s, loaded machine
6e2ed8c    .           32          0          spec check 1901 s
08c8bad    155.6       22.2        2          q_glitch read as a missing unit
                                              prefix; fixed by the bench's
                                              as_printed in 5749f25
3987006    149.3       20.8        0          periphery PASS, slice PASS,
                                              vaslo OPEN (only pending rows)
9c14844    147.4       20.8        0          the same verdicts
954e76f    157.9       22.8        0          the same verdicts; changes in
                                              documents, sizing and the
                                              pending list only
=========  ==========  ==========  =========  ===================================

The CPU minutes are 8864 s of user and 92 s of system time for 3987006,
8750 s and 95 s for 9c14844, and 9374 s and 98 s for 954e76f. The same
testbenches vary by about 7 % from run to run.

2. Where the time goes
======================

The following table sums the wall time of each testbench's runs in the run
of 9c14844, from the time stamps of its files. Every run is one ngspice
thread, so the sum is close to its CPU time.

==============================  ======  ===========
Testbench                       Runs    Time (s)
==============================  ======  ===========
ramp                            3       2486
inplace                         9       1951
offset (100 samples a corner)   303     1542
testmode                        3       917
convert                         3       727
seltiming                       3       654
power                           1       335
regen                           6       226
preamp                          5       2
==============================  ======  ===========

The rest (synthesis, the layouts, DRC, LVS, the extractions, the slice's and
the periphery's own rows, the two faults and pytest) takes about 3 minutes.

3. Room left
============

Between 42 and 52 CPU-minutes are left for the model's threshold search. A
whole-converter cycle costs about 7.4 s (convert, 33 cycles in 238 to 246 s),
so the planned search of about 110 cycles a corner costs about 14 minutes a
corner and 41 at three corners, which would leave 1 to 11 CPU-minutes. The
search will need its cycles counted against this before it lands, or
another testbench made cheaper.
