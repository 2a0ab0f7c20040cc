====================================
VASLO CI records
====================================

CI runs ``.ci/run`` in a clean clone, which builds the logic, the top-level
netlist and the layouts, runs pytest and then ``signoff run`` on each
configuration in ``signoff/`` (core since 34664c0, periphery, slice,
vaslo), and since 7547bea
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
34664c0    213.7       31.4        2          drawn core; core, periphery,
                                              slice PASS; vaslo FAIL: the
                                              flow stopped under make's job
                                              server (note), and CPU over
                                              the budget (note)
3420a85    187.0       30.1        0          core PASS, periphery PASS,
                                              slice PASS, vaslo PASS (30
                                              rows, 3 faults caught)
0458de0    206.9       32.9        0          the same verdicts; the model
                                              testbench listed first (see
                                              section 4)
0403f6b    186.7       31.5        0          core PASS, periphery PASS,
                                              slice PASS, vaslo PASS (30
                                              rows, 3 faults caught)
1e295f9    181.5       28.8        0          the same verdicts; changes in
                                              documents only since 0403f6b
=========  ==========  ==========  =========  ===================================

Since 34664c0 the configurations are signed off side by side (core,
periphery, slice and vaslo), and the runs from it on include the
configuration of the drawn core. Their CPU minutes are 12700 s of user and
124 s of system time for 34664c0, 11101 s and 120 s for 3420a85, 12298 s
and 115 s for 0458de0, 11092 s and 106 s for 0403f6b, and 10780 s and
111 s for 1e295f9. The last two runs hold the same testbenches: they stay
within the 200-minute budget and took 31.5 and 28.8 minutes of wall time
against the 30-minute aim, which they meet only narrowly, because the three
transistor searches of the model testbench start about 12 minutes into the
spec check and each runs as one process for 12 to 14 minutes. The CPU minutes of the
earlier runs are 8864 s of user and 92 s of system time for 3987006,
8750 s and 95 s for 9c14844, 9374 s and 98 s for 954e76f, 10107 s and
116 s for 7547bea, 9901 s and 115 s for 94de29f, and 10294 s and 125 s for
9b3939d. The same testbenches vary by about 7 % from run to run, and by 11 % between
the runs of 3420a85 and 0458de0, which differ only in the order of the
testbenches in the configuration.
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

4. The runs with the drawn core
===============================

