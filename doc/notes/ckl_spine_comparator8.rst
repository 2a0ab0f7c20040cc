=====================================
ckl feed over comparators 8 and 9
=====================================

What was seen
   With the first drawn core, comparator 8's in-place threshold sat apart
   from its neighbours: -0.55 mV against -0.05 to -0.15 mV for comparators
   7 and 9 at tt_1v80_27 and -0.95 mV against -0.25 mV at ff_1v98_125
   (model testbench's search, ``signoff run signoff/vaslo.toml`` of commit
   071a476), and -1.05 mV on its own output at ff_1v98_125 (core
   configuration, commit e3f8c13). Every row still held, but the model,
   which draws the other twelve offsets through those of comparators 1, 8
   and 15, agreed only to 0.030 LSB at ff_1v98_125 against 0.007 LSB
   before.

   The first fix (below) was judged against comparators 1 and 15 alone. In
   run D (commit 0403f6b) comparators 7, 8, 9 and 10 read -0.31, -0.61,
   -0.11 and -0.31 mV at ff_1v98_125 and -0.22, -0.32, -0.02 and -0.12 mV
   at tt_1v80_27, each less its tap's pull from the references, so
   comparator 8 still sat 0.40 and 0.20 mV below the mean of 7 and 9 and
   comparator 9 above it. The model's agreement was 0.0136 LSB.

Cause
   The met5 spine that first brought ckl down to the ckl line ran over the
   middle of slice 8, across its StrongARM and SR latch. The StrongARM's
   cross-coupled wires meet the axis with one of them jumping the other on
   met3, so the spine above them could not couple the two alike. Moved over
   the vss strap between slices 8 and 9, the spine and its met4 stub across
   slice 8 into its clock riser were still the only ckl wiring over any
   live slice, and the mirror-symmetric StrongARMs put opposite outputs of
   slices 8 and 9 next to that boundary.

Fix
   ckl now leaves the clock driver at the array's left end and runs on a
   1 um met4 strap at the height of the slices' own ckl line, across every
   slice and both dummies, landing by one via3 on each of the two clock
   risers of every live slice. Every comparator sees the same clock wiring,
   mirror-symmetric within its slice, and no slice's riser carries the
   array's clock charge. The model testbench's search (``signoff sim
   signoff/vaslo.toml model`` on commit eca2c90, at tt_1v80_27 and
   ff_1v98_125) reads every comparator from 2 to 14 within
   0.05 mV of the mean of its two neighbours at tt_1v80_27 and within
   0.10 mV at ff_1v98_125, comparator 8 at 0.00 mV at both, with the search
   resolving each threshold to 0.1 mV. The model agreed to 0.0064 LSB at
   tt_1v80_27 and 0.0030 LSB at ff_1v98_125.

   The whole sign-off run of commit afb3737 (run F of the README) read the
   same at every corner: every comparator from 2 to 14 within 0.05 mV of
   the mean of its neighbours at tt_1v80_27 and ss_1v62_m40 and within
   0.10 mV at ff_1v98_125 (comparator 2), comparator 8 at 0.00 mV at all
   three, and the model agreeing to 0.0072 LSB at worst (ss_1v62_m40).
