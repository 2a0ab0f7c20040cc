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

    signoff sim signoff/vaslo.toml offset --corner CORNER --samples 100 -j 1
    signoff sim signoff/vaslo.toml regen --corner CORNER --at temp=-40,125 -j 1

===========  ======  ==========  ====  =====  =====  ==========  ========
Corner       Offset  Hysteresis  Temp  tau    t0     Delay at    q glitch
             (mV)    (mV)        (C)   (ps)   (ps)   1 mV (ns)   (mV)
===========  ======  ==========  ====  =====  =====  ==========  ========
tt_1v80_27   -0.137  -0.039      -40   23.5   424    0.586       0.45
tt_1v80_27   .       .           125   31.8   399    0.619       0.50
ss_1v62_m40  0.098   -0.039      -40   42.4   686    0.985       0.40
ss_1v62_m40  .       .           125   47.4   597    0.927       0.38
ff_1v98_125  -0.488  0.039       -40   17.3   289    0.408       0.51
ff_1v98_125  .       .           125   24.1   298    0.463       1.17
===========  ======  ==========  ====  =====  =====  ==========  ========

The offset and hysteresis columns are at each corner's own temperature, and a
dot marks a figure that the run does not make. The specification's limits are
a systematic offset within 2 mV at typical and 3 mV at every corner, tau at
most 100 ps at the slow corner, hot and cold, and a 1 mV delay of at most
4 ns. Every figure meets its limit. The first StrongARM read tau = 240 ps at
ss_1v62_m40, -40 C, before its cross-coupled devices were changed to
low-threshold types (see the note on StrongARM regeneration).

3. Offset spread
================

The offset testbench was run with the row's 100 fixed-seed mismatch samples
at each corner, by the commands of section 2. The sigma is the specification's
figure (at most 5 mV, stretch 3.5 mV).

===========  =======  ==========  ===============
Corner       Samples  Sigma (mV)  Range (mV)
===========  =======  ==========  ===============
tt_1v80_27   100      2.13        -4.90 to 5.29
ss_1v62_m40  100      2.02        -4.79 to 5.49
ff_1v98_125  100      2.38        -5.76 to 4.94
===========  =======  ==========  ===============

Every sample's hysteresis read one bisection step (0.039 mV) or less.

4. Regen with a series offset
=============================

A source of +1 mV or -1 mV in series with VIN (deck parameter ``vseries``,
0 by default) moves the trip point by the same amount. tau and the 1 mV delay
must stay within 5 % of the plain run, and every q edge must be present. The
following table compares the runs at ss_1v62_m40.

Command::

    signoff sim signoff/vaslo.toml regen --corner ss_1v62_m40 --at temp=-40,125 --at vseries=0.001,-0.001 -j 1

======  ========  =========  ========  ========  ============  ===========
Temp    vseries   Trip       tau       Change    Delay at      Change
(C)     (mV)      (mV)       (ps)      (%)       1 mV (ns)     (%)
======  ========  =========  ========  ========  ============  ===========
-40     0         0.097      42.36     ref       0.98461       ref
-40     +1        -0.903     42.21     -0.4      0.98461       0.0
-40     -1        1.097      42.26     -0.2      0.98461       0.0
125     0         0.170      47.44     ref       0.92677       ref
125     +1        -0.830     47.54     +0.2      0.92677       0.0
125     -1        1.170      47.62     +0.4      0.92678       0.0
======  ========  =========  ========  ========  ============  ===========

Every run found all its q edges. The changes stay within 0.5 %.

5. Hysteresis and q glitch
==========================

The hysteresis (trip after a 1 less the trip after a 0) is -0.039 mV at
tt_1v80_27, one bisection step, against the 0.2 mV allowed. In the regen
run where an input 0.1 mV below the trip decides 0 after a 0, q peaks at
0.40 mV at ss_1v62_m40, -40 C, and 0.38 mV at 125 C, far below VDD/2
(0.81 V). The commands are those of section 2.

6. CPU time
===========

The following table gives the wall time of one run on one thread, taken from
the runs of section 2 while about eight such runs shared the machine's eight
cores, so it includes signoff's own work and some contention.

====================================  ==============
Run                                   Time (s)
====================================  ==============
offset, one sample at ss_1v62_m40     5.3
regen, one run at ss_1v62_m40         34
====================================  ==============

An offset sample is an operating point and 15 transient runs of 50 ns (ten
halvings after a 0 and five after a 1). A regen run is an operating point and
23 transient runs (19 halvings, three delays and the glitch run) with tighter
tolerances and a 20 ps step limit.
