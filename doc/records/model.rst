====================================
VASLO model records
====================================

Every figure on this page comes from the whole sign-off run of commit
7547bea, ``signoff run signoff/vaslo.toml`` in a clean clone through
``.ci/run``, before the analog core was drawn, unless a section names
another command. Figures marked extracted simulate the drawn slice, ladder,
bias and clock driver as their C-only extracted layouts. Figures marked
model come from ``model/vaslo_model.sv`` under Verilator.

1. Model
========

The model holds the ladder's tap voltages V_k, the in-place offsets V_os,k,
a mismatch draw m_k for each comparator, the input-referred noise sigma_n,
and tau and t0 of the regeneration. At every CK rise comparator k decides

::

    t_k = [VIN - V_k - V_os,k - m_k + n_k > 0],    n_k ~ N(0, sigma_n)

and it reads either way, at random, while

::

    |VIN - V_k - V_os,k - m_k| < 1 V exp(-(T_r - t0) / tau),    T_r = 11.935 ns

because t0 is the delay extrapolated to 1 V of overdrive at VIN, with the
preamp inside the slice. T_r is the time from CK rise by which t[k] must
settle so that the ones counter and the register's setup still fit before CK
fall (section 7). The model testbench writes it to the parameter file as
``deadline``. The thermometer code drives the product's own
``rtl/vaslo_logic.sv``, so the ones count, the test mux and the register on
CK fall are those of the converter. The noise and the mismatch draws are off
in the threshold search and on in the sine runs.

2. Parameters
=============

The model testbench (``python3 -m vaslo.modelbench``, the command of the
``model`` testbench) makes its own block runs at each corner, from the
sign-off header and netlist of that corner, and writes them to
``model_params.txt`` in its run folder:

- V_k from the ladder's operating point with the bench references through
  10 Ohm (``benches/taps.sp``).
- V_os,k of comparators 1, 8 and 15 from one run of the whole converter
  (``benches/tapoffsets.sp``), bisected to 0.1 mV on each comparator's own
  SR latch output with test mode off. The other twelve take the quadratic
  through these three in tap voltage.
- The mismatch sigma from ten seeded samples of the offset testbench.
- sigma_n from the noise testbench, an estimate from .noise of the
  preamp's schematic.
- The preamp gain from the preamp testbench, written to the file for the
  record; the decision does not use it.
- tau and t0 from the regen testbench at the corner's own temperature.

The following table lists the parameters of the run of 7547bea.

===============  ===========  ===========  ===========
Parameter        tt_1v80_27   ss_1v62_m40  ff_1v98_125
===============  ===========  ===========  ===========
V_os,1 (mV)      -0.25        -0.15        -0.55
V_os,8 (mV)      -0.05        +0.15        -0.25
V_os,15 (mV)     -0.15        -0.15        -0.45
sigma (mV)       2.64         2.45         2.97
sigma_n (uV)     177          127          255
gain             8.32         9.94         6.52
tau (ps)         37.2         63.0         33.0
t0 (ps)          486          827          340
window, T/2 (V)  1.1e-228     5.8e-133     4.2e-259
===============  ===========  ===========  ===========

The run of 7547bea took the window at T/2. Section 7 gives it at T_r.

The mismatch sigma of ten samples carries a statistical error of about
24 %. The 100-sample rows of the one-slice records give the specification's
figure.

3. Threshold agreement
======================

The testbench searches the 15 thresholds of the whole converter on
transistors (``benches/search.sp``) and those of the model
(``model/vaslo_model_tb.sv``) by the same plan. Two cycles read SEL = 0 at
VREFH and at VREFL, then rounds of 15 cycles read one comparator a cycle
through TM, SEL and D0, each halving the bracket of its comparator, which
starts 0.8 mV either side of its own tap. Four rounds leave 0.1 mV
(section 11). VIN moves at CK fall with 200 ps edges through 1 kOhm, and
SEL at CK rise. On transistors, a comparator whose bracket never moved is
read again in a further transient at its tap plus and minus LSB/2, then
bisected between those reads or printed as beyond LSB/2. In the model such
a bracket still voids the model's search. A D[3:1] high in test mode or SEL
= 0 reading 1 voids either search.

