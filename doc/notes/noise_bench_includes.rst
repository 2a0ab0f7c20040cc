==========================================
Noise testbench that sign-off never ran
==========================================

What was seen
   ``signoff sim signoff/vaslo.toml noise`` stopped at "unknown subckt"
   for the preamp, although the noise figures in the preamp records had
   come from the same testbench before the slice was drawn. ``signoff run``
   had skipped it, since no row read its figure.

Cause
   Once the slice was listed with its layout, the configuration supplied
   the extracted slice alone, with no preamp subcircuit in it. The preamp
   testbench includes the preamp, latch and buffer schematics itself, and
   the noise testbench did not.

Fix
   noise.sp includes the same three schematics, and the own row
   preamp_noise (at most 1 mV rms) makes every sign-off run simulate it at
   each corner, so the datasheet and the model read a noise of this run.
   In the whole sign-off run of commit 7547bea it read 177 uV at tt_1v80_27
   (schematic) against the 242 uV that the first build's preamp read, before
   the capacitors on the preamp outputs and the smaller latch input pair.
