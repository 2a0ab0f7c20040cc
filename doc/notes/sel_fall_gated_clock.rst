=====================================
SEL at CK fall behind a gated clock
=====================================

What was seen
   In the ``.ci/run`` of commit d3bb97f the row testmode_sel_at_fall read 5
   of 9 at every corner: with SEL changing at CK fall, the output register
   took the new comparator's bit in four reads. Run F had read 9 of 9.

Cause
   The output register now runs on ck or pd, so that the fall that a PD
   rise cuts short cannot load D, and the flow built a clock tree for that
   gated clock behind the one for ck. Its clock arrived later than before,
   while nothing in the constraints held TM and SEL against ck fall. The
   clock driver's ckd lags CK by 243 to 410 ps (sellead testbench, ff and
   ss), so a SEL edge at CK fall reaches the logic that much before its ck.

Fix
   ``flow/constraint.sdc`` times the hold of TM and SEL against ck fall from
   0.45 ns before it, and the flow adds delay cells on those inputs. The
   sellead testbench then read 9 of 9 at tt_1v80_27, ss_1v62_m40 and
   ff_1v98_125 (``signoff sim`` on commit 85e64a3).