The following table gives each comparator's threshold less its own tap, on
transistors (extracted, tap read in the same run) and in the model (tap
V_k), in mV.

====  ========  ========  ========  ========  ========  ========
k     tt trans  tt model  ss trans  ss model  ff trans  ff model
====  ========  ========  ========  ========  ========  ========
1     -0.25     -0.25     -0.15     -0.15     -0.55     -0.55
2     -0.15     -0.25     -0.05     -0.05     -0.45     -0.45
3     -0.25     -0.15     -0.05     -0.05     -0.35     -0.45
4     -0.15     -0.15     -0.05     +0.05     -0.25     -0.35
5     -0.15     -0.05     -0.05     +0.05     -0.25     -0.35
6     -0.15     -0.05     +0.05     +0.15     -0.25     -0.25
7     -0.15     -0.05     +0.05     +0.15     -0.25     -0.25
8     -0.15     -0.05     +0.05     +0.15     -0.25     -0.25
9     -0.15     -0.05     +0.05     +0.15     -0.25     -0.25
10    -0.15     -0.05     +0.05     +0.15     -0.25     -0.25
11    -0.15     -0.05     +0.05     +0.05     -0.25     -0.25
12    -0.15     -0.05     -0.05     +0.05     -0.25     -0.35
13    -0.15     -0.05     -0.05     -0.05     -0.25     -0.35
14    -0.15     -0.15     -0.15     -0.05     -0.25     -0.35
15    -0.25     -0.15     -0.15     -0.15     -0.35     -0.45
====  ========  ========  ========  ========  ========  ========

The following table gives the figures that the rows judge.

========================  ===========  ===========  ===========  ==========
Figure                    tt_1v80_27   ss_1v62_m40  ff_1v98_125  Limit
========================  ===========  ===========  ===========  ==========
threshold_error_lsb       0.0064       0.0068       0.0036       0.15
offset_worst_mv           -0.25        -0.15        -0.55        2 tt, 3
sndr_db (model)           25.65        25.69        25.56        24 stretch
========================  ===========  ===========  ===========  ==========

threshold_error_lsb is the largest difference of absolute thresholds,
model against transistors, over one LSB of 25 mV. The largest, 0.17 mV, is
within the two searches' resolution plus the model's interpolated offsets.
offset_worst_mv, the in-place offset of every comparator as a tester reads
it, feeds the own rows offset_inplace_tt and offset_inplace, which the
in-place testbench at taps 1, 8 and 15 fed before.

4. Sine
=======

The model converts 4096 samples of a sine from 0.91 to 1.29 V with 127
cycles in the record (775 kHz at 25 MS/s), noise on, for each of 20 seeded
mismatch draws at the sigma of section 2. numpy's FFT takes the signal bin
against every other bin but DC. An ideal 4-bit quantiser gives 25.8 dB at
full scale and 25.4 dB for this sine. The draws range from 25.34 to
25.96 dB. ``spectrum.txt`` in the run folder holds the mean power spectrum
of the 20 draws in dBFS, which the datasheet plots.

5. Reading the model as a tester
================================

``make probe`` (``python3 -m vaslo.modelprobe``) runs the model of the last
sign-off run's typical corner at two DC levels, one noise sigma either side
of comparator 8's threshold, 2000 trials each in test mode with noise on,
and passes the counts to ``python3 -m vaslo.probe``. In the run of 7547bea,
where ``.ci/run`` calls it after the sign-off run, it read 308 and 1694
ones, an offset of -0.050 +- 0.004 mV and a noise of 0.173 +- 0.004 mV,
against the -0.050 mV and 0.177 mV that the model was given: 0.1 and 0.9
standard errors.

6. Planted fault
================

