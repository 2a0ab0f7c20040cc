====================================
VASLO crossing records
====================================

The specification's ranges cross where slow transistors meet fast passives,
fast transistors meet slow passives, and the fast corner runs at the lowest
supply. Each block's shortest testbench ran once at those crossings, outside
CI, on commit 9c14844 with every drawn block extracted (sections 2 and 3),
and the convert testbench ran again on the drawn core on commit 0403f6b
(section 4, run E of the README). ``benches/crossings.toml`` includes the sign-off configuration and
adds two corners, so CI never runs them.

1. Corners
==========

The following table lists the crossings. The references stay at 0.9 and
1.3 V.

==============  =======  ======  ===========  ======================
Crossing        Process  VDD     Temp (C)     Poly R and MIM C
==============  =======  ======  ===========  ======================
ss_lowrc        ss       1.62    -40, 125     low
ff_highrc       ff       1.98    -40, 125     high
ff at 1.62 V    ff       1.62    125 (-40)    low (ff_1v98_125 with
                                              ``--at vdd=1.62``)
==============  =======  ======  ===========  ======================

Slow and cold (ss_1v62_m40) is a sign-off corner, and its figures are in the
other records.

Commands, each from a copy of the tree so that no two runs share a build
folder::

    signoff sim benches/crossings.toml preamp  --corner ss_lowrc,ff_highrc --at temp=-40,125 -j 4
    signoff sim benches/crossings.toml preamp  --corner ff_1v98_125 --at vdd=1.62
    signoff sim benches/crossings.toml offset  --corner ss_lowrc,ff_highrc --at temp=-40,125 --samples 0 -j 4
    signoff sim benches/crossings.toml offset  --corner ff_1v98_125 --at vdd=1.62 --samples 0
    signoff sim benches/crossings.toml regen   --corner ss_lowrc,ff_highrc --at temp=-40,125 -j 2
    signoff sim benches/crossings.toml regen   --corner ff_1v98_125 --at vdd=1.62 --at temp=-40,125 -j 2
    signoff sim benches/crossings.toml convert --corner ss_lowrc,ff_highrc -j 2
    signoff sim benches/crossings.toml convert --corner ff_1v98_125 --at vdd=1.62
    signoff sim benches/crossings.toml inplace --corner ss_lowrc,ff_highrc --at tap=1,8,15 -j 3
    signoff sim benches/crossings.toml inplace --corner ff_1v98_125 --at vdd=1.62 --at tap=1,8,15 -j 3

2. One slice and its preamp
===========================

The following table holds the preamp (schematic), offset and regen runs.
Every figure meets its row.

==============  ====  ======  ======  ======  ======  =====  ======  ======
Crossing        Temp  Gain    Pair    Tail    Offset  tau    Delay   q
                (C)   gm*R    margin  margin  (mV)    (ps)   1 mV    glitch
                              (mV)    (mV)                   (ns)    (mV)
==============  ====  ======  ======  ======  ======  =====  ======  ======
ss_lowrc        -40   7.70    396     169     -0.166  59.1   1.236   0.62
ss_lowrc        125   6.23    267     188     -0.186  63.0   1.110   0.48
ff_highrc       -40   10.45   507     214     -0.225  24.2   0.509   0.88
ff_highrc       125   8.48    375     236     -0.244  34.8   0.569   1.34
ff at 1.62 V    -40   8.04    332     212     .       34.6   0.849   0.63
ff at 1.62 V    125   6.48    204     234     -0.225  46.7   0.803   0.95
==============  ====  ======  ======  ======  ======  =====  ======  ======

The offset runs at each corner's temperatures only where the command names
them, so a dot marks a run that was not made. The hysteresis of every offset
run read 0.020 mV. The least gain is 6.23 at ss_lowrc and 125 C, where low
poly resistance and hot, slow devices meet, against 6 required: the
narrowest margin of these runs. The preamp pole falls to 185 MHz at
ff_highrc and 125 C.

3. Whole converter
==================

The following table holds the convert and inplace runs, each at its
corner's own temperature. Every code centre reads right and every in-place
offset meets its row.

==============  ====  ========  ==========  ==========  ==========  =============
Crossing        Temp  Codes     Tap 1 (mV)  Tap 8 (mV)  Tap 15      Largest
                (C)   right                             (mV)        hyst. (mV)
==============  ====  ========  ==========  ==========  ==========  =============
ss_lowrc        -40   16 of 16  -0.254      -0.137      -0.176      0.039
ff_highrc       125   16 of 16  -0.332      -0.215      -0.254      0.039
ff at 1.62 V    125   16 of 16  -0.293      -0.137      -0.254      0.039
==============  ====  ========  ==========  ==========  ==========  =============

The in-place hysteresis reads in steps of 0.08 mV. The same runs on commit
3987006, whose ladder had 3.7 um strips, met every row too, but comparator 8
in place showed 0.27 mV of hysteresis at ff_highrc, above the 0.2 mV that the
plan sets for the one-slice hysteresis row (0.020 mV at the same crossing).
Tap 8 is the ladder's slowest node, and high poly resistance at 125 C slows
it further, so the kick of the preceding 100 mV VIN step had not died at the
next decision. The strips were shortened to 2.5 um (note on the kickback
offset in place), which gives the table above. No row judges the in-place
hysteresis.

4. The drawn core
=================

Once the analog core was drawn whole, the convert testbench, the shortest
one that holds it, ran again at the three crossings on commit 0403f6b (run E
of the README), with the core's C-only extraction in place of the estimated
top-level wiring:

    signoff sim benches/crossings.toml convert --corner ss_lowrc --out build/signoff/cross_ss_lowrc
    signoff sim benches/crossings.toml convert --corner ff_highrc --out build/signoff/cross_ff_highrc
    signoff sim benches/crossings.toml convert --corner ff_1v98_125 --at vdd=1.62 --out build/signoff/cross_ff162

The following table gives their figures. Tap 8 and VIN are read at each
rise of the bench clock, before ckl moves, against tap 8's ideal level and
the level applied to VIN.

==============  ====  ========  ==================  ==================
Crossing        Temp  Codes     Largest tap 8       Largest VIN
                (C)   right     error (mV)          error (mV)
==============  ====  ========  ==================  ==================
ss_lowrc        -40   16 of 16  0.005               0.024
ff_highrc       125   16 of 16  0.013               0.031
ff at 1.62 V    125   16 of 16  0.009               0.040
==============  ====  ========  ==================  ==================

The one-slice, preamp and in-place runs of sections 2 and 3 were not rerun
on the drawn core.
