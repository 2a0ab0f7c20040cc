==========================================
Slow regeneration of the slice at ss, cold
==========================================

What was seen
   The regen testbench reads tau = 240 ps at ss_1v62_m40, -40 C, against the
   100 ps allowed, and 57 ps at 125 C. The delay grows by 0.09, 0.30, 0.55 and
   0.61 ns for each decade of overdrive from 10 mV down to 0.001 mV, so the
   slope is not a fitting artefact. Moving the trip by 1 mV with a series
   source changed tau by less than 1 %.

Cause
   After the input pair has discharged its drains, both StrongARM outputs
   settle near 0.8 V, about half the 1.62 V supply. There the cross-coupled
   nfet_01v8 and pfet_01v8 devices have little gate overdrive at the slow,
   cold corner, and the output difference grows by only about 2.3 times every
   200 ps.

Fix
   None yet. The StrongARM needs more regenerative gain at that bias, for
   example low-threshold cross-coupled devices, and the regen testbench must
   then be run again at ss_1v62_m40, -40 and 125 C.
