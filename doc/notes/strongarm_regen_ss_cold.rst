============================================
StrongARM regeneration at ss, 1.62 V, -40 C
============================================

What was seen
   The first StrongARM, with 1 um nfet_01v8 and pfet_01v8 cross-coupled
   devices, gave tau = 240 ps at ss_1v62_m40, -40 C, and 57 ps at 125 C,
   against 100 ps allowed. The delay grew by 0.30, 0.55 and 0.61 ns for each
   decade of overdrive below 1 mV, so the slope was no fitting artefact, and a
   1 mV source in series with VIN moved tau by less than 1 %.

Cause
   After the input pair has discharged its drains, both latch outputs rest
   near 0.74 V. There the cross-coupled nfet_01v8 and pfet_01v8 have model
   thresholds of about 0.84 V and 0.86 V, together more than the 1.62 V
   supply, so each side carries under 1 uA in weak inversion and the
   regenerative gm is about 34 uS.

Fix
   The cross-coupled devices are now nfet_01v8_lvt (w=3, l=0.15, nf=2) and
   pfet_01v8_lvt (w=2, l=0.35, the kit's least length), and the latch tail was
   widened to 8 um. The regen testbench now gives tau = 42.2 ps at -40 C and
   48.2 ps at 125 C at ss_1v62_m40 (schematic, whole sign-off run of commit
   dc3fcd9).
   The metastable level rose to about 0.8 V, which keeps the buffer's first
   inverter, tripping at 0.5 to 0.58 V, below it.
