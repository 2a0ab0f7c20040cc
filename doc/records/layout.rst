====================================
VASLO slice layout records
====================================

The slice is drawn by ``layout/vaslo_slice.py`` with gdstk as one cell,
``vaslo_slice``, 20.0 um wide and 55.6 um tall, with the preamp at the bottom,
the StrongARM above it and the buffers with the SR latch at the top. Slices
abut side by side on a 20 um pitch, and each edge carries vdd inside and vss
outside on met3, so the vss straps of neighbouring slices merge. vin, vbn and
ckl cross the slice on met2 at the left edge, vref enters on met3 at the
bottom, and q and the supplies leave on met3 at the top.

.. image:: ../slice_layout.png
   :width: 200

1. Matching
===========

The following table lists how each matched group is drawn.

=====================  ==========================================================
Group                  Drawing
=====================  ==========================================================
preamp pair            16 fingers of 5/0.5 um in two-finger units ABBABAAB, one
                       dummy finger at each end tied to the tail; both gate bars
                       below the pair, every output wire above it
load resistors         six 0.69 um strips of 15.25 um, dummy, outp, outp, outn,
                       outn, dummy; each load is two strips in series
output capacitors      two 3.4 x 3.4 um MIM capacitors, mirror images beside the
                       loads, bottom plates on vss
StrongARM              mirror-symmetric about the vertical axis; the two
                       cross-coupling wires cross at the axis
buffers and SR latch   the two buffer paths mirror each other; one qb dummy in
                       each half
=====================  ==========================================================

2. Checks
=========

The following table gives the checks of the drawn slice from ``signoff run
signoff/slice.toml`` on commit 9c14844 and from ``make layout extract``.

=========================================  ========================================
Check                                      Result
=========================================  ========================================
KLayout sky130 deck and Magic full DRC     no violation
signoff LVS (Magic extraction, netgen)     43 devices and 7 ports match
``make extract``, Magic full DRC           0 errors
``make extract``, netgen LVS               netlists match
C-only extraction                          127.5 fF of wiring
=========================================  ========================================

The configuration's own row, the slice's offset at tap 8 with the
testbench's ladder, bias and clock driver included as schematics, read
-0.42 mV at worst (ff_1v98_125) against 3 mV, and its planted layout fault
(a tail column left open) was caught by LVS. ``make extract
CELL=vaslo_preamp``, ``vaslo_strongarm`` and ``vaslo_srlatch`` each give 0
DRC errors and a netgen match. The first cut was clean in Magic
but showed eight merged via cuts to KLayout (note on merged via cuts).

3. Extracted capacitance of matched nets
========================================

The following table sums the C-only netlist that ``signoff run
signoff/slice.toml --only drc,lvs,pex`` wrote, per net and per pair of nets,
for the first cut and for the drawing kept. pp and pn are the preamp outputs,
sp and sn the StrongARM outputs, dn and dp its input pair's drains, and ap,
an, bp and bn the buffer nodes.

===========================  ===============  ===============
Nets (fF)                    First cut        Kept
===========================  ===============  ===============
pp / pn, total               12.78 / 12.38    10.59 / 10.68
pp-vref / pn-vin             2.77 / 1.54      1.13 / 1.14
pp-vin / pn-vref             0.15 / 0.40      0.07 / 0.09
pp-vdd / pn-vdd              1.23 / 1.52      1.44 / 1.47
pp-vss / pn-vss              2.46 / 2.60      4.08 / 4.12
load junctions, total        1.48 / 2.30      1.42 / 1.42
sp / sn, total               6.16 / 6.13      6.29 / 6.23
sp-ckl / sn-ckl              0.30 / 0.47      0.31 / 0.30
dn / dp, total               2.67 / 2.68      2.24 / 2.24
ap / an, total               2.16 / 2.03      2.17 / 2.17
bp / bn, total               2.03 / 1.89      2.03 / 2.08
q / qb, total                2.97 / 4.00      3.07 / 5.22
===========================  ===============  ===============

Two wires that swap sides must cross on the axis, so one jumps the other on
met3. That leaves pn 0.1 fF above pp and sn-vss 0.06 fF above sp-vss. qb
carries about 2.2 fF more wire than q inside the cell, close to the 2 fF of
wire that q drives outside it. The first cut's couplings moved the extracted
offset to +0.85 mV at tt_1v80_27 (note on the extracted slice offset).

4. Ladder, bias and clock driver
================================

``layout/vaslo_periphery.py`` draws the three other analog blocks with the
slice script's helpers into ``build/layout/vaslo_periphery.gds``, so that
every testbench simulates them extracted too. ``signoff run
signoff/periphery.toml`` judges them, and its own rows hold the ckl edges of
the clock driver. The following table gives each cell and its checks in
the sign-off run of commit 9c14844.

==============  ==============  ==============================  ===========  =========
Cell            Size (um)       Drawing                         LVS          Wiring
                                                                             (fF)
==============  ==============  ==============================  ===========  =========
vaslo_ladder    326.0 x 8.3     48 strips of 1.41 x 2.5 um in    match        94.0
                                16 segments of three, one
                                segment every 20 um, taps on
                                one line at the slice pitch
