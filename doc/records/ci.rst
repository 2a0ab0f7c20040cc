====================================
VASLO CI records
====================================

CI runs ``.ci/run`` in a clean clone, which builds the logic, the top-level
netlist and the layouts, runs pytest and then ``signoff run`` on each
configuration in ``signoff/`` (periphery, slice, vaslo), and since 7547bea
``make probe`` and ``make datasheet`` on that run. The budget is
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
7547bea    170.4       35.9        0          periphery PASS, slice PASS,
                                              vaslo PASS (28 rows, 3 faults
                                              caught); model, logic and flow
                                              landed
94de29f    166.9       35.0        0          the same verdicts; changes in
                                              documents only
9b3939d    173.6       37.5        0          the same verdicts; the model
                                              testbench's period as one
                                              constant, an unused field gone
=========  ==========  ==========  =========  ===================================

The CPU minutes are 8864 s of user and 92 s of system time for 3987006,
8750 s and 95 s for 9c14844, 9374 s and 98 s for 954e76f, 10107 s and
116 s for 7547bea, 9901 s and 115 s for 94de29f, and 10294 s and 125 s for
9b3939d. The same testbenches vary by about 7 % from run to run.
The run of 7547bea took 35.9 minutes of wall time, over the 30-minute aim,
because the model testbench's threshold search at each corner (about 14
minutes) and then the fault of the reversed taps (about 10 minutes) each
hold one long whole-converter transient.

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

3. The run of 7547bea
=====================

The following table sums the wall time of each testbench's runs in the run
of 7547bea, from the time stamps of its files. The model testbench runs up
to three ngspice processes at once in each run, so its CPU time is larger
than its wall time, about 16 CPU-minutes a corner in a timed run at
tt_1v80_27 (``signoff sim``, 16.3 minutes of user time, 11.9 of wall).

==============================  ======  ===========
Testbench                       Runs    Time (s)
==============================  ======  ===========
ramp                            3       2680
model (wall)                    3       2550
offset (100 samples a corner)   303     1040
testmode                        3       885
seltiming                       3       701
convert                         3       696
power                           1       380
regen                           6       197
flow                            1       134
preamp, noise, logic            9       6
faults (three)                  .       630
==============================  ======  ===========

The in-place testbench (1951 s at taps 1, 8 and 15 in the run of 9c14844)
left CI when the model testbench's search came to judge all 15
comparators in place. The offset testbench's mismatch samples now seek only
the trip after a 0, which took its 303 runs from 1542 s to 1040 s. The
fault of the reversed taps reruns the model testbench at the typical corner
alone. About 30 CPU-minutes are left within the 200-minute budget.
