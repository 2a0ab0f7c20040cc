====================================
VASLO one-slice records
====================================

Every figure on this page comes from the schematic (slice, ladder, bias and
clock driver as transistors, with their estimated wire loads) and was printed
by the command given with its table. The slice cells are those in ``cells/``
at the time of the run.

1. Testbench fixture
====================

The offset and regen testbenches place one slice among its real neighbours.
The ladder runs from the bench references through 10 Ohm each and the slice
compares with tap 8 (1.1 V). VIN comes through 1 kOhm, the preamp tail from
``vaslo_bias`` fed with 10 uA, and the latch clock from ``vaslo_clkdrv``,
driven through 50 Ohm with 200 ps edges and a 40 ns period. A 350 fF
capacitor stands for the latch clock pins and wire of the other 14 slices
and 60 fF for the logic's clock. Output q drives the A inputs of a kit
``xnor2_1`` and ``nand2_1`` plus 2 fF of wire.

Every run starts with a cycle decided by a 50 mV input, and VIN moves to the
test level at CK fall, 20 ns before the decision. The offset testbench refers
VIN to the tap's own voltage, read from the operating point of the same run.
Offset and hysteresis come from bisection to 0.08 mV, so hysteresis reads in
steps of 0.04 mV. The regen testbench bisects the trip point after a 0 to
0.00015 mV with the same solver tolerances as its delay runs, then times
ckl rise at the slice pin (50 %) to q at VDD/2 for 1, 0.1 and 0.01 mV beyond
the trip. tau and t0 are the slope and intercept of delay against
ln(1 V / overdrive) on the 0.1 and 0.01 mV points (``python3 -m vaslo.taufit``),
so t0 is the delay extrapolated to a 1 V overdrive. A missing q edge voids
the run.

2. Results at each corner
=========================

The following table holds the nominal runs of both testbenches at each corner
from the whole sign-off run of commit dc3fcd9 (``signoff run
signoff/vaslo.toml`` in a clean clone, through ``.ci/run``). Offset is the
mean of the trips after a 0 and after a 1. The regen testbench runs at -40
and 125 C at every corner.

===========  ======  ==========  ====  =====  =====  ==========  ========
Corner       Offset  Hysteresis  Temp  tau    t0     Delay at    q glitch
             (mV)    (mV)        (C)   (ps)   (ps)   1 mV (ns)   (mV)
===========  ======  ==========  ====  =====  =====  ==========  ========
tt_1v80_27   -0.449  -0.039      -40   23.5   424    0.586       0.45
tt_1v80_27   .       .           125   31.6   400    0.619       0.49
ss_1v62_m40  -0.020  0.039       -40   42.2   688    0.984       0.40
ss_1v62_m40  .       .           125   48.2   591    0.927       0.38
ff_1v98_125  -1.113  0.039       -40   17.2   289    0.407       0.52
ff_1v98_125  .       .           125   24.3   296    0.463       1.17
===========  ======  ==========  ====  =====  =====  ==========  ========

The offset and hysteresis columns are at each corner's own temperature, and a
dot marks a figure that the run does not make. The specification's limits are
a systematic offset within 2 mV at typical and 3 mV at every corner, tau at
most 100 ps at the slow corner, hot and cold, and a 1 mV delay of at most
4 ns. Every figure meets its limit on the schematic. The extracted slice is
not drawn yet, so these rows stand for the schematic only.

The first StrongARM read tau = 240 ps at ss_1v62_m40, -40 C, before its
cross-coupled devices were changed to low-threshold types (see the note on
StrongARM regeneration). With the first ladder of single 2 kOhm segments the
offset read -0.14 mV at typical and -0.49 mV at ff_1v98_125. The three-strip
segments lower the tap impedance and move more of the latch's kickback onto
the comparison (see the note on kickback offset), which gives the -1.11 mV
above.

3. Offset spread
================

The offset testbench ran with the row's 100 fixed-seed mismatch samples at
each corner in the same sign-off run. The sigma is the specification's figure
(at most 5 mV, stretch 3.5 mV).

===========  =======  ==========  =========  ===============
Corner       Samples  Sigma (mV)  Mean (mV)  Range (mV)
===========  =======  ==========  =========  ===============
tt_1v80_27   100      2.11        -0.53      -6.11 to 4.04
ss_1v62_m40  100      1.97        -0.11      -5.02 to 4.00
ff_1v98_125  100      2.40        -1.24      -7.83 to 4.08
===========  =======  ==========  =========  ===============

Every sample's hysteresis read one bisection step (0.039 mV) or less.

4. Regen with a series offset
=============================

A source of +1 mV or -1 mV in series with VIN (deck parameter ``vseries``,
0 by default) moves the trip point by the same amount. tau and the 1 mV delay
must stay within 5 % of the plain run, and every q edge must be present. The
following table compares the runs at ss_1v62_m40. The plain runs are those of
section 2.

Command::

    signoff sim signoff/vaslo.toml regen --corner ss_1v62_m40 --at temp=-40,125 --at vseries=0.001,-0.001 -j 4

======  ========  =========  ========  ========  ============  ===========
Temp    vseries   Trip       tau       Change    Delay at      Change
(C)     (mV)      (mV)       (ps)      (%)       1 mV (ns)     (%)
======  ========  =========  ========  ========  ============  ===========
-40     0         -0.008     42.19     ref       0.98440       ref
-40     +1        -1.008     42.30     +0.3      0.98440       0.0
-40     -1        0.992      42.35     +0.4      0.98441       0.0
125     0         0.080      48.19     ref       0.92721       ref
125     +1        -0.920     48.02     -0.4      0.92721       0.0
125     -1        1.080      48.08     -0.2      0.92721       0.0
======  ========  =========  ========  ========  ============  ===========

Every run found all its q edges. The changes stay within 0.5 %.

5. Hysteresis and q glitch
==========================

The hysteresis (trip after a 1 less the trip after a 0) is -0.039 mV at
tt_1v80_27, one bisection step, against the 0.2 mV allowed. In the regen
run where an input 0.1 mV below the trip decides 0 after a 0, q peaks at
0.40 mV at ss_1v62_m40, -40 C, and 0.38 mV at 125 C, far below VDD/2
(0.81 V). Both come from the sign-off run of section 2.

6. Run time
===========

The following table gives the wall time of each run in the sign-off run of
section 2, from the time stamps of its files. Eight runs shared the eight
cores, one thread each.

====================================  ==============
Run                                   Time (s)
====================================  ==============
offset, one sample, any corner        4.3 to 4.4
offset, 101 runs a corner             430 to 447
regen, one run                        27 to 36
====================================  ==============

An offset sample is an operating point and 15 transient runs of 50 ns (ten
halvings after a 0 and five after a 1). A regen run is an operating point and
23 transient runs (19 halvings, three delays and the glitch run) with tighter
tolerances and a 20 ps step limit.
