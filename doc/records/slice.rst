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

The following table holds one nominal run of each testbench at each corner.
Offset is the mean of the trips after a 0 and after a 1. The regen testbench
runs at -40 and 125 C at every corner.

Commands::

    signoff sim signoff/vaslo.toml offset --corner tt_1v80_27,ss_1v62_m40,ff_1v98_125 --samples 0 -j 1
    signoff sim signoff/vaslo.toml regen --corner tt_1v80_27,ff_1v98_125 -j 2
    signoff sim signoff/vaslo.toml regen --corner ss_1v62_m40 --at temp=-40,125 -j 1

===========  ======  ==========  ====  =====  =====  ==========  ========
Corner       Offset  Hysteresis  Temp  tau    t0     Delay at    q glitch
             (mV)    (mV)        (C)   (ps)   (ps)   1 mV (ns)   (V)
===========  ======  ==========  ====  =====  =====  ==========  ========
tt_1v80_27   -0.215  -0.039      -40   46.3   131.0  0.459       0.00053
tt_1v80_27   .       .           125   32.7   221.9  0.451       0.00060
ss_1v62_m40  0.020   -0.039      -40   240.1  -1209  0.707       0.00047
ss_1v62_m40  .       .           125   57.4   247.7  0.653       0.00044
ff_1v98_125  -0.566  0.039       -40   22.1   180.4  0.333       0.00059
ff_1v98_125  .       .           125   22.1   193.0  0.345       0.00128
===========  ======  ==========  ====  =====  =====  ==========  ========

The offset and hysteresis columns are at each corner's own temperature. The
specification's limits are a systematic offset within 2 mV at typical and 3 mV
at every corner, tau at most 100 ps at the slow corner, hot and cold, and a 1
mV delay of at most 4 ns. A dot marks a figure that the run does not make.
Every figure meets its limit except tau at ss_1v62_m40, -40 C, which reads 240
ps. At that corner the StrongARM outputs sit near 0.8 V for about 0.8 ns after
the input pair has discharged, where the cross-coupled devices of the 1.62 V
supply have little overdrive, and grow by only about 2.3 times every 200 ps. A
copy of the regen testbench with an extra 0.001 mV point (``signoff sim`` on a
scratch configuration that holds it, same corner) gave delays of 0.71, 1.00,
1.56 and 2.17 ns at 1, 0.1, 0.01 and 0.001 mV, so the slope is no fitting
artefact. This row is not met by the slice as it stands.

3. Offset spread
================

The offset testbench was run once with the row's 100 fixed-seed mismatch
samples at typical. The sigma is the specification's figure (at most 5 mV,
stretch 3.5 mV).

Command::

    signoff sim signoff/vaslo.toml offset --corner tt_1v80_27

==========  =======  ============
Corner      Samples  Sigma (mV)
==========  =======  ============
tt_1v80_27  100      2.71
==========  =======  ============

This run was made before the junction areas of the clock driver's last
stages were corrected, a change that left every offset in section 2 as it was
and moved tau by at most 1.1 %. The slow and fast corners have not been run with 100 samples. Four samples at
ss_1v62_m40 read 2.32, -1.35, 3.11 and -2.68 mV, each with a hysteresis of
0.039 mV.

4. Regen with a series offset
=============================

A source of +1 mV or -1 mV in series with VIN (deck parameter ``vseries``,
0 by default) moves the trip point by the same amount. tau and the 1 mV delay
must stay within 5 % of the plain run, and every q edge must be present. The
following table compares the runs at ss_1v62_m40.

Command::

    signoff sim signoff/vaslo.toml regen --corner ss_1v62_m40 --at temp=-40,125 --at vseries=0.001,-0.001 -j 2

======  ========  =========  ========  ========  ============  ===========
Temp    vseries   Trip       tau       Change    Delay at      Change
(C)     (mV)      (mV)       (ps)      (%)       1 mV (ns)     (%)
======  ========  =========  ========  ========  ============  ===========
-40     0         0.004      240.1     ref       0.70735       ref
-40     +1        -0.996     240.7     +0.2      0.70736       0.0
-40     -1        1.004      241.1     +0.4      0.70736       0.0
125     0         0.053      57.36     ref       0.65343       ref
125     +1        -0.947     56.51     -1.5      0.65343       0.0
125     -1        1.053      56.40     -1.7      0.65330       -0.02
======  ========  =========  ========  ========  ============  ===========

Every run found all its q edges. The changes stay within 2 %.

5. Hysteresis and q glitch
==========================

The hysteresis (trip after a 1 less the trip after a 0) is -0.039 mV at
tt_1v80_27, one bisection step, against the 0.2 mV allowed. In the regen
run where an input 0.1 mV below the trip decides 0 after a 0, q peaks at
0.47 mV at ss_1v62_m40, -40 C, and 0.44 mV at 125 C, far below VDD/2
(0.81 V). The commands are those of section 2.

6. CPU time
===========

The following table gives the CPU time of one run on one thread. The offset
figure is the user time of five runs (nominal and four samples) divided by
five, from two invocations on a shared machine, and includes signoff's own
work.

====================================  ==============  ===============
Run                                   CPU (s)         Command
====================================  ==============  ===============
offset, one sample at ss_1v62_m40     3.8 to 4.8      (a)
regen, one run at ss_1v62_m40, -40 C  27.6            (b)
====================================  ==============  ===============

The commands are these::

    (a) signoff sim signoff/vaslo.toml offset --corner ss_1v62_m40 --samples 4 -j 1
    (b) signoff sim signoff/vaslo.toml regen --corner ss_1v62_m40 --at temp=-40 -j 1

An offset sample is an operating point and 15 transient runs of 50 ns (ten
halvings after a 0 and five after a 1). A regen run is an operating point and
23 transient runs (19 halvings, three delays and the glitch run) with tighter
tolerances and a 20 ps step limit.
