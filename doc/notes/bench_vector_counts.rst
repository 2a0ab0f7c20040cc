=============================================
Search testbench that never flagged a bracket
=============================================

What was seen
   With the top level's taps deliberately reversed, the tapoffsets
   testbench of the model's block runs read comparator 1 at +1.55 mV and
   comparator 15 at -1.55 mV, the two ends of its 1.6 mV bracket, and still
   printed ``search_ok = 1`` (a model testbench run through ``signoff sim``
   at tt_1v80_27 on the extracted slices, before commit 75ed796).

Cause
   ngspice's ``vector(16)`` holds 0 to 15, not zeros. The testbench set the
   brackets of comparators 1, 8 and 15 but left the flags that record a
   moved bound at their counts, so both flags of comparators 1 and 15 read
   as moved from the start. The threshold search of all 15 comparators
   sets every entry and was not affected.

Fix
   tapoffsets.sp now sets both flags of every comparator that it reads
   before the run. The reversed taps then void its figures.
