====================================
VASLO whole-converter records
====================================

Each section of this page names the run behind its figures. Most come from
three whole sign-off runs, ``signoff run signoff/vaslo.toml`` in a clean
clone through ``.ci/run``, which the following table describes. In each
the logic is the kit's standard cells extracted from the kit's own layouts.
A table
that names another command or commit comes from that command alone. The
figures of the first build, all from the schematic, are kept in the git
history of this page.

=========  ===================  =============================================
Commit     Name in the README   Analog blocks
=========  ===================  =============================================
9c14844    none                 the 15 slices, the ladder, the bias and the
                                clock driver drawn one by one as C-only
                                extracted layouts, joined by the estimated
                                capacitance that ``cells/vaslo_adc.py`` wrote
0403f6b    run D                the analog core drawn whole, with the wiring
                                between its blocks, as its C-only extracted
                                layout
afb3737    run F                the same, with ckl on a strap across every
                                slice, the references on equal wires, and
                                the flow's final netlist of the logic
=========  ===================  =============================================

The run of 9c14844 came before the core was drawn. Each section that gives
its figures says which of them run D repeated and which of run D's figures
this page does not record. Run F's figures are in the README and the
datasheet, which ``make datasheet`` wrote from it; this page gives them
where a section names run F.

1. Testbench fixture
====================

The whole-converter testbenches share ``benches/adc_fixture.spice``. The
references come through 10 Ohm each (and, since commit eca2c90, the core's
reference wires of 0.66 Ohm each), VIN through 1 kOhm, CK through 50 Ohm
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
clock's rise before each decision, the design review's settling check. The
following table gives the run of 9c14844. Run D read 16 of 16 at every
corner as well, and its tap-8 and VIN errors are not recorded here.

===========  ========  ===========  ===========
Corner       Codes     Tap-8 error  VIN error
             right     (mV)         (mV)
===========  ========  ===========  ===========
tt_1v80_27   16 of 16  0.006        0.022
ss_1v62_m40  16 of 16  0.012        0.046
ff_1v98_125  16 of 16  0.004        0.019
===========  ========  ===========  ===========

