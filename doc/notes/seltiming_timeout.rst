======================================
SEL timing testbench's time-out in CI
======================================

What was seen
   In the ``.ci/run`` of a clean clone, every seltiming run stopped at its
   10-minute time-out with no figure, so the row testmode_sel_at_rise failed
   and the sign-off said FAIL. Run by hand, its three corners at once, the
   same testbench had taken about 7 minutes a corner.

Cause
   Nine transient runs, 2 us in all, with a largest step of 0.05 ns, so at
   least 40 000 time points through the clock driver and the whole logic as
   kit cells. In CI the seltiming runs share the cores with the ramp runs and
   the offset samples, and took longer than the time-out.

Fix
   The largest step is now 0.2 ns: every SEL and CK edge is a breakpoint of
   its source, so the edges are still taken in small steps. The same reads,
   SEL leads and clock lags within 1 ps came out at tt_1v80_27, ss_1v62_m40
   and ff_1v98_125 (whole-converter records, section 5), in 4.8 minutes at
   tt_1v80_27 alone on the machine. The testbench's time-out is now 30
   minutes.