vaslo_bias      43.7 x 33.2     diode, five 17 um strips in      3 devices    95.2
                                series, 30 x 30 um MIM           match
vaslo_clkdrv    19.0 x 18.9     two rows of fingers, ckl on a    12 devices   72.1
                                2 um met3 bus                    match
==============  ==============  ==============================  ===========  =========

All three have no violation in KLayout's sky130 deck and Magic's full DRC,
and ``make extract CELL=...`` gives 0 errors and a netgen match for each.
The ckl rise and fall into 0.4 pF are 128 ps at worst (ss_1v62_m40, -40 C
for the rise and 125 C for the fall) against the 150 ps of their own rows.
The ladder was first drawn as one 101 um row with alternating segments. It
is now drawn at the slice pitch for the core (section 5), and its size, LVS
and wiring in the table are those of run D.

For power-down the bias gained a row over its filter resistor, in the
corner that the clock driver leaves free: the pd inverter, the pull-down,
the hold switch, the fast-charge switch with its dummy and the wake
inverter, the three lvt switches under one lvtn implant, with their own
vdd and vss rails. The capacitor's top plate is now vcap, and vbn leaves
the hold switch. The bias grew to 43.7 x 42.0 um. The clock driver's first
inverter became a NAND of ck and pdb with its own pd inverter, 3 um wider,
and the core moves it left by as much, so ckl and ckd stay where they were.
``layout/lvs.tcl`` now drops shorted dummies from both netlists in
``make extract``, as netgen could not match the bias's dummy switch
otherwise; signoff's own LVS compares it. In run G of the README (commit
85e64a3) ``signoff run signoff/periphery.toml`` matched the bias's 11
devices and 6 ports and the clock driver's 16 devices and 6 ports, with
no DRC violation in KLayout's deck or Magic's.

5. Analog core
==============

``layout/vaslo_core.py`` draws ``vaslo_core`` into
``build/layout/vaslo_core.gds``. It places the slice, the ladder, the bias
and the clock driver drawn by the two other scripts, which it imports, and
draws only the wiring between them. The core is 392.0 x 81.2 um. The 15
slices abut on the 20 um pitch between two end dummies, which are slices
with their vin, vref, vbn and ckl tied to vss, so comparators 1 and 15 have
the neighbours that comparator 8 has. The slices' vin, vbn and ckl lines
stop 0.15 um short of each edge, so that a met2 jumper joins every pair of
real neighbours and none joins a dummy.

.. image:: ../core_layout.png
   :width: 600

The following table lists how each net of the core is drawn.

=============  ===============================================================
Net            Drawing
=============  ===============================================================
tap1..tap15    the ladder at the slice pitch under the array, segment k
               midway between taps k - 1 and k, so every tap reaches its
               slice's vref by the same 12.6 um of met3
VREFL, VREFH   met1 from the core's bottom edge, each beside its own end
               of the ladder, on the same 5.25 squares (656 mOhm each,
               printed by the script, which writes both for the
               testbenches), apart from every other current
VIN            a 2 um met4 bus under the array from the left edge, with a
               met3 riser to the centre of each slice's vin line
vss            the slices' vss straps, merged at each boundary, drop into a
               5.5 um met4 bus under the array; its pin is at the centre
vdd            the slices' vdd straps rise into a 3 um met4 bus over the
               array
ckl            from the clock driver at the array's left end down a 2 um
               met4 drop (a 12-cut via3 array) onto a 1 um met4 strap at
               the height of the slices' ckl line, which crosses every
               slice and both dummies and lands by one via3 on both clock
               risers of each live slice, so that no slice carries more
               of ckl than its neighbours
vbn            met4 from the bias's vbn pin, round the capacitor's top
               edge and under the dummy into slice 1's vbn line, then the
               abutted line
pd, wake       pd on met2 from the left edge to the clock driver with a met3
               drop to the bias, wake on met3 down from the top edge, which
               faces the logic, to the bias
t1..t15, ckd   met3 straight up to the edge that faces the logic
=============  ===============================================================

The following table gives the checks of the core from ``signoff run
signoff/core.toml`` in run G (commit 85e64a3, with power-down) and from
``make extract CELL=vaslo_core``.

=========================================  ========================================
Check                                      Result
=========================================  ========================================
KLayout sky130 deck and Magic full DRC     no violation
signoff LVS (Magic extraction, netgen)     840 devices and 25 ports match
``make extract``, Magic full DRC           0 errors
``make extract``, netgen LVS               netlists match
C-only extraction                          2642 fF of wiring
planted fault core_jumpers_one_short       caught by LVS
=========================================  ========================================

The following table gives the wiring capacitance of the core's own nets in
the C-only extraction that the whole-converter testbenches simulated, from
``signoff sim signoff/vaslo.toml convert`` on commit 02214dc (the ckl spine)
and from the extraction of run F (commit afb3737, the ckl
strap), against the estimates that the top level carried before the core was
drawn.

