=====================================
Latch clock edge too slow at ss, cold
=====================================

What was seen
   The first clock driver, with a 48 um PMOS in its last stage, gave a ckl
   rise of 155 ps (10 to 90 %) into 0.4 pF at ss_1v62_m40, against 150 ps
   allowed. The fall was 97 ps.

Cause
   At 1.62 V and -40 C the slow PMOS carries well under half the NMOS current
   for its width, so the rising edge set the limit.

Fix
   The last PMOS was widened to 64 um and the stage before it to 18 um. The
   rise is now 121 ps at ss_1v62_m40 and 113 ps at ss, 125 C, in a scratch
   testbench with 0.4 pF on ckl and 60 fF on ckd (schematic, not kept in the
   repository).
