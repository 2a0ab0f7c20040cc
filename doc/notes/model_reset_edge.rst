=====================================
Model SNDR lost to a reset without an edge
=====================================

What was seen
   In the ``.ci/run`` of commit d3bb97f the model's SNDR, a stretch row, read
   18.3 dB at every corner against 25.6 dB in run F, and every sine record
   began with zeros.

Cause
   The model testbench held RST_N low from time 0. The logic's RDY register
   is set asynchronously by RST_N, and Verilator sees no falling edge on a
   signal that starts low, so RDY stayed low and D held until the wake count
   had run ten cycles into the sine.

Fix
   The model testbench starts RST_N high and pulls it low at 1 ns and high at
   5 ns. With the block parameters of that run at tt_1v80_27 the model read
   25.5 dB again, and the sine record began at code 7.
