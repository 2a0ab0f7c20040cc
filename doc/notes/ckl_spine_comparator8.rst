=====================================
ckl spine over comparator 8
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

Cause
   The met5 spine that brings ckl down to the ckl line ran over the middle
   of slice 8, across its StrongARM and SR latch, and dropped onto the line
   through a via stack between the StrongARM's input risers. No other slice
   has ckl over its inside. The StrongARM's cross-coupled wires meet the
   axis with one of them jumping the other on met3, so the spine above
   them cannot couple the two alike.

Fix
   The spine now comes down over the merged vss strap between slices 8 and
   9 and reaches the ckl line through a met4 stub into slice 8's own clock
   riser, which is on ckl already. Comparator 8 then read -0.15 mV at
   tt_1v80_27 and -0.45 mV at ff_1v98_125 on its own output, in line with
   comparators 1 and 15 (``signoff sim signoff/core.toml tapoffsets`` on
   the fixed layout). The ckl delay from the driver is 4.2 ps to slice 1,
   1.0 ps to slice 8 and 3.8 ps to slice 15.
