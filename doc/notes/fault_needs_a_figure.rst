=====================================
A fault that voids its row
=====================================

What was seen
   The first ``.ci/run`` with the power-down rows (clean clone of commit
   d3bb97f) ended with the periphery configuration failing its fault check:
   with fast_charge_wrong_phase planted, bias_wake printed no value at any
   corner, and signoff counts only a row that goes from pass to a failing
   figure as a caught fault.

Cause
   The bias wake-up testbench treated a tail current still outside 1 % at
   its last cycle as an error and printed nothing.

Fix
   A tail current that has not settled by the last cycle read is a
   measured result, a wake-up longer than the run: both wake-up testbenches
   now print it as that cycle plus one, the least it can be. With the fault
   planted, bias_wake reads 12 cycles at tt_1v80_27 against its limit of 8.
