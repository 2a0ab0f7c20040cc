============================================
StrongARM regeneration at ss, 1.62 V, -40 C
============================================

What was seen
   With 1 um nfet_01v8 and pfet_01v8 cross-coupled devices, the regen
   testbench gave tau = 241 ps at ss_1v62_m40, -40 C, and 56 ps at 125 C,
   against 100 ps allowed (schematic, ``build/tau/run_regen.sh
   build/tau/base_strongarm.spice build/tau/base_srlatch.spice ss_1v62_m40
   -40 build/tau/runs/base_ss_m40``).

Cause
   With its outputs tied together and the clock high, the latch rests at
   0.74 V. There the model thresholds of the cross-coupled nfet_01v8 and
   pfet_01v8 are 0.84 V and 0.86 V, more than the 1.62 V supply together, so
   each side carries 0.87 uA in weak inversion and gives only 34 uS of
   regenerative gm (schematic, ``ngspice -b build/tau/gm_base.sp``).

Fix
   The cross-coupled devices were changed to nfet_01v8_lvt (w=2, l=0.15) and
   pfet_01v8_lvt (w=2, l=0.35, the kit minimum length), which carry 18.6 uA at
   the new 0.79 V metastable level and give 445 uS (``ngspice -b
   build/tau/gm_final.sp``). The regen command on
   ``build/tau/vaslo_strongarm.spice`` gives tau = 38 ps at -40 C and 41 ps at
   125 C at ss_1v62_m40 (schematic), with the input pair, tail and buffers
   unchanged.
