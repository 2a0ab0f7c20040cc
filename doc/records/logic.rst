====================================
VASLO logic records
====================================

Every figure on this page comes from the whole sign-off run of commit
7547bea, ``signoff run signoff/vaslo.toml`` in a clean clone through
``.ci/run``, before the analog core was drawn. The logic testbench and the
flow are command testbenches that no analog corner bears on, so each runs
once.

1. Self-checking testbench
==========================

``rtl/vaslo_logic_tb.sv`` drives the RTL of ``rtl/vaslo_logic.sv`` and a
reference model written apart from it (``rtl/vaslo_logic_ref.sv``, which
counts with ``$countones``) with the same inputs, and compares their outputs.
t changes 4 ns and TM and SEL 1 ns after CK rise, D is compared before each
CK fall and again 1 ns after it, so a register taken on the wrong edge
shows. The testbench covers:

- reset at power-up,
- all 32768 codes of t[15:1] in normal mode, thermometer codes and every
  code with bubbles,
- test mode at every SEL from 0 to 15, each with all zeros, all ones,
  walking ones and zeros and 32 random codes (``$random``, seed 1),
- 2000 cycles mixing the two modes,
- reset asserted and released while CK is high, while it is low, and
  asserted high and released low.

``rtl/logic_bench.sh`` runs it in Icarus and prints the failures. The run
of 7547bea read ``failures = 0`` over 71675 checks (row logic_bench, at most
0).

2. Reset test
=============

``rtl/vaslo_logic_reset_tb.sv`` starts from power-up with CK running and
every input driven, asserts RST_N before the first CK fall, and counts the
bits of D that are x or z right after the assertion, while RST_N is low and
through 33 cycles after its release. It runs in Icarus on the RTL and on the
gate netlist that Yosys writes (``build/logic/vaslo_logic.v``) with the kit's
Verilog cell models (``-DFUNCTIONAL -DUNIT_DELAY=#1``). The run of 7547bea
read ``unknown_outputs = 0`` over 74 samples of each (row logic_reset, at
most 0).

3. Stock flow
=============

``flow/run.sh`` takes the RTL through the stock OpenROAD flow of sky130hd in
``$FLOW_HOME`` (``flow/config.mk``, SystemVerilog read through slang) to a
routed block of 51.7 x 51.7 um, with the slow (ss, -40 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty corners for repair and a hold margin of 0.1 ns.
``flow/timing.tcl`` then reads the final database with the flow's
parasitics at each corner alone, and the kit's KLayout rule deck checks the
final GDS on one thread. The following table lists the constraints of
``flow/constraint.sdc``.

====================  ==============================================
Item                  Constraint
====================  ==============================================
ck                    40 ns, register on its falling edge
t[15:1]               at most 4 ns after ck rise, from a nand2_1
tm, sel[3:0]          at ck rise, from a buf_2
rst_n                 asynchronous, 10 ns at most, no hold check
d[3:0]                10 ns before the next ck rise, 50 fF
derate                0.95 early, 1.05 late
====================  ==============================================

The output delay keeps half of the 20 ns between the register's fall and
the controller's next rise for the controller itself. The following table
lists the figures of the run of 7547bea.

========================  =========  =========  ========
Figure                    slow       fast       Limit
========================  =========  =========  ========
setup slack (ns)          7.277      9.012      0
hold slack (ns)           19.927     19.942     0
========================  =========  =========  ========

The worst setup path ends at a D output at the slow corner. Every path
crosses half a period and none runs from register to register, so the hold
slack is close to 20 ns. The router and the KLayout deck found no violation
(``violations = 0``, row flow_route). Both corners use the flow's one
typical-RC extraction, not a worst-case one each. The flow's port buffers
give D an edge of about 1 ns into 50 fF at the slow corner.

4. Planted fault
================

``tests/faults/test_mux_taps_shifted.patch`` puts the zero that stands for
SEL = 0 at the wrong end of the test mux's vector, so every SEL reads the
comparator above it. The fault check rebuilds the logic and reruns the logic
testbench. In the run of 7547bea the testbench counted 1738 failures with
the fault planted, so the row logic_bench caught it.
