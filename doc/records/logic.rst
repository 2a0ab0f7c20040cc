====================================
VASLO logic records
====================================

Each section names the whole sign-off run behind its figures,
``signoff run signoff/vaslo.toml`` in a clean clone through ``.ci/run``: the
run of 7547bea, before the analog core was drawn and while the testbenches
simulated the project's own Yosys netlist, or run F (commit
afb3737), in which every testbench simulates the stock flow's final
netlist. The logic testbench and the flow are command testbenches that no
analog corner bears on, so each runs once.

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

``rtl/logic_bench.sh`` runs it in Icarus on the RTL and on the flow's final
netlist (``build/logic/vaslo_logic.v``) with the kit's Verilog cell models
(``-DFUNCTIONAL -DUNIT_DELAY=#0.01``), and prints the failures of both. The
run of 7547bea read ``failures = 0`` over 71675 checks on the RTL alone, and
run F read 0 over 71675 checks on each (row logic_bench, at most 0).

2. Reset test
=============

``rtl/vaslo_logic_reset_tb.sv`` starts from power-up with CK running and
every input driven, asserts RST_N before the first CK fall, and counts the
bits of D that are x or z right after the assertion, while RST_N is low and
through 33 cycles after its release. It runs in Icarus on the RTL and on the
gate netlist with the kit's Verilog cell models. The run of 7547bea read
``unknown_outputs = 0`` over 74 samples of each on the Yosys netlist of the
time (``-DUNIT_DELAY=#1``), and run F read 0 over 74 samples of each on the
flow's final netlist (``-DUNIT_DELAY=#0.01``) (row logic_reset, at most 0).

3. Stock flow
=============

``flow/build.sh`` (``make logic``) takes the RTL once, in the build, through
the stock OpenROAD flow of sky130hd in
``$FLOW_HOME`` (``flow/config.mk``, SystemVerilog read through slang) to a
routed block of 51.7 x 51.7 um, with the slow (ss, -40 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty corners for repair and a hold margin of 0.1 ns.
``flow/timing.tcl`` then reads the final database with the flow's
parasitics at each corner alone, and the kit's KLayout rule deck checks the
final GDS on one thread. The flow testbench (``flow/report.sh``) judges that
run: it fails when ``build/logic/vaslo_logic.v`` is not the flow's
``6_final.v``, and reads the slack and the router's and KLayout's
violations. The following table lists the constraints of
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
lists the figures of the run of 7547bea; run F read the same slow-corner
slack (setup 7.277 ns, hold 19.927 ns, 7.935 ns on the paths from t[15:1])
and no violation.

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

5. The flow's netlist in the testbenches
========================================

Since run F every testbench that holds the logic simulates one netlist, the
one the flow drew: ``make logic`` copies the flow's ``6_final.v``, after its
port buffers, repairs and clock tree, to ``build/logic/vaslo_logic.v``, and
``rtl/gates_to_spice.py`` types it out to ``build/logic/vaslo_logic.spice``
as kit cells, with the pin directions from the kit's Liberty and no wire
load. The whole-converter testbenches, the SEL-lead testbench, the logic
testbench's gate run and the reset test's gate run include it, and the
sign-off configuration lists every kit cell that it holds with the kit's
own layout, so each cell is simulated as its extraction
(``tests/test_gates_to_spice.py`` checks that the lists cover the built
netlist).

The following table compares the two netlists of the same RTL.

==============================  =============  ==============
Netlist                         Cells          Transistors
==============================  =============  ==============
Yosys and ABC (before run F)    60             680
the flow's ``6_final.v``        84             900
==============================  =============  ==============

The flow adds 25 ``clkdlybuf4s15_1`` port buffers and a ``clkbuf_8`` clock
tree. On the convert testbench at tt_1v80_27 the larger netlist costs
about 15 % more CPU time. Two variants of the flow were tried and left: port
buffers of ``buf_2`` cut the SEL lead before CK fall to 75 ps at
tt_1v80_27, and an area-driven ABC script gave 111 cells.

6. Power-down
=============

The logic gained the input pd and the outputs rdy and wake. A 4-bit count
of ck falls is cleared while pd is high, and rdy, a register that pd clears
and RST_N sets, rises on the READY_CYCLES-th (10th) fall after pd falls. d
loads on that fall and on every fall while rdy is high, and holds on every
other, and its register's clock is ck or pd, so the fall that a pd rise cuts
short never loads it. wake, the fast-charge switch's gate, is high from pd
falling until rdy rises. The flow's SystemVerilog front end takes one
asynchronous control per register, so rdy's register is the kit's
``sky130_fd_sc_hd__dfbbn_1`` placed by name for synthesis and written as a
plain register for the simulators.

The self-checking testbench emulates the clock driver, so the logic's ck is
CK and not pd with no delay, the harsher case. It enters and leaves
power-down at 2, 10 and 19.5 ns into the high phase of CK and 1, 10 and 19 ns
into the low phase, all 36 pairs in normal and in test mode, with short
pulses down to 0.5 ns, a second pd during the count, and RST_N pulsed in
power-down, as pd falls and during the count. It checks at every fall that
d holds and wake is high until the 10th, then rdy high, wake low and d at
that cycle's decision, compares every output with the reference every
0.5 ns, and flags an unknown output after reset. The reset test adds two
copies of the logic, one with pd and RST_N from power-up and one with pd
alone. In run G of the README (commit 85e64a3) the testbench read
``failures = 0`` over 179138 checks on the RTL and on the flow's netlist,
and the reset test ``unknown_outputs = 0`` over 239 samples of each.

Left to itself the flow built the clock trees of ck and of the register's
gated clock from ``clkbuf_16`` cells, 1634 transistors in all, which every
whole-converter testbench simulates. ``CTS_BUF_LIST`` in
``flow/config.mk`` limits the trees to ``clkbuf_2`` and ``clkbuf_4``. The
following table gives the netlist of run G against run F's.

==============================  =============  ==============
Netlist                         Cells          Transistors
==============================  =============  ==============
run F, without power-down       84             900
clock trees unlimited           122            1634
clkbuf_2 and clkbuf_4 (d3bb97f) 121            1288
run G, TM and SEL held at fall  130            1360
==============================  =============  ==============

``flow/constraint.sdc`` bounds pd as it does rst_n (10 ns at most, no hold
check), gives rdy and wake the output delay and load of d, and bounds the
paths from pd and rst_n to wake at 20 ns, because wake's output delay
left them no time otherwise. The output register's gated clock arrives
later than ck's, so TM and SEL are also held against ck fall from 0.45 ns
before it, the most by which a SEL edge at CK fall leads the clock
driver's ckd (note on SEL at CK fall behind a gated clock), and the flow
adds delay cells on them. In run G the flow testbench read a setup slack of
5.849 ns and a hold slack of 0.160 ns at the slow and fast corners
with the 5 % derate, 6.056 ns on the paths from t[15:1], and no
violation.

The planted fault ``tests/faults/ready_count_one_short.patch`` raises rdy
and loads d on the 9th fall. It is aimed at the converter's own row
ready_cycle, which reads RDY on transistors at the typical corner alone
(converter records, section 9); the logic testbench also counts failures
with it.