Every whole-converter testbench holds the drawn core from 34664c0 on, and
its wiring makes each of their transients about 12 % slower (convert at
tt_1v80_27 took 4.5 CPU-minutes on the core against about 4 before). The run
of 34664c0 went over the budget: the SEL timing testbench on the whole
converter took about 26 CPU-minutes, the core's own row ran at three
corners, and the convert, testmode and power testbenches saved every node of
the flat core and logic (note on CI's CPU with the drawn core). The run of
3420a85 took 187.0 CPU-minutes and 30.1 minutes of wall time. In it the
model testbenches' transistor searches started 11.7 minutes after
``.ci/run`` and set the end of the spec check. With the model testbench
listed first in the configuration (0458de0) they started 12.5 minutes
after ``.ci/run`` all the same, and the run took 206.9 CPU-minutes and 32.9
minutes, so the order of 3420a85 came back in 0403f6b. There the ramp's
parts also run two at a time in the sign-off, against four for ``make
sim``, so that fewer processes than before share the cores while the
other testbenches run.

The following table gives single testbench runs at tt_1v80_27 by ``signoff
sim`` on commit 3420a85, user time, with four other runs beside each.

==============================  ===============
Testbench                       CPU (min)
==============================  ===============
convert                         3.3
testmode                        3.6
power                           4.0
seltiming (SEL at CK rise)      2.0
sellead (SEL at CK fall, lead)  2.0
==============================  ===============

The core's own configuration took 475 s for its row at tt_1v80_27 in the run
of 3420a85, beside the other three. The tap-order fault now stops its model
testbench after about 3 minutes, once the in-place block run met its error,
where it ran the whole search for about 10 minutes before.

5. Testbench profile at tt_1v80_27
==================================

The reads with SEL changing at CK rise now run in the test-mode testbench's
own transient, and the seltiming testbench left the configuration in
0450a53. Six cycles were added to the 31 of the test-mode stimulus. After
comparators 4, 8 and 12 two of them hold VIN at the centre of code k - 1
and read comparators k - 1 and k + 2. Over these two cycles and the next,
SEL changes at every CK rise and the right bit alternates, and a register
that took the comparator of the cycle before would read wrong. These nine
reads give the own row testmode_sel_at_rise. The reads at each tap plus and
minus 6.25 mV keep their order, so each still follows the opposite decision
of its own comparator. The tap-order fault was aimed at a typical-only copy
of the test-mode row for the runs below, in which only comparator 8 reads
right, and later at the core's own row core_decisions (section 6).

The following table compares the test-mode testbenches and the two targets
of the tap-order fault at tt_1v80_27, each run by ``signoff sim``, in user
plus system CPU time and wall time. The first run with the rise reads used
the deck of 0450a53 before its comments were reworded, and the second ran
under a heavier load on the machine.

=================================  ========  ======  ========  ========
Testbench                          Commit    Cycles  CPU (s)   Wall (s)
=================================  ========  ======  ========  ========
testmode, before                   22b8f44   33.5    363       365
seltiming                          22b8f44   11      200       202
testmode, with the rise reads      0450a53   39.5    437       439
testmode, with the rise reads      ce689a4   39.5    497       503
model, tap-order fault (before)    ce689a4   .       731       315
testmode, tap-order fault (now)    ce689a4   39.5    415       417
=================================  ========  ======  ========  ========

The cycle counts include the 100 ns run that reads the tap voltages. The
model testbench on the patched core stopped its transistor search once the
in-place block run met its error, after its block runs had used up to three
processes at once.

The following table gives every testbench of CI at tt_1v80_27, timed with
``/usr/bin/time`` around ``signoff sim`` on commit ce689a4 (convert on
0789315, which holds the same testbenches). The runs shared the eight cores
with the work of other branches, at a load average of 3 to 8, with at most
two of them at once, except the model testbench, which ran alone. Each time
includes the 15 to 20 s in which ``signoff sim`` extracts the drawn blocks
and the kit cells, which a whole run does once for each configuration. The
last column gives the runs that one CI run holds.

=====================  =============  =====================  ========  ========  ======
Testbench              Configuration  Runs timed             CPU (s)   Wall (s)  In CI
=====================  =============  =====================  ========  ========  ======
convert                vaslo          1                      356       357       3
ramp                   vaslo          4 parts, 2 at a time   1311      671       3
testmode               vaslo          1                      497       503       4
power                  vaslo          1                      456       459       1
sellead                vaslo          1                      264       265       3
offset, nominal        vaslo          1                      16        17        3
offset, one sample     vaslo          10, after the nominal  4.9       .         300
regen                  vaslo          2 (-40 and 125 C)      139       74        6
preamp                 vaslo          3 (27, -40, 125 C)     3         3         4 or 5
noise                  vaslo          1                      2         2         3
tails                  vaslo          1                      2         2         3
model                  vaslo          1                      1695      1286      3
tapoffsets             core           1                      320       323       1
clkedge                periphery      2 (-40 and 125 C)      4         4         6
make all, clean        .              .                      3.5       2.8       1
flow                   .              ``bash flow/run.sh``   155       112       1
=====================  =============  =====================  ========  ========  ======

The offset sample is the difference between a run of the nominal and ten
samples (64 s) and one of the nominal alone, over ten. In the model
testbench the transistor search ran as one process for 21 minutes (77
cycles), and beside it the in-place block run took 4.8 minutes, regen one
minute and each of the ten offset samples about 6 s. The whole-converter
transients took 10 to 13 s of CPU time a cycle (convert 10.2, ramp 9.9,
power 10.2, testmode 11.1 and 12.6), and the search 16 s with its 0.2 ns
largest step.

6. Runs on the second machine
=============================

The runs of this section were made on another eight-core machine, on which
the same commit takes about 1.45 times the CPU time of the machine of
section 1, so each is set beside a run of 00dcfca made there. Each ran
``.ci/run`` in a clean clone in a fresh folder with an empty HOME. The runs
of be574d4 and afb3737 ran in a bare virtual environment holding only NumPy,
in which make installed the rest from requirements.txt, with the shared
documents read-only beside the clone.

=========  ==========  ==========  =========  ===================================
Commit     CPU (min)   Wall (min)  Exit       Verdicts
=========  ==========  ==========  =========  ===================================
00dcfca    280.6       46.8        0          core, periphery, slice, vaslo
                                              PASS; the last commit before
                                              the repairs of the drawn core
be574d4    306.0       50.7        2          core, slice, vaslo PASS (3 faults
                                              caught); periphery FAIL: its new
                                              own row tap_shift had no reason
                                              written beside it (fixed)
afb3737    269.5       39.6        0          core, periphery, slice, vaslo
                                              PASS (vaslo 30 rows and 2
                                              faults, core 3 rows and 2
                                              faults); run F
733b0b7    269.5       40.2        0          the same verdicts and figures;
                                              changes in documents only
                                              since afb3737
=========  ==========  ==========  =========  ===================================

The CPU minutes are 16725 s of user and 110 s of system time for 00dcfca,
18193 s and 169 s for be574d4, 16028 s and 140 s for afb3737, and 16009 s
and 158 s for 733b0b7. Against
00dcfca, afb3737 took 4 % less CPU time and 15 % less wall time. The aim
for this state of the converter, 160 CPU-minutes and 25 minutes on the
machine of section 1 (0.83 and 0.80 of 00dcfca's 193.0 and 31.1 there),
stands at about 232 CPU-minutes and 37.6 minutes here: the wall time is
within 2 minutes of it and the CPU time 37 minutes over it. On this machine
every run of this section, 00dcfca's too, is also over the budget of 200
CPU-minutes and the aim of 30 minutes of wall time; scaled to the machine of
section 1, afb3737 stands at about 185 CPU-minutes and 26 minutes.

Between 00dcfca and afb3737 the testbenches gained the flow's final netlist
in every whole-converter testbench (84 cells and 900 transistors against
Yosys's 60 and 680, about 15 % more CPU time a cycle), the ckl edge rows on
the extracted core at six corner and temperature points, and six cycles of
the test-mode transient. The following attempts took time out, each timed
on single testbenches at tt_1v80_27 and recorded in the section or record
named:

- the reads with SEL changing at CK rise in the test-mode transient, the
  seltiming testbench out of CI, and the tap-order fault aimed at the
  core's one-run row core_decisions in place of a model testbench run
  (section 5, model records, section 6);
- threshold searches from 0.8 mV brackets in four halvings at the 0.5 ns
  largest step, and the SEL-lead testbench at the same step, 27 % less CPU
  time for the same reads and leads (model records, section 11;
  whole-converter records, section 5);
- the search in two parts side by side, the power testbench's DC part over
  four cycles and its toggling part over ten, and the offset samples from a
  40 mV bracket in ten halvings (model records, section 11).

The following table gives the CPU time of each testbench in the run of
733b0b7, read from ``/proc`` every 10 s for every process that the run
started (the last figure read before a process ended, so up to 10 s short
each). A process that lived less than 10 s could be missed: 195 of the 303
offset runs and 23 of the 30 offset samples of the model testbench were
read. The sampled processes add up to 244.1 of the run's 269.5 CPU-minutes;
the rest went to those short runs, the layout scripts, the extractions,
LVS, pytest and the datasheet.

===============================  ======  ============
Testbench                        Runs    CPU (min)
===============================  ======  ============
ramp (4 parts a corner)          12      75.4
model, threshold search parts    6       52.4
testmode                         3       29.8
convert                          3       20.7
sellead                          3       16.8
model, in-place block run        3       15.5
offset (runs read)               195     8.3
clkedge (core)                   7       7.5
regen                            6       5.9
power                            1       3.9
model, regen                     3       3.0
OpenROAD (flow, logic fault)     11      2.6
clkedge, tap-order fault         1       1.0
model, offset samples (read)     23      0.9
KLayout, Magic, Yosys            .       0.5
===============================  ======  ============

The whole-converter transients (ramp, search, testmode, convert, in-place,
power) take 198 of these minutes, about three quarters of the run. In the
run of afb3737 the same reading began only 21.5 minutes into the run, and
the runs it read took 6 to 14 % less CPU time than the same runs here
(testmode 1690 s against 1788 s, the search parts 2886 s against 3146 s).

On this machine the CPU time of a run depends on how many run beside it.
The convert deck of this run, cut to 12 cycles and run directly by ngspice
on one thread with nothing else running, took 162 s of CPU time; with four
copies at once 147 to 150 s each, with six 178 to 180 s and with eight 208
to 211 s. Eight at once thus finish 1.38 times as much work in a given
time as four, for 1.41 times the CPU time. A sign-off run keeps 10 to 13
ngspice processes on the eight cores for most of its spec check, so its
CPU minutes here stand above what the same testbenches would take on a
machine with two cores, where no more than two run at once.

The README's two commands were also run as a new user would, from a clean
clone in a fresh folder with an empty HOME and a bare virtual environment
holding only NumPy. ``make sim`` on commit 9988bc0 ran the flow, installed
scipy, gdstk and pytest from ``requirements.txt`` before the first script
that needs them, drew the layouts and ran the ramp at tt_1v80_27 in four
parts (DNL 0 LSB, INL 0.0001 LSB) in 9.9 minutes of wall time and 26.9
CPU-minutes. ``make test`` ran in the same way inside the runs of be574d4
and afb3737 above, whose ``.ci/run`` installs nothing into Python itself.

7. Runs with power-down
=======================

The runs of this section were made on the machine of section 6 in the same
way. They add the powerdown testbench (whole converter with the drawn core,
38 cycles at each corner), the bias wake-up testbench of the periphery
configuration, the ready-count fault (the powerdown testbench once more, at
tt_1v80_27, after the flow), and a logic netlist of 1288 to 1360
transistors against 900.

=========  ==========  ==========  =========  ===================================
Commit     CPU (min)   Wall (min)  Exit       Verdicts
=========  ==========  ==========  =========  ===================================
d3bb97f    424.6       75.8        2          core, slice PASS; periphery FAIL:
                                              the fast-charge fault voided its
                                              row (note); vaslo FAIL:
                                              testmode_sel_at_fall read 5 of 9
                                              (note on SEL at CK fall); model
                                              SNDR 18.3 dB (note on the model's
                                              reset)
132bd6a    .           .           stopped    stopped after 16 minutes, since
                                              it held the same logic
85e64a3    437.9       71.8        0          core, periphery, slice, vaslo
                                              PASS (vaslo 37 rows and 3
                                              faults, periphery's fault
                                              caught); run G
187ee51    411.5       70.1        0          the same verdicts; changes in
                                              documents only since 6f5baa9
=========  ==========  ==========  =========  ===================================

The CPU minutes are 25239 s of user and 240 s of system time for d3bb97f,
and 26086 s and 186 s for 85e64a3. The run of 132bd6a was started
while that of d3bb97f ran its last fault, and stopped; the last 16 minutes
of d3bb97f's wall time shared the machine with it.

The run of 187ee51 took 24405 s of user and 287 s of system time. It ran in
the same way on an eight-core machine that may not be that of section 6, so
its time is not set beside the others as a change. pytest passed 288 tests,
and the datasheet that ``make datasheet`` wrote from that run differs from
the committed one, written from run G, only in the commit that it names.

A sampler read the CPU time of every ngspice process of the run of d3bb97f
from ``/proc`` every 10 s, as in section 6. It could name the testbench of
each deck run, but not of the ramp's and the model's runs, which are
started from their own folders, so those stand in the last row with every
other process of the run, the run's CPU time less the named rows. The
following table gives it in CPU-minutes, beside the run of 733b0b7
(section 6).

===============================  ============  ============
Testbench                        d3bb97f       733b0b7
===============================  ============  ============
testmode                         39.7          29.8
powerdown                        32.2          .
convert                          31.3          20.7
sellead                          29.8          16.8
ready-count fault (powerdown)    11.1          .
offset (sampled)                 12.1          8.3
clkedge                          9.0           7.5
regen                            7.3           5.9
power                            6.4           3.9
bias wake-up                     0.1           .
the rest: ramp, model, others   242.2         176.6
===============================  ============  ============

Every whole-converter testbench took 35 to 80 % more CPU time than in the
run of 733b0b7. The logic's netlist grew from 900 to 1288 transistors in
that run, and its two clock trees and the clock-gated output register
switch every cycle. The powerdown testbench and its fault add about 43
CPU-minutes. The budget of 200 CPU-minutes and the aim of 30 minutes of
wall time are not met; signoff/pending lists both, with this run as the
fourth attempt. No run here splits the growth between the logic's size and
its clock trees, and the concurrency cap of section 6 was not tried.

``make sim`` was run again as a new user would, from a clean clone of commit
b416632 in a fresh folder with an empty HOME and a bare virtual environment
holding only NumPy. It ran the flow, installed the packages of
``requirements.txt``, drew the layouts and ran the ramp at tt_1v80_27 in
four parts (DNL 0 LSB, INL 0.0001 LSB) in 10.4 minutes of wall time and 35.9
CPU-minutes, against 8.2 and 25.7 for 164b09e before power-down. From a
clean clone of commit 8a2a4a7, in the same way, it read DNL 0 LSB and INL
0.0001 LSB in 9.2 minutes of wall time and 31.0 CPU-minutes (1842 s of user
and 19 s of system time).