``tests/faults/tap_order_reversed.patch`` numbers the core's comparators
from the VREFH end, in its layout script and its schematic together, so the
core still matches in LVS and every comparator but 8 compares VIN with
another tap. On a model testbench run of the patched core at tt_1v80_27
(``signoff sim`` in a scratch copy of commit d608c09), the in-place block
run read comparator 1 at 0 at its tap plus LSB/2 and comparator 15 at 1 at
its tap minus LSB/2 and printed them as beyond 12.5 mV and -12.5 mV, the
search printed comparators 1 to 7 beyond 12.5 mV and 9 to 15 beyond
-12.5 mV, and the testbench printed offset_worst_mv = 12.5 with no
parameters, threshold_error_lsb or sndr_db. That run took 40 CPU-minutes,
so CI aims the fault at the core's own row core_decisions, a first decision
of the drawn core with VIN at the centre of code 8, which reads 1 of 15 under
the patch in about a minute.

7. Comparator deadline
======================

A decision must still pass the ones counter and meet the register's setup
time before CK fall, so the comparator has less than T/2. The flow script
prints the setup slack of the paths that start at t[15:1] at the slow
Liberty corner as t_setup_slack_ns. ``make flow`` on the files of commit
659138d printed 7.935 ns. The worst setup slack of the block, 7.277 ns,
belongs to the path from the register to d[2] and its 10 ns output delay,
and does not bound the comparators. With the 4 ns input delay of t[*] in
``flow/constraint.sdc``, the comparator has T_r = 4 + 7.935 = 11.935 ns
from CK rise. Testbenches share no results, so the model testbench holds
T_r as a constant with this derivation (DEADLINE in ``vaslo/modelbench.py``),
while the datasheet adds the sign-off run's own t_setup_slack_ns to the
input delay read from the constraints.

The following table gives the model's metastable window at T/2 and at T_r.
Both are computed from the tau and t0 that the model testbench fitted at
each corner's own temperature in the runs of commit 659138d
(``signoff sim signoff/vaslo.toml model --corner C``). The T_r column is the
window_v parameter that those runs printed.

===========  ========  =======  ===============  ===============
Corner       tau (ps)  t0 (ps)  Window, T/2 (V)  Window, T_r (V)
===========  ========  =======  ===============  ===============
tt_1v80_27   37.2      486      1.1e-228         1.8e-134
ss_1v62_m40  63.0      827      5.8e-133         2.4e-77
ff_1v98_125  33.0      340      4.1e-259         4.1e-153
===========  ========  =======  ===============  ===============

The datasheet's P_E takes tau and t0 from the regen testbench at -40 and
125 C. With the figures of the run of 7547bea at ss_1v62_m40 and 125 C
(tau 69.6 ps, t0 674 ps) its largest P_E becomes 4.3e-69 at T_r, against
2.0e-119 at T/2. This is arithmetic on that run's figures, not a new
sign-off run. Either figure is negligible.

8. Thresholds and transfer errors
=================================

The model testbench writes the 15 thresholds of its transistor search to
``thresholds.txt`` in its run folder, each beside its tap voltage read in
the same run. ``python3 -m vaslo.linearity --thresholds FILE 0.9 1.3``
gives their DNL, endpoint INL and the transfer function's errors against the
ideal levels VREFL + k LSB. The offset error is threshold 1 less its ideal
level, and the gain error is threshold 15 less threshold 1 less 14 LSB. The
following table gives them from the model testbench runs of commit 659138d
(extracted, nominal devices), with the ramp's figures of the run of
7547bea, rounded to 0.001 LSB, beside them.

===========  ==========  ==========  ==========  ==========  ============  =============
Corner       Ramp DNL    Thresholds  Ramp INL    Thresholds  Offset error  Gain error
             (LSB)       DNL (LSB)   (LSB)       INL (LSB)   (mV, LSB)     (mV, LSB)
===========  ==========  ==========  ==========  ==========  ============  =============
tt_1v80_27   0.000       0.0044      0.000       0.0036      +0.50, 0.020  -1.53, -0.061
ss_1v62_m40  0.000       0.0036      0.000       0.0062      +0.53, 0.021  -1.39, -0.056
ff_1v98_125  0.000       0.0041      0.000       0.0095      +0.28, 0.011  -1.50, -0.060
===========  ==========  ==========  ==========  ==========  ============  =============

