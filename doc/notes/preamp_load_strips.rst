====================================
Preamp loads simulated as one strip
====================================

What was seen
   The preamp schematic carried each load as one res_high_po_0p69 strip of
   l=30.5, while the slice layout draws it as two l=15.25 strips in series
   (strip order D P P N N D, joined through their top heads). LVS merges
   series resistors, so the slice matched its schematic either way.

Cause
   The kit's model gives every strip a head resistance of 409 Ohm at tt on
   top of its body. Two strips carry two heads, so the drawn load is
   15.42 kOhm at tt and 27 C against 14.89 kOhm for one strip of the same
   total length, 3.5 % higher. The preamp rows were judged on the lower
   resistance.

Fix
   The schematic carries two l=15.25 strips in series a load, with the
   junctions named joinn and joinp. On commit 56ade0e the least gain rose
   from 6.52 to 6.73 at ff_1v98_125, and the least pair margin fell from
   94 to 72 mV at ss_1v62_m40 and 125 C (``signoff sim signoff/vaslo.toml
   preamp``, schematic), both still within the specification's rows. The
   slice and the preamp match their layouts with zero DRC errors
   (``make layout extract CELL=vaslo_slice`` and ``CELL=vaslo_preamp``).
