====================================
VASLO whole-converter records
====================================

Every figure on this page comes from the schematic: the ladder, the bias, the
clock driver, 15 slices and the logic as kit standard cells, all transistors,
with their estimated wire loads. Unless a table names another command, the
figures come from the whole sign-off run of commit dc3fcd9, ``signoff run
signoff/vaslo.toml`` in a clean clone through ``.ci/run``, whose runs are kept
in ``build/signoff/vaslo/spec/``.

1. Testbench fixture
====================

The whole-converter testbenches share ``benches/adc_fixture.spice``. The
references come through 10 Ohm each, VIN through 1 kOhm, CK through 50 Ohm
with 200 ps edges and a 40 ns period, and IBIAS is a 10 uA bench current drawn
from the supply. RST_N clears the output register for the first 5 ns. Each
output bit drives a kit ``buf_2`` input and 20 fF. VIN changes at CK fall,
20 ns before the decision, and the code is read 30 ns after the CK fall that
takes it. The first cycle of every run decides from reset with VIN at the
code-0 centre or above the window.

2. Code centres
===============

The convert testbench applies the 16 code centres, two cycles each. It also
prints how far tap 8 and VIN lie from their settled values at the bench
clock's rise before each decision, the design review's settling check.

===========  ========  ===========  ===========
Corner       Codes     Tap-8 error  VIN error
             right     (mV)         (mV)
===========  ========  ===========  ===========
tt_1v80_27   16 of 16  0.023        0.015
ss_1v62_m40  16 of 16  0.045        0.035
ff_1v98_125  16 of 16  0.013        0.014
===========  ========  ===========  ===========

The plan allows 0.1 mV of tap error. The first ladder, single 2 kOhm
segments, left 0.99 mV at tt_1v80_27 and 1.45 mV at ss_1v62_m40 (note on
ladder settling).

3. Static linearity
===================

The ramp testbench steps VIN by LSB/8 each cycle from VREFL + LSB/16, so that
every ideal threshold lies midway between two steps, and
``python3 -m vaslo.linearity`` takes transition k midway between the last step
below code k and the first at or above it. Each transition therefore reads to
LSB/16, and one grid step moves a DNL by 0.125 LSB. DNL and endpoint INL are in
units of the mean step.

===========  =========  =========  ==================================
Corner       DNL (LSB)  INL (LSB)  Transitions off the ideal grid
===========  =========  =========  ==================================
tt_1v80_27   0.115      0.115      1, one step early
ss_1v62_m40  0.000      0.000      none
ff_1v98_125  0.125      0.125      1, 2 and 15, each one step early
===========  =========  =========  ==================================

The limit is 0.3 LSB at every corner. The ramp's grid alone limits what these
runs can resolve.

4. Test mode
============

The testmode testbench reads each tap's own voltage in a first short run, then
sets TM = 1 and reads comparator k at that voltage plus and minus 6.25 mV,
SEL changing at CK rise. It also checks that SEL = 0 reads 0 while every
comparator decides 1. The margin is VIN less the tap, both taken at the latch
clock's rise of each read, so it includes the kick of the latch clock edge.

===========  ========  ==========  ===========  ============  ============
Corner       Read      v(tap1)     v(tap15)     Least margin  Least margin
             right     (V)         (V)          at + (mV)     at - (mV)
===========  ========  ==========  ===========  ============  ============
tt_1v80_27   15 of 15  0.925330    1.274669     6.14          -5.84
ss_1v62_m40  15 of 15  0.925301    1.274699     6.20          -5.46
ff_1v98_125  15 of 15  0.925363    1.274636     4.98          -6.16
===========  ========  ==========  ===========  ============  ============

The following table holds every margin at ff_1v98_125, where the ladder
current and the reference drop are largest.

==========  ======  ======  ==========  ======  ======  ==========  ======  ======
Comparator  + (mV)  - (mV)  Comparator  + (mV)  - (mV)  Comparator  + (mV)  - (mV)
==========  ======  ======  ==========  ======  ======  ==========  ======  ======
1           4.98    -7.60   6           5.51    -7.21   11          6.07    -6.65
2           5.14    -7.67   7           5.62    -7.09   12          6.13    -6.56
3           5.12    -7.60   8           5.75    -6.97   13          6.23    -6.47
4           5.54    -7.48   9           5.86    -6.87   14          6.30    -6.34
5           5.59    -7.33   10          5.95    -6.75   15          6.58    -6.16
==========  ======  ======  ==========  ======  ======  ==========  ======  ======

