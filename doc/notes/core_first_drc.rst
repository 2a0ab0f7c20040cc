=====================================
DRC errors of the first drawn core
=====================================

What was seen
   The first cut of ``layout/vaslo_core.py`` matched its schematic in
   netgen at once, but ``make extract CELL=vaslo_core`` counted 126 errors
   in Magic's full DRC (commit 2e20dd4 before its fixes): met2 spacing at
   every slice boundary, via1 width and overlap at the clock driver's
   rails, met3 minimum area at two via stacks and met3 spacing at the right
   end of the array.

Cause
   Each slice lands its vss straps on its three vss rails with via pads
   that end 0.08 um from the slice's edge, which is harmless in one slice
   and 0.08 um from the neighbour's pads in the array. The supply stacks of
   the clock driver added via1 cuts on rails that already carry a met2
   strap with its own cuts. The vbn and ckl drops had bare 0.4 um met3
   pads (0.16 um2), and the ladder's substrate riser sat 0.1 um from the
   right dummy's vref tie.

Fix
   The core joins each boundary's via pads into one met2 bridge, lands only
   via2 on rails that carry a met2 strap, grows the drops' met3 pads to
   0.4 x 0.7 um and takes the ladder's substrate riser up at the array's
   left end. The core then had no error in Magic's full DRC and in
   KLayout's sky130 deck (``signoff run signoff/core.toml`` of commit
   e3f8c13).