==========  ===============  ===============  ===============
Net         02214dc (fF)     afb3737 (fF)     Estimate (fF)
==========  ===============  ===============  ===============
VIN         218.3            218.2            60
ckl         198.0            190.2            80
vbn         221.0            221.0            100
tap1        16.6             16.6             20
tap8        16.6             16.6             20
tap15       16.2             16.2             20
==========  ===============  ===============  ===============

The extraction keeps capacitance only, so no simulation sees the drop along
the vss wiring or the skew along ckl. ``make layout`` prints both from the
drawn geometry with typical sheet resistances (met2 0.125, met3 and met4
0.047, met5 0.0285 Ohm/sq) and the cut resistances of the kit's Magic tech
file (via 4.5, via2 and via3 3.41 Ohm a cut). The vss drop counts each
slice's 60 uA tail and 4.5 uA of latch current into its two edge straps, the
single via and via2 cut that each strap takes from the slice's met1 rail, 40
uA of clock driver current at the array's left end, and leaves out the
slices' met1 rails, which run in parallel with the bus. The cuts add the
same 0.24 mV under every tail. The ckl delay is the Elmore delay of the
clock driver's 12-cut via3 feed, the met4 drop and strap, and the one via3
into each clock riser, with the net's 400 fF (section 6) spread evenly
over the 30 risers.

==============================================  ================  ================
Figure (``make layout``, run F, afb3737)        Slice 1, 15       Slice 8
==============================================  ================  ================
vss of the tail less that of the bias diode     0.27, 0.21 mV     -0.06 mV
ckl Elmore delay from the clock driver          1.0, 3.6 ps       2.9 ps
==============================================  ================  ================

The figures of commit 22364d8, with the ckl spine over slices 8 and 9 and no
cut counted, were 0.03, -0.03 and -0.30 mV of vss drop and 4.2, 3.8 and 1.0
ps of ckl delay at slices 1, 15 and 8. The largest drop, 0.27 mV at slice 1,
is within the 0.7 mV that keeps every tail within 1 % (1 mV of vss moves a
tail by 1.1 to 1.4 %). The tails testbench (own row tail_spread) puts the
printed drops under the vss of 15 preamp schematics fed by the drawn bias
and reads the tail currents at the operating point. It read a spread of
0.42 % (tt_1v80_27), 0.48 % (ss_1v62_m40) and 0.35 % (ff_1v98_125) in run F.
The following table gives its figures from ``signoff sim
signoff/vaslo.toml tails`` on commit e3f8c13, before the cuts were counted.

=============  ==========  ==========  ==========  ============
Corner         Tail 1      Tail 8      Tail 15     Spread
=============  ==========  ==========  ==========  ============
tt_1v80_27     58.71 uA    58.95 uA    58.76 uA    0.41 %
ss_1v62_m40    57.90 uA    58.18 uA    57.96 uA    0.48 %
ff_1v98_125    59.48 uA    59.69 uA    59.52 uA    0.35 %
=============  ==========  ==========  ==========  ============

6. Clock edges on the drawn core
================================

The clkedge testbench (``benches/clkedge.sp``, the core configuration)
holds the extracted core with static inputs, VIN at the centre of code 8,
and reads the 10 to 90 % edges of the core's own ckl net in the first cycle.
Beside the core, 16 clock drivers drawn alone, on a supply of their own,
drive lumped loads of 0.25 to 1 pF, and the load whose rise matches the
core's is printed, so that the testbenches that do not hold the core (the
SEL-lead testbench, the one-slice fixture) and the layout script's estimate
can load ckl with it. The same run reads the 15 comparators' first decision
(row core_decisions, typical corner only). The following table gives the
figures of run F (commit afb3737).

=====================  ============  ============  ================  =============
Corner                 Rise (ps)     Fall (ps)     Matching load     Decisions
=====================  ============  ============  ================  =============
tt_1v80_27, 27 C       91.1          80.3          403 fF            15 of 15
tt_1v80_27, -40 C      89.7          69.8          398 fF            15 of 15
tt_1v80_27, 125 C      93.8          94.2          408 fF            15 of 15
ss_1v62_m40, -40 C     121.5         89.8          377 fF            15 of 15
ss_1v62_m40, 125 C     115.0         111.5         398 fF            15 of 15
ff_1v98_125, -40 C     73.4          58.9          418 fF            15 of 15
ff_1v98_125, 125 C     84.5          92.0          426 fF            15 of 15
=====================  ============  ============  ================  =============

The rows ckl_rise and ckl_fall judge the six runs at -40 and 125 C (at most
150 ps); the worst are the rise at ss_1v62_m40, -40 C and the fall at
ss_1v62_m40, 125 C. The matching load lies between 377 and 426 fF, so the
SEL-lead testbench, the one-slice fixture (14/15 of it for the other
slices) and the layout script take 400 fF. Before, the rows loaded the
clock driver alone with a lumped 0.4 pF, the SEL-lead testbench with
0.52 pF and the fixture with 350 fF. A maximum time step of 50 ps in place
of 20 ps read the same edges at tt_1v80_27, -40 C to 0.02 ps (89.713 and
69.77 ps, a direct ngspice run of the signoff deck of this run) for 17 %
less CPU time; the testbench keeps 20 ps.
