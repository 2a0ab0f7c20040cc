=====================================
Merged via cuts in the StrongARM
=====================================

What was seen
   The first drawn slice was clean in Magic's full DRC, but KLayout's
   sky130 deck in ``signoff run signoff/slice.toml`` reported eight
   ``via.1a_b`` errors (a via longer than 0.15 um) in the StrongARM's dn
   and dp strap.

Cause
   The input pair's outer diffusion column and the cross-coupled nfet's
   column lay 0.15 um apart in x, and each got its own via1 onto the same
   met2 strap. The two cuts overlapped into one 0.30 um shape, which
   Magic reads as a via array and KLayout as one oversized cut.

Fix
   The dn and dp nodes run on met1 in line with the cross-coupled nfet's
   outer column and need no via there. The script now places no cut twice,
   and a flattened check of the GDS found no overlapping or touching cuts
   of any kind.
