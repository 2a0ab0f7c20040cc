=====================================
Extracted slice offset from wiring
=====================================

What was seen
   The first drawn slice, DRC-clean and matching its schematic, read a
   systematic offset of +0.85 mV at tt_1v80_27 in the one-slice offset
   testbench on its C-only extraction, where its schematic read -0.45 mV
   (``signoff sim signoff/vaslo.toml offset --corner tt_1v80_27``, the
   first build's latch and preamp).

Cause
   The wiring coupled the preamp outputs to its inputs unequally. The outp
   strap ran beside the vref gate bar (2.77 fF) while outn saw vin through
   1.54 fF, so the latch's kick on the outputs reached the two inputs by
   different amounts. The two load resistors' series junctions (1.48 and
   2.30 fF), the StrongARM's cross-coupling wires (0.45 um apart in
   height) and the power straps (vss on one edge, vdd on the other) split
   the other pairs the same way.

Fix
   Both gate bars lie below the pair and every output wire above it, with
   a tail strap between them. The output straps and the cross-coupling
   wires cross at the slice's axis, the load strips are drawn as an exact
   mirror (dummy, outp, outp, outn, outn, dummy) and each slice edge
   carries vdd inside vss. Every pair of matched nets then extracts within
   1 % in total capacitance, with pp to vref 1.125 fF and pn to vin
   1.144 fF. The extracted slice reads -0.22, -0.09 and -0.48 mV at
   tt_1v80_27, ss_1v62_m40 and ff_1v98_125 (``signoff sim
   signoff/vaslo.toml offset --samples 0``, commit 08c8bad), against
   -0.11, -0.03 and -0.24 mV on its schematic.
