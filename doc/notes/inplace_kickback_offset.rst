======================================
Kickback offset of the slices in place
======================================

What was seen
   With all 15 slices on the ladder and the shared VIN (1 kOhm into about
   1.74 pF), comparator 1 tripped at -1.93 mV at tt_1v80_27 and -3.42 mV at
   ff_1v98_125 on the schematic, against 2 mV and 3 mV, while the one-slice
   offset testbench read -0.45 and -1.11 mV at tap 8. The converter's own
   ramp put transition 1 between 0.9203 and 0.9234 V with tap 1 at
   0.92533 V.

Cause
   When ckl rises, each StrongARM input pair kicks its preamp outputs by
   about 200 mV, and the preamp pair carries that kick on to VIN and to its
   tap through its gate capacitances. One slice alone kicks VIN through
   1 kOhm into its own gate, which settles in 0.1 ns. In place, 15 slices
   kick VIN together, which settles with about 1.7 ns, while the tap
   settles faster. The other 14 latches decide within a few hundred ps and
   their kick depends on how far VIN lies from their own taps, so it
   reaches the slice under test before its latch has resolved. At tap 1
   every other slice decides 0, which gives the largest error.

Fix
   The kick is cut at its source and divided on the way. The StrongARM
   input pair shrinks from w=4 l=0.3 nf=2 (1.2 um2 of gate) to w=2 l=0.15
   (0.3 um2), and each preamp output carries a 25 fF MIM capacitor. The
   capacitors alone raised the hysteresis at tap 8 in place, because a
   100 mV VIN step kicked tap 8 by 22 mV through the preamp gates and the
   ladder, loaded by 15 pairs, settled with about 3.7 ns and left 0.26 mV
   at the next decision. The ladder's strips were shortened from 7.4 to
   3.7 um, which halves every segment and left 0.045 mV. The offset sigma
   at ff_1v98_125 rose from 2.40 to 3.26 mV, as the smaller latch pair
   carries more of its own offset. tau at ss_1v62_m40 and 125 C read 44.8 ps
   on the schematic without wire loads (48.2 ps on the first build), and
   69.6 ps on the extracted slice (one-slice records).

Trials
   The following table gives the in-place offsets of the trials on the
   schematic (``signoff sim signoff/vaslo.toml inplace --schematic`` on
   copies of the tree, an 80 mV bracket after a 0 and 2.5 mV after a 1), and
   tau from ``signoff sim signoff/vaslo.toml regen`` at ss_1v62_m40 and
   125 C. A dot marks a run that was not made.

   ============================  ======  ======  ==========  =====
   Trial                         Tap 1   Tap 1   Hysteresis  tau
                                 tt      ff      tap 8, ss   ss 125
                                 (mV)    (mV)    (mV)        (ps)
   ============================  ======  ======  ==========  =====
   first build                   -1.93   -3.42   .           48.2
   50 fF on each output          -0.25   -0.49   -0.43       .
   25 fF on each output          -0.53   -1.00   -0.35       .
   latch pair w=1 l=0.3          -0.14   -0.64   -0.20       91.6
   latch pair w=2 l=0.15         -0.84   -1.50   -0.27       50.0
   w=1 l=0.15, short ladder      -0.53   -1.19   -0.04       64.5
   w=2 l=0.15, 50 fF, short      -0.10   -0.21   -0.12       50.0
   w=2 l=0.15, 25 fF, short      -0.25   -0.49   -0.04       50.0
   ============================  ======  ======  ==========  =====

   The last row was kept at first. The smaller latch pair alone costs tau, since it
   degenerates the cross-coupled pair, and the capacitors alone cost
   hysteresis. The first build's row comes from the design review's
   simulation and the one-slice records. The tau of the last three rows was
   measured with the same latch in the w=2 l=0.15 trial, whose cells still
   held their estimated wire loads.

Crossings
   The crossing runs of commit 3987006 (crossing records) found comparator 8
   in place with 0.27 mV of hysteresis at ff_highrc (fast devices, high
   poly resistance and MIM capacitance, 125 C), where the ladder is slowest
   for its loads. The strips were shortened again, from 3.7 to 2.5 um. A
   trial of that ladder (``signoff sim benches/crossings.toml inplace
   --corner ff_highrc,ss_1v62_m40 --at tap=8,1``, drawn blocks extracted)
   read 0.04 mV of hysteresis at tap 8 of both corners, with offsets of
   -0.21 and -0.06 mV there and -0.33 and -0.14 mV at tap 1. The ladder
   then draws about 90 uA, which moves taps 1 and 15 by about 0.7 mV through
   the 10 Ohm references. The testbenches refer to each tap's own voltage and
   endpoint INL ignores the shift.
