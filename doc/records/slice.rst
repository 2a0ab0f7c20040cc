====================================
VASLO one-slice records
====================================

Unless a table names another command, every figure on this page comes from
the whole sign-off run of commit 9c14844, ``signoff run signoff/vaslo.toml``
in a clean clone through ``.ci/run``, before the analog core was drawn. The
slice, the ladder, the bias and the clock driver are their C-only extracted
layouts and the kit cells are extracted from the kit's own layouts. The
figures of the first build, all from the schematic, are kept in the git
history of this page.

1. Testbench fixture
====================

The offset and regen testbenches place one slice among its real neighbours.
The ladder runs from the bench references through 10 Ohm each and the slice
compares with tap 8 (1.1 V). VIN comes through 1 kOhm, the preamp tail from
``vaslo_bias`` fed with 10 uA, and the latch clock from ``vaslo_clkdrv``,
driven through 50 Ohm with 200 ps edges and a 40 ns period. A 350 fF
capacitor stands for the latch clock pins and wire of the other 14 slices,
60 fF for the logic's clock, and 20 fF and 100 fF for the top's estimated
routes of tap 8 and vbn. Output q drives the A inputs of a kit ``xnor2_1``
and ``nand2_1`` plus 2 fF of wire.

Every run starts with a cycle decided by a 50 mV input, and VIN moves to the
test level at CK fall, 20 ns before the decision. The offset testbench refers
VIN to the tap's own voltage, read from the operating point of the same run.
It bisects the trip after a 0 over 80 mV and the trip after a 1 over 5 mV
about it, each to 0.04 mV, and prints their mean as the offset and their
difference as the hysteresis. Since the model landed, a mismatch sample of
the 100-sample rows seeks only the trip after a 0 and prints it as the
offset, which saves a third of their time, and the hysteresis row is judged
on the nominal run. The regen testbench bisects the trip point
after a 0 to 0.00015 mV with the same solver tolerances as its delay runs,
then times ckl rise at the slice pin (50 %) to q at VDD/2 for 1, 0.1 and
0.01 mV beyond the trip. tau and t0 are the slope and intercept of delay
against ln(1 V / overdrive) on the 0.1 and 0.01 mV points (``python3 -m
vaslo.taufit``), so t0 is the delay extrapolated to a 1 V overdrive. A first
cycle decided the wrong way, a bracket that never moved or a missing q edge
leaves the run without figures.

2. Results at each corner
=========================

The following table holds the nominal runs of both testbenches at each
corner. The regen testbench runs at -40 and 125 C at every corner, and a dot
marks a figure that the run does not make.

===========  ======  ==========  ====  =====  =====  ==========  ========
Corner       Offset  Hysteresis  Temp  tau    t0     Delay at    q glitch
             (mV)    (mV)        (C)   (ps)   (ps)   1 mV (ns)   (mV)
===========  ======  ==========  ====  =====  =====  ==========  ========
tt_1v80_27   -0.205  0.020       -40   32.9   510    0.737       0.74
tt_1v80_27   .       .           125   43.9   458    0.761       0.66
ss_1v62_m40  -0.068  -0.020      -40   63.0   827    1.266       0.62
ss_1v62_m40  .       .           125   69.6   674    1.155       0.47
ff_1v98_125  -0.439  0.020       -40   23.5   348    0.509       0.89
ff_1v98_125  .       .           125   33.1   340    0.568       1.36
===========  ======  ==========  ====  =====  =====  ==========  ========

The specification's limits are a systematic offset within 2 mV at typical and
3 mV at every corner, tau at most 100 ps at the slow corner, hot and cold,
and a 1 mV delay of at most 4 ns. The own rows hold the hysteresis within
0.2 mV and the q glitch below VDD/10 at the lowest supply (162 mV). Every
figure meets its limit on the extracted slice.

