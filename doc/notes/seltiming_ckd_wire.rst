==========================================
SEL timing testbench's missing ckd wire
==========================================

What was seen
   The seltiming testbench loaded the clock driver's ckd output with the
   logic's clock pins alone, while the top adds 15 fF of estimated wire on
   ckd. The logic clock's lag behind CK, which sets how far SEL may lead CK
   fall, was read short.

Cause
   The testbench took its ckl load from the whole-converter estimate but not
   its ckd wire.

Fix
   The testbench carries the same 15 fF on ckd. The lag grew by 13 to 16 ps,
   to 249, 338 and 205 ps, and the SEL lead that still reads fell from 650
   to 625 ps at ss_1v62_m40 and from 200 to 175 ps at ff_1v98_125; it stayed
   300 ps at tt_1v80_27 (whole-converter records, section 5). The reads with
   SEL at CK rise stayed 9 of 9.