Each threshold is bisected to a 0.1 mV bracket and taken at its middle, so
a DNL of 0.004 LSB is at the search's resolution. The ramp, in steps of
3.1 mV, sees neither. The following table gives each threshold less its
ideal level in mV.

==  ==========  ==========  ===========  ===========
k   Ideal (V)   tt_1v80_27  ss_1v62_m40  ff_1v98_125
==  ==========  ==========  ===========  ===========
1   0.9250      +0.50       +0.53        +0.28
2   0.9500      +0.48       +0.51        +0.25
3   0.9750      +0.26       +0.40        +0.22
4   1.0000      +0.24       +0.30        +0.20
5   1.0250      +0.13       +0.19        +0.07
6   1.0500      +0.01       +0.18        -0.06
7   1.0750      -0.10       +0.08        -0.18
8   1.1000      -0.21       -0.02        -0.30
9   1.1250      -0.32       -0.12        -0.42
10  1.1500      -0.42       -0.22        -0.54
11  1.1750      -0.53       -0.31        -0.66
12  1.2000      -0.63       -0.50        -0.77
13  1.2250      -0.73       -0.59        -0.89
14  1.2500      -0.83       -0.78        -1.00
15  1.2750      -1.03       -0.86        -1.21
==  ==========  ==========  ===========  ===========

The ladder's current through the two 10 Ohm reference sources pulls every
tap toward the middle of the window in proportion to its distance from tap 8
(section 9), and the in-place offsets add -0.55 to +0.05 mV. Endpoint INL
removes this gain error, which the offset and gain errors keep. Comparator 15
trips 1.03 mV (tt) to 1.21 mV (ff) below its ideal level, so at ff an input
1 mV below the ideal level of tap 15 already reads code 15.

9. References and VIN source
============================

``make sensitivity SENSITIVITY_RUN=FOLDER`` (``python3 -m vaslo.sensitivity``)
reuses the sign-off header and extracted netlist of a model testbench
folder. It runs the ladder alone (``benches/references.sp``) with 10 and
20 Ohm in series with each reference, and the in-place search of comparators
1, 8 and 15 in the whole converter (``benches/tapoffsets.sp``, seven halvings
to 0.025 mV) with the fixture's VIN source resistor at 500 Ohm and 1 kOhm.
Each shift is the difference of the two runs scaled linearly to 10 Ohm, so
the VIN figure is the mean slope between 500 Ohm and the bench's 1 kOhm. It
was run on copies of the model testbench folders of section 7
(``build/figures/model/<corner>``), on the files of commit 6fc9354.

The following table gives the references' current at 10 Ohm and the shift
of the taps per 10 Ohm of reference resistance. Taps 2 to 14 shift in
proportion to their distance from tap 8, which does not move.

===========  ==========  ===========  ===========  ===========
Corner       Current     Tap 1        Tap 8        Tap 15
             (uA)        (mV/10 Ohm)  (mV/10 Ohm)  (mV/10 Ohm)
===========  ==========  ===========  ===========  ===========
tt_1v80_27   87.5        +0.759       0.000        -0.750
ss_1v62_m40  79.4        +0.689       0.000        -0.690
ff_1v98_125  96.7        +0.839       0.000        -0.830
===========  ==========  ===========  ===========  ===========

ngspice prints the taps to 1 uV. Each further 10 Ohm in series with each
reference thus moves the end thresholds inward by as much again as the
bench's own 10 Ohm, and adds about -0.06 LSB of gain error.

The following table gives the in-place offsets at the two VIN source
resistances and their slope per 10 Ohm.

===========  ==========  ==========  ==========  ============
Corner       Comparator  500 Ohm     1 kOhm      Slope
                         (mV)        (mV)        (uV/10 Ohm)
===========  ==========  ==========  ==========  ============
tt_1v80_27   1           -0.2875     -0.2625     +0.5
tt_1v80_27   8           -0.0875     -0.0375     +1.0
tt_1v80_27   15          -0.1875     -0.1875     0.0
ss_1v62_m40  1           -0.1125     -0.1375     -0.5
ss_1v62_m40  8           -0.0125     0.0875      +2.0
ss_1v62_m40  15          -0.1625     -0.1375     +0.5
ff_1v98_125  1           -0.5625     -0.6125     -1.0
ff_1v98_125  8           -0.2375     -0.2625     -0.5
ff_1v98_125  15          -0.3375     -0.4125     -1.5
===========  ==========  ==========  ==========  ============