On the schematic of the same cells (``signoff sim signoff/vaslo.toml regen
--schematic`` and ``offset --schematic --samples 0`` at the three corners,
before the ladder, bias and clock driver were drawn) the offset read -0.107,
-0.029 and -0.244 mV and tau 21.6 to 44.8 ps, 44.8 ps at ss_1v62_m40 and
125 C. Extraction adds about 6 fF of wiring to each StrongARM output, which
raises tau by about half at the slow corner. The first build read tau
48.2 ps at ss_1v62_m40 and 125 C on its schematic.

3. Offset spread
================

The offset testbench ran with the row's 100 fixed-seed mismatch samples at
each corner. The sigma is the specification's figure (at most 5 mV, stretch
3.5 mV). The largest hysteresis of any sample is given too, although only
the nominal run is held to 0.2 mV.

===========  =======  ==========  =========  ===============  ==============
Corner       Samples  Sigma (mV)  Mean (mV)  Range (mV)       Largest hyst.
                                                              (mV)
===========  =======  ==========  =========  ===============  ==============
tt_1v80_27   100      2.80        0.10       -7.69 to 6.98    0.059
ss_1v62_m40  100      2.49        0.15       -6.24 to 6.26    0.020
ff_1v98_125  100      3.43        -0.07      -10.69 to 8.45   0.176
===========  =======  ==========  =========  ===============  ==============

The first build gave 2.11, 1.97 and 2.40 mV on its schematic. The smaller
StrongARM input pair (0.3 instead of 1.2 um2 of gate, note on the kickback
offset in place) carries more of its own offset, which the preamp divides
least at ff_1v98_125. The schematic of the same cells gave 3.26 mV there
(``signoff sim signoff/vaslo.toml offset --schematic --corner ff_1v98_125
--samples 100``), within the stretch limit of 3.5 mV. The same command on
commit 187ee51 read 3.61 mV, over the stretch limit, which
``signoff/pending`` lists; the extracted slice, which the sign-off runs,
read 2.96 mV in run G.

4. Regen with a series offset
=============================

A source of +1 mV or -1 mV in series with VIN (deck parameter ``vseries``,
0 by default) moves the trip point by the same amount. tau and the 1 mV delay
must stay within 5 % of the plain run, and every q edge must be present. The
following table compares the runs at ss_1v62_m40 on commit 3987006, whose
ladder had 3.7 um strips.

Command::

    signoff sim signoff/vaslo.toml regen --corner ss_1v62_m40 --at temp=-40,125 --at vseries=0,0.001,-0.001 -j 6

======  ========  =========  ========  ========  ============  ===========
Temp    vseries   Trip       tau       Change    Delay at      Change
(C)     (mV)      (mV)       (ps)      (%)       1 mV (ns)     (%)
======  ========  =========  ========  ========  ============  ===========
-40     0         -0.074     63.11     ref       1.2656        ref
-40     +1        -1.074     62.89     -0.3      1.2656        0.0
-40     -1        0.926      62.97     -0.2      1.2656        0.0
125     0         -0.090     69.63     ref       1.1550        ref
125     +1        -1.090     69.38     -0.4      1.1550        0.0
125     -1        0.910      69.46     -0.2      1.1550        0.0
======  ========  =========  ========  ========  ============  ===========

Every run found all its q edges. The changes stay within 0.5 %, as they did
on the first build's schematic.
5. Hysteresis and q glitch
==========================

The hysteresis (trip after a 1 less the trip after a 0) reads 0.020 mV or
less at every corner, half a bisection step, against the 0.2 mV of its own
row. The trip after a 1 is sought within 2.5 mV of the trip after a 0, so a
hysteresis up to 2.5 mV would be read, and a larger one voids the run. In the
regen run where an input 0.1 mV below the trip decides 0 after a 0, q peaks
at 1.36 mV at worst (ff_1v98_125, 125 C), against the 162 mV of its own row.

6. Offset in place
==================

