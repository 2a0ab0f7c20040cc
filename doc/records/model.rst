====================================
VASLO model records
====================================

Every figure on this page comes from the whole sign-off run of commit
7547bea, ``signoff run signoff/vaslo.toml`` in a clean clone through
``.ci/run`` (run C of the README), unless a section names another command.
Figures marked extracted simulate the drawn slice, ladder, bias and clock
driver as their C-only extracted layouts. Figures marked model come from
``model/vaslo_model.sv`` under Verilator.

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

The following table lists the parameters of run C.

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
starts 1.6 mV either side of its own tap. Five rounds leave 0.1 mV. VIN
moves at CK fall with 200 ps edges through 1 kOhm, and SEL at CK rise. A
bracket that never moved, a D[3:1] high in test mode or SEL = 0 reading 1
voids the search.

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
and passes the counts to ``python3 -m vaslo.probe``. In run C, where
``.ci/run`` calls it after the sign-off run, it read 308 and 1694 ones, an
offset of -0.050 +- 0.004 mV and a noise of 0.173 +- 0.004 mV, against the
-0.050 mV and 0.177 mV that the model was given: 0.1 and 0.9 standard
errors.

6. Planted fault
================

``tests/faults/ladder_taps_reversed.patch`` makes the top-level generator
number the taps from the VREFH end, so every comparator but 8 compares VIN
with another tap. On a model testbench run of the patched netlist at
tt_1v80_27 (``signoff sim``, before the tapoffsets fix of the bench note on
vector counts), the threshold search printed "comparator k trips above its
bracket" for every comparator but 8 and no offset_worst_mv or
threshold_error_lsb, so offset_inplace_tt and model_agreement read "not
measured". The fault entry reruns offset_inplace_tt at the typical corner
alone. In run C the model testbench printed no offset_worst_mv with the
fault planted, so the row offset_inplace_tt caught it. The other two faults
of the configuration were caught too (CI records).

7. Limits of the model
======================

The model decides on the input at the CK rise alone, so it has no
kickback, no memory of the previous decision and no settling of VIN or the
taps. Those effects enter only through V_os,k, measured in place with VIN
stepping between taps 1, 8 and 15, and the agreement row shows that they
stay within the searches' 0.1 mV at every corner. The latch's own noise
during its decision is not in sigma_n, which is an estimate from .noise of
the preamp.