The plan allows 0.1 mV of tap error. The first ladder, single 2 kOhm
segments, left 0.99 mV at tt_1v80_27 and 1.45 mV at ss_1v62_m40 on the
schematic (note on ladder settling, which does not give the run's commit).
The ladder of three 2 kOhm strips a segment left 0.045 mV at ss_1v62_m40 in
the schematic sign-off run of commit dc3fcd9. The strips are now 2.5 um
long (note on the kickback offset in place).

3. Static linearity
===================

The ramp testbench steps VIN by LSB/8 each cycle from VREFL + LSB/16, so that
every ideal threshold lies midway between two steps, and
``python3 -m vaslo.linearity`` takes transition k midway between the last step
below code k and the first at or above it. Each transition therefore reads to
LSB/16, and one grid step moves a DNL by 0.125 LSB. DNL and endpoint INL are in
units of the mean step. The following table gives the run of 9c14844. Run D
gave the same DNL and INL at every corner (datasheet, section 4.2), and its
transitions are not recorded here.

===========  =========  =========  ==================================
Corner       DNL (LSB)  INL (LSB)  Transitions off the ideal grid
===========  =========  =========  ==================================
tt_1v80_27   0.000      0.000      none
ss_1v62_m40  0.000      0.000      none
ff_1v98_125  0.000      0.000      none
===========  =========  =========  ==================================

The limit is 0.3 LSB at every corner. Every transition lies midway between
the two ramp steps about its ideal threshold, so the ramp's grid alone
limits what these runs can resolve (INL prints 0.0001 LSB from the rounding
of the ramp's levels).

The ramp testbench (``python3 -m vaslo.rampbench``) runs the 128 steps as
four parts of 32, each an ngspice run in its own folder, as many at a time as
the process may use cores. Each part starts from reset with one cycle at the
step before its first (at step 1 for the first part), so every step is
decided after the same step as in one unbroken ramp. The testbench joins the
parts' codes into one record only if every part read exactly its own steps
at their levels, and prints no figure otherwise.

The following table compares the split ramp with one unbroken run of the
ramp deck of commit 26603a2 at tt_1v80_27. Both ran under ``signoff sim`` on
this eight-core machine while other work held a load average of 4 to 8. The
split run is ``make sim``, whose time includes the linearity table.

=======================  ========  ========  =======  ==============
Run                      Commit    Wall (s)  CPU (s)  Codes
=======================  ========  ========  =======  ==============
One run of 129 cycles    26603a2   641       625      128
Four parts at once       583340f   190       682      128, the same
=======================  ========  ========  =======  ==============

The two records of VIN and code are identical line for line, so the split
leaves every code, transition, DNL and INL as it was. Each part sets up the
whole circuit before its first time step, which takes about 45 s (a run
stopped there took 48 s) and is most of the 9 % of CPU time that the split
adds. Eight parts would save about another minute of wall time at about
five times that cost: a first cut in eight parts, three at a time, took
892 s of CPU for the same codes at tt_1v80_27. Held to two cores
(``taskset -c 0,1 make sim`` at commit 855d3e3), the testbench ran two parts
at a time and gave the same record in 390 s.

With the drawn core (commit 0403f6b) the comparison was made again at
tt_1v80_27: ``make sim``, four parts at once, and one unbroken run of the
whole deck that the ramp testbench writes beside its parts (``ngspice -b
run.sp`` in a copy of its folder), side by side on the eight cores while three
convert runs of the crossing records shared them.

=======================  ========  ========  =======  ==============
Run                      Commit    Wall (s)  CPU (s)  Codes
=======================  ========  ========  =======  ==============
One run of 129 cycles    0403f6b   657       529      128
Four parts at once       0403f6b   243       889      128, the same
Four parts, alone        0403f6b   239       850      128, the same
=======================  ========  ========  =======  ==============

The records are again identical line for line. The last row is ``make sim``
again with nothing else running, and its wall time includes the extraction
of the cells and the linearity table.

The ramp runs at ngspice's default tolerance (reltol 1e-3), although a step
can lie close to a threshold. At ff_1v98_125 tap 15 read 1.274154 V in the
run of 9c14844 (section 4) and comparator 15's in-place offset -0.35 mV in
the run of 7547bea (model records, section 3), so the step at 1.2734375 V
lay 0.36 mV below its threshold. The ramp was therefore run at ff_1v98_125
at both tolerances with the split testbench of commit 583340f, four parts at
once. The 1e-3 run is ``signoff sim``. The 1e-4 run took the deck without
its options line, so the sign-off header's 1e-4 held, and the header and
netlist that signoff wrote for the 1e-3 run, and ran ``vaslo.rampbench``
outside signoff.

======  ========  ========  =======  ==============  =========  =========
reltol  Commit    Wall (s)  CPU (s)  Codes           DNL (LSB)  INL (LSB)
======  ========  ========  =======  ==============  =========  =========
1e-3    583340f   182       659      128             0.000      0.000
1e-4    583340f   226       857      128, the same   0.000      0.000
======  ========  ========  =======  ==============  =========  =========

The two records are identical line for line, and in both the step 0.36 mV
below comparator 15's threshold reads 14. The default tolerance is kept, and
the ramp, convert, testmode and power decks give this comparison as its
reason.

4. Test mode
============

The testmode testbench reads each tap's own voltage in a first short run, then
sets TM = 1 and reads comparator k at that voltage plus and minus 6.25 mV,
SEL changing at CK rise. It also checks that SEL = 0 reads 0 while every
comparator decides 1. The margin is VIN less the tap, both taken at the latch
clock's rise of each read, so it includes the kick of the latch clock edge.
The tables of this section give the run of 9c14844. Run D read 15 of 15 at
every corner as well, and its tap voltages and margins are not recorded
here.

===========  ========  ==========  ===========  ============  ============
Corner       Read      v(tap1)     v(tap15)     Least margin  Least margin
             right     (V)         (V)          at + (mV)     at - (mV)
===========  ========  ==========  ===========  ============  ============
tt_1v80_27   15 of 15  0.925765    1.274235     5.08          -6.16
ss_1v62_m40  15 of 15  0.925694    1.274305     6.28          -5.76
ff_1v98_125  15 of 15  0.925846    1.274154     5.28          -6.19
===========  ========  ==========  ===========  ============  ============

The taps sit 0.7 to 0.85 mV from their ideal voltages, because the ladder of
2.5 um strips draws about 87 uA at tt_1v80_27 through the 10 Ohm reference
sources. The
testbench reads each tap's own voltage, so this drop does not enter the
margins. The following tables hold comparator 1's margins, the comparator
whose in-place offset was largest on the first build's schematic (-1.93 mV
at tt_1v80_27, note on the kickback offset in place, which does not give
the run's commit), and every margin at ff_1v98_125.

===========  ======  ======
Corner       + (mV)  - (mV)
===========  ======  ======
tt_1v80_27   5.08    -7.52
ss_1v62_m40  6.59    -5.93
ff_1v98_125  5.28    -7.40
===========  ======  ======

==========  ======  ======  ==========  ======  ======  ==========  ======  ======
Comparator  + (mV)  - (mV)  Comparator  + (mV)  - (mV)  Comparator  + (mV)  - (mV)
==========  ======  ======  ==========  ======  ======  ==========  ======  ======
1           5.28    -7.40   6           5.88    -6.72   11          6.25    -6.38
2           5.51    -7.07   7           5.98    -6.64   12          6.31    -6.32
3           5.59    -6.94   8           5.99    -6.58   13          6.38    -6.24
4           5.48    -6.87   9           6.12    -6.51   14          6.34    -6.19
5           5.66    -6.79   10          6.18    -6.45   15          6.20    -6.27
==========  ======  ======  ==========  ======  ======  ==========  ======  ======

The schematic sign-off run of commit dc3fcd9 gave 4.98 and -7.60 mV for
comparator 1 at ff_1v98_125.

5. SEL timing
=============

TM is 1 and SEL alternates each cycle, so the right reads alternate 1 and
0. Two testbenches read it. Since commit 0450a53 the test-mode testbench
reads SEL changing at CK rise, as the ports table of the README asks, in its
own transient: after comparators 4, 8 and 12 two more cycles hold VIN at
the centre of code k - 1 and read comparators k - 1 and k + 2, so that over
these cycles and the next SEL changes at every CK rise and the right bit
alternates (9 reads, the own row testmode_sel_at_rise). Before, in run D,
the seltiming testbench read the same on the whole converter in a
transient of its own, with VIN at the centre of code 5 and SEL alternating
between 5 and 6. The sellead testbench holds the clock driver and the
logic as kit cells with ideal comparator outputs and ckl loaded as the
drawn core loads it (400 fF since commit eca2c90, from the clkedge
testbench, layout records, section 6; 0.52 pF in run D). It changes SEL
between 5 and 6 at CK fall with the same 200 ps edge as CK, the moment the
register takes the bit (9 reads, the own row testmode_sel_at_fall), and
bisects, to 25 ps, the largest lead of SEL before CK fall at which the
register still takes the old comparator. That lead is the hold slack of
SEL against CK at the pins: the mux path from SEL to the flip-flop, less
the lag of the logic clock ckd behind CK, less the flip-flop's hold time.

In run D both testbenches had a largest time step of 0.2 ns (note on the
SEL timing testbench's time-out), SEL edges centred on the clock's (note on
the SEL timing testbench's early edges) and the 15 fF ckd wire of the top
(note on the SEL timing testbench's missing ckd wire). Since commit 4c4a1df
the sellead testbench runs at the 0.5 ns largest step of the
whole-converter testbenches, which gave the same reads and leads at
tt_1v80_27 and ff_1v98_125 for 27 % less CPU time. The SEL lead was
bisected on the whole converter too while the core was being drawn (375 ps
at tt_1v80_27, in a run whose commit is not recorded), but that took 26
CPU-minutes over the three corners, and it left for the lighter testbench
(note on CI's CPU with the drawn core). The following table gives the
figures of run F (commit afb3737), in which the logic is the
flow's final netlist, and the leads of run D, with the Yosys netlist.

===========  ========  ==========  ========  ==========  ========  ========
Corner       At rise   ckd lag,    At fall   ckd lag,    SEL lead  SEL lead
             (of 9)    converter   (of 9)    sellead     run F     run D
                       (ps)                  (ps)        (ps)      (ps)
===========  ========  ==========  ========  ==========  ========  ========
tt_1v80_27   9         281         9         284         175       400
ss_1v62_m40  9         400         9         392         325       850
ff_1v98_125  9         235         9         233         100       250
===========  ========  ==========  ========  ==========  ========  ========

The converter's ckd lag is the test-mode testbench's, the sellead
testbench's the lag in its own transient; they stay within 10 ps of each
other. Between runs D and F the logic became the flow's netlist, with a
port buffer (``clkdlybuf4s15_1``) on every input, and the ckl load fell
from 0.52 pF to 400 fF. The lead fell at every corner; no run recorded here
splits it between the two changes. A SEL that changes at CK fall still reads right at all three
corners, but only because the mux path is longer than the clock lag: a
tester whose SEL leads its CK fall by more than 100 ps at ff_1v98_125 takes
the next comparator's bit and rejects a good comparator. Changing SEL at CK
rise leaves about 20 ns of slack on both sides.

With power-down the output register runs on a clock gated by pd, which
arrives later, and in the run of d3bb97f SEL changing at CK fall read 5 of
9 at every corner (note on SEL at CK fall behind a gated clock). Since
commit 85e64a3 the flow holds TM and SEL against ck fall from 0.45 ns
before it. In run G (commit 85e64a3) SEL changing at CK fall read 9 of 9 at
every corner, with a ckd lag of 295, 410 and 243 ps in the sellead
testbench, and the largest SEL lead that still reads right is 1125 ps at
ff_1v98_125, 1150 ps at ss_1v62_m40 and 1.6 ns or more at tt_1v80_27, the
top of the bisection.

6. Power
========

The power testbench holds VIN at the code-15 centre for 22 cycles, then
alternates it between the code-0 and code-15 centres, so that every SR latch
and the logic toggle. Power is the supply's (IBIAS included, as it is drawn
from VDD) plus the ladder's, (VREFH - VREFL) times its current, each averaged
over 20 whole cycles at tt_1v80_27. The following table gives the run of
9c14844. Run D gave 1.8514 mW with the alternating input (datasheet, section
4), and its figure at the code-15 centre is not recorded here.

=====================  ==========
Input                  Power (mW)
=====================  ==========
DC, code-15 centre     1.791
Alternating            1.851
=====================  ==========

The limit is 3 mW. In the run of 9c14844 the ladder took 35 uW of it, more
than twice the first build's, because its strips are a third as long.

7. Run time
===========

The following table gives the wall time of each whole-converter run in the
run of 9c14844, from the time stamps of its files, with eight runs sharing
the eight cores. Every run is one ngspice thread, so its CPU time is close
to its wall time. The time of every ``.ci/run`` is in the CI records.

=========  ===========  ===========  ===========  ======
Testbench  tt_1v80_27   ss_1v62_m40  ff_1v98_125  Cycles
           (s)          (s)          (s)
=========  ===========  ===========  ===========  ======
convert    246          243          238          33
ramp       830          869          787          129
testmode   294          317          306          33
power      335          .            .            44
seltiming  247          213          194          .
=========  ===========  ===========  ===========  ======

From commit 583340f the ramp ran as four parts at once (section 3), which
cut its wall time to under a third of the figures above for about 9 % more
CPU time. Since commit 0403f6b it runs two parts at a time in the sign-off
and four for ``make sim`` (CI records, section 4). The in-place offset
testbench, which holds the whole converter, is in the one-slice records.
The codes testbenches run at ngspice's default tolerance, which halved
their time against the sign-off options' 1e-4. A scratch convert run at
tt_1v80_27 took 134 s of CPU against 241 s, with the same codes. That
scratch run was first written down beside the run of 3987006, and its own
commit is not known.

8. In-place hysteresis on the drawn core
========================================

The in-place testbench (``benches/inplace.sp``) bisects one comparator on
its own output in the whole converter, after a cycle that decided 0 and
after one that decided 1, to 0.04 mV. It runs from the crossings
configuration, ``signoff sim benches/crossings.toml inplace --corner
tt_1v80_27,ff_1v98_125 --at tap=1,8,15 -j 6``, here on commit faab130 with
the drawn core (C-only extraction, the ckl strap and the reference wires)
and the flow's gate netlist. The following table gives its figures, in mV.

===========  ====  ==========  ==========  ==========
Corner       Tap   Tap shift   Offset      Hysteresis
===========  ====  ==========  ==========  ==========
tt_1v80_27   1     +0.815      -0.254      +0.039
tt_1v80_27   8     0.000       -0.137      -0.039
tt_1v80_27   15    -0.815      -0.176      +0.039
ff_1v98_125  1     +0.902      -0.488      +0.039
ff_1v98_125  8     0.000       -0.293      -0.039
ff_1v98_125  15    -0.902      -0.371      -0.039
===========  ====  ==========  ==========  ==========

Every hysteresis is one bisection step of 0.04 mV, so none is resolved,
against the 0.2 mV of the one-slice row hysteresis. The six runs took
2258 CPU-seconds, side by side.

9. Power-down
=============

The powerdown testbench (``benches/powerdown.sp``) holds the whole converter
with the drawn core and the flow's netlist of the logic. VIN sits at code
11's centre. PD rises 10 ns into the high phase of CK that starts at 100 ns
and falls at 275 ns, 5 ns before a CK fall, so that the truncated high phase
is the ready count's first cycle and RDY offers the earliest decision that
any phase of PD can give. The current from VDD is averaged over two cycles
from 60 ns after PD rises, with IBIAS's 10 uA, which the bench draws from
VDD, taken out. The tail current is read through six tail units on a copy of
the core's vbn, 0.5 ns before every CK rise after PD falls, against its
value before PD rises, with VIN held until three cycles after the first
ready decision (note on the tail current following VIN). Then come tap 8
plus and minus 1 mV and the 16 code centres. The following table gives run
G of the README (commit 85e64a3).

===========  ============  ===========  ============  ========  ========  ========
Corner       VDD current   Tail within  First ready   Margin    Codes     Held
             in PD (uA)    1 % (cycle)  decision                right     reads
                                        (cycle)                 (of 22)   (of 13)
===========  ============  ===========  ============  ========  ========  ========
tt_1v80_27   0.84          7            9             2         22        13
ss_1v62_m40  0.69          8            9             1         22        13
ff_1v98_125  22.55         8            9             1         22        13
===========  ============  ===========  ============  ========  ========  ========

The held reads are D and RDY read once a cycle from 25 ns after PD rises
until RDY rises: D at the code taken before power-down and RDY low in
every one. Leakage is most of the current in power-down. The bias
wake-up testbench of the periphery configuration (``benches/biaswake.sp``)
drives the drawn bias and 15 preamp schematics with PD and wake as the logic
does and reads the tail within 1 % from cycle 7 (tt_1v80_27, ff_1v98_125)
and 8 (ss_1v62_m40) in the same run.

With PD held high, IBIAS brings the filter capacitor within 0.5 mV of its
final voltage in 0.42, 0.40 and 0.44 us at tt_1v80_27, ss_1v62_m40 and
ff_1v98_125 from 0 V (the bias and 15 preamp schematics of commit a7d8a7f,
unchanged since, plain ngspice outside CI), so the datasheet asks for PD high for at least
1 us after IBIAS comes up. The first design of the bias and its switches
was tried on schematics in plain ngspice, outside CI; the notes on the
wake-up slewed from IBIAS, on the bias switches at ss and on the
fast-charge kick give those runs.