The inplace testbench holds the whole converter of the other testbenches
(``benches/adc_fixture.spice``): the ladder, 15 slices on the shared VIN
through 1 kOhm with the top's 60 fF of wire, the bias, the clock driver and
the logic. Comparator k's output is read while VIN is bisected about tap k's
own voltage, after a 0 over 10 mV to 0.08 mV and after a 1 over 2.5 mV about
that trip, each step a fresh two-cycle run whose first cycle decides the
other way. The offset is the mean of the two trips. The run is held at
ngspice's default tolerance, which moved no trip by more than 0.04 mV
against 1e-4 in a comparison at taps 1 and 8 of tt_1v80_27 and ff_1v98_125.

The following table gives the offsets of the run of 9c14844. The own rows
hold them within 2 mV at tt_1v80_27 and 3 mV at every corner.

===========  ==========  ==========  ==========  ===============
Corner       Tap 1       Tap 8       Tap 15      Largest hyst.
             (mV)        (mV)        (mV)        (mV)
===========  ==========  ==========  ==========  ===============
tt_1v80_27   -0.293      -0.137      -0.176      0.117
ss_1v62_m40  -0.137      -0.059      -0.098      0.039
ff_1v98_125  -0.488      -0.293      -0.371      0.117
===========  ==========  ==========  ==========  ===============

The hysteresis here reads in steps of 0.08 mV. The schematic of the same
cells, before any was drawn, gave the following with the testbench's
earlier brackets (80 mV after a 0, 2.5 mV after a 1, both to 0.08 mV, and
80 ns runs), from ``signoff sim signoff/vaslo.toml inplace --schematic
--corner tt_1v80_27,ss_1v62_m40,ff_1v98_125 --at tap=1,8,15 -j 5``.

===========  ==========  ==========  ==========
Corner       Tap 1       Tap 8       Tap 15
             (mV)        (mV)        (mV)
===========  ==========  ==========  ==========
tt_1v80_27   -0.254      -0.059      -0.098
ss_1v62_m40  -0.137      0.020       -0.020
ff_1v98_125  -0.488      -0.137      -0.215
===========  ==========  ==========  ==========

Every tap holds within 0.49 mV on the schematic and extracted. With the
ladder's earlier 3.7 um strips (commit 3987006) the extracted offsets were
within 0.45 mV and comparator 8 showed 0.27 mV of hysteresis at the
ff_highrc crossing (crossing records). The
first build read -1.93 mV at tap 1 at tt_1v80_27 and -3.42 mV at
ff_1v98_125 on its schematic (note on the kickback offset in place).

7. Runs that meet an error
==========================

With 0.1 V in series with VIN (``vseries``), the first cycle of every step
decides 1 where it must decide 0. Both runs below printed "no figure", and
every row on them read "not measured", on commit 08c8bad's testbenches with
the cells' schematics. These runs are not part of CI.

Commands::

    signoff sim signoff/vaslo.toml offset --schematic --corner tt_1v80_27 --at vseries=0.1
    signoff sim signoff/vaslo.toml regen --schematic --corner tt_1v80_27 --at vseries=0.1 -j 2

============  ===============================================================
Testbench     What the run printed
============  ===============================================================
offset        11 "the first cycle decided 1, not 0" errors, both trips below
              their brackets, "no figure: the bisection met an error"
regen         the same first-cycle errors, the trip below its bracket, no q
              edge in the delay runs, "no figure: the run met an error"
============  ===============================================================

8. Run time
===========

The following table gives the wall time of each run in the run of 9c14844,
from the time stamps of its files. Eight runs shared the eight cores, one
thread each.

====================================  ==============
Run                                   Time (s)
====================================  ==============
offset, one sample, any corner        4 to 8
offset, 303 runs                      1542 in all
regen, one run                        36 to 39
inplace, one run                      160 to 269
inplace, 9 runs                       1951 in all
====================================  ==============

An offset sample is an operating point and 18 transient runs of 50 ns
(eleven halvings after a 0 and seven after a 1). A regen run is an operating
point and 23 transient runs (19 halvings, three delays and the glitch run)
with tighter tolerances and a 20 ps step limit. An inplace run is an
operating point and 12 transient runs of the whole converter, 66 ns each.
