=========================================
Testbench control scripts reading nothing
=========================================

What was seen
   The first convert testbench printed a tap-8 error of 32 V, and the first
   testmode testbench read every comparator as 0 with SEL stuck at 0, while
   no ngspice error stopped either run.

Cause
   After a transient run, node vectors such as ``vdd`` and ``vrefl`` hide the
   parameters of the same names in the control script, so an expression
   took a whole waveform where a number was meant. Vectors made in one
   analysis's plot are gone in the next. In ``alter @vsel$b[pwl]`` the shell
   read ``$b[pwl]`` as an indexed variable, so the SEL sources were never
   changed, and their first time points repeated the last ones.

Fix
   Each whole-converter testbench copies the parameters into ``supply``,
   ``refl`` and ``refh`` before any run, builds its stimulus in the const plot
   and names each source in full. The testmode testbench then read all 15
   comparators at tt_1v80_27.

   The clkedge testbench of the clock driver met the same hazard when it
   took 10 and 90 % of ``vdd`` after its run, and every measure failed. It
   now takes both levels before the run.

   The regen testbench's first voiding rework printed its delays with
   ``$&delays[0]``, which ngspice does not expand, and every run failed
   with "no such variable". Each delay is now copied to a vector of its own
   before it is printed.