5. SEL timing
=============

The seltiming testbench holds the clock driver and the logic as kit cells,
with ideal comparator outputs: comparators 1 to 5 read 1 and 6 to 15 read 0.
TM is 1 and SEL alternates between 5 and 6 each cycle, so the right reads
alternate 1 and 0. It runs three ways: SEL changing at CK rise, as the ports
table of the README asks (9 reads, the own row testmode_sel_at_rise); SEL
changing at CK fall with the same 200 ps edge as CK, the moment the register
takes the bit (9 reads, printed, not judged); and a bisection, to 25 ps, of
the largest lead of SEL before CK fall at which the register still takes the
old comparator. That lead is the hold slack of SEL against CK at the pins:
the mux path from SEL to the flip-flop, less the lag of the logic clock ckd
behind CK, less the flip-flop's hold time.

Command: ``signoff sim signoff/vaslo.toml seltiming --corner
tt_1v80_27,ss_1v62_m40,ff_1v98_125``, with the testbench's largest time step
at 0.2 ns (note on the SEL timing testbench's time-out), its SEL edges
centred on the clock's (note on the SEL timing testbench's early edges) and
the 15 fF wire of ckd that the top carries (note on the SEL timing
testbench's missing ckd wire). Without that wire the clock lags were 13 to
16 ps less and the SEL leads 300, 650 and 200 ps.

===========  ========  ========  ==========  =============
Corner       At rise   At fall   ckd lag     SEL lead that
             (of 9)    (of 9)    (ps)        still reads (ps)
===========  ========  ========  ==========  =============
tt_1v80_27   9         9         249         300
ss_1v62_m40  9         9         338         625
ff_1v98_125  9         9         205         175
===========  ========  ========  ==========  =============

A SEL that changes at CK fall still reads right at all three corners, but
only because the mux path is longer than the clock lag: a tester whose SEL
leads its CK fall by more than 175 ps at ff_1v98_125 takes the next
comparator's bit and rejects a good comparator. Changing SEL at CK rise
leaves about 20 ns of slack on both sides.

6. Power
========

The power testbench holds VIN at the code-15 centre for 22 cycles, then
alternates it between the code-0 and code-15 centres, so that every SR latch
and the logic toggle. Power is the supply's (IBIAS included, as it is drawn
from VDD) plus the ladder's, (VREFH - VREFL) times its current, each averaged
over 20 whole cycles at tt_1v80_27.

=====================  ==========
Input                  Power (mW)
=====================  ==========
DC, code-15 centre     1.753
Alternating            1.795
=====================  ==========

The limit is 3 mW. The ladder takes 15 uW of it.

7. Run time
===========

The following table gives the wall time of each whole-converter run in the
sign-off run, from the time stamps of its files, with eight runs sharing the
eight cores. The spec check took 985 s in all, as report.json gives it, and
the whole ``.ci/run`` about 18 minutes.

=========  ===========  ===========  ===========  ======
Testbench  tt_1v80_27   ss_1v62_m40  ff_1v98_125  Cycles
           (s)          (s)          (s)
=========  ===========  ===========  ===========  ======
convert    281          303          258          33
ramp       949          984          851          129
testmode   315          401          305          33
power      391          .            .            44
=========  ===========  ===========  ===========  ======

The ``.ci/run`` of a clean clone of commit 49a589f, with the seltiming
testbench added, took 2212 s for the spec check, as report.json gives it, and
about 37 minutes in all. Its seltiming runs took 537, 433 and 372 s at
tt_1v80_27, ss_1v62_m40 and ff_1v98_125, from the time stamps of their files.

One whole-converter cycle costs about 9 s at ss_1v62_m40 (convert, 303 s for
33 cycles with the kit's load). The one-slice runs are in the one-slice
records.
