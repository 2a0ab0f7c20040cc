=====================================
Ladder row without a supply
=====================================

What was seen
   The first ``.ci/run`` with the periphery configuration's own row
   tap_shift (clean clone of commit be574d4) ended with exit 2:
   ``signoff run signoff/periphery.toml`` stopped the row with "the deck of
   bench taps never uses {vdd}, which this row or its corners set", and the
   periphery was not signed off. The other three configurations passed.

Cause
   Every corner sets a supply voltage, and signoff expects the deck of each
   row to use it. The ladder has no supply: it hangs between the two
   references, and only the corner's process and temperature bear on its
   taps. ``benches/taps.sp`` therefore never names {vdd}, and the row did not
   say why.

Fix
   The row carries that reason ("the ladder has no supply of its own: it
   hangs between the references, and each corner sets its process and
   temperature"), as signoff's message asks for a circuit with no such
   supply. The deck is unchanged. In the runs of afb3737, 733b0b7 and
   c65ff27 the periphery configuration passed with tap_shift at most
   0.90 mV (ff_1v98_125).