Every slope is within 2 uV per 10 Ohm, and the differences of 0.025 to
0.1 mV between the runs are at the search's 0.025 mV resolution and the
0.04 mV by which the solver's tolerance was seen to move a trip. The kick of
the 15 latches on VIN therefore does not measurably depend on the source
resistance near 1 kOhm. A first run at 2 kOhm was dropped, because VIN
(about 3.5 ns) then no longer settles within 20 ns of the bench's 175 and
350 mV steps between the three taps. It moved the three thresholds by up to
1.5 mV at tt and ss and left comparator 1 below its bracket at ff, which is
a settling limit of a source above 1 kOhm rather than a kick.

10. Limits of the model
=======================

The model decides on the input at the CK rise alone, so it has no
kickback, no memory of the previous decision and no settling of VIN or the
taps. Those effects enter only through V_os,k, measured in place with VIN
stepping between taps 1, 8 and 15, and the agreement row shows that they
stay within the searches' 0.1 mV at every corner. The latch's own noise
during its decision is not in sigma_n, which is an estimate from .noise of
the preamp.

11. Search step and bracket
===========================

The transistor searches (``benches/search.sp`` and the in-place block run
``benches/tapoffsets.sp``) first ran with brackets of 1.6 mV either side of
each tap, five halvings and a 0.2 ns largest step. They now start 0.8 mV
either side, take four halvings to the same 0.1 mV and run at the 0.5 ns
largest step of the other whole-converter testbenches, so the search runs
62 cycles instead of 77. Every threshold found so far lay within 0.6 mV of
its tap, and a comparator outside its bracket is read again at its tap plus
and minus LSB/2 and bisected between them (section 3).

Both plans ran the model testbench on the same circuit: the old one with
``signoff sim`` on commit eca2c90 at tt_1v80_27 and ff_1v98_125 and on the
searches' merge at ss_1v62_m40, the new one on commit faab130 at all three
corners side by side. The following table gives the thresholds less own tap
that differ, in mV. Every other comparator and every in-place offset of
comparators 1 and 8 read the same.

============  ==========  ==========  ==========
Corner        Comparator  Old plan    New plan
============  ==========  ==========  ==========
ff_1v98_125   5           -0.25       -0.35
ff_1v98_125   15          -0.45       -0.35
ff_1v98_125   15 (own)    -0.45       -0.35
============  ==========  ==========  ==========

Each difference is one bisection step, where a trip lies within the
solver's 0.04 mV of a step's edge, and the in-place offset of comparator 15
moved with its searched threshold. threshold_error_lsb read 0.0064, 0.0072
and 0.0030 LSB (tt, ss, ff) with the new plan against 0.0064, 0.0072 and
0.0030 LSB with the old. The three corners took 59 CPU-minutes with the
new plan, side by side beside a ramp of ``make sim``, against 32 to 35
CPU-minutes a corner with the old, each beside other work, and 15.3
minutes of wall time against about 25 a corner.

The search then became two parts that run side by side, comparators 1 to 8
and 8 to 15, the second printing 9 to 15, so that every printed read follows
the read of the comparator below it as in one run of all 15, and the model
testbench runs its block runs one at a time beside them. Each part runs 34
cycles, 68 in all against 62. A first split into three parts of five, in
which comparators 6 and 11 followed a read above their taps, moved
comparator 6 by one bisection step at tt_1v80_27 and at ff_1v98_125. The
two parts (``signoff sim`` at tt_1v80_27 and ff_1v98_125 side by side, with
the files of commit 4c4a1df) read every
threshold of the old plan at ff_1v98_125, and at tt_1v80_27 all but
comparator 13, -0.05 mV against -0.15 mV. threshold_error_lsb read 0.0064
and 0.0048 LSB. The two corners took 47 CPU-minutes and 8.9 minutes of wall
time.
