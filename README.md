# VASLO

VASLO is a 4-bit, 25 MS/s windowed flash ADC macro on SKY130 (sky130A), the
error converter of a digitally controlled buck regulator. A res_high_po ladder
between bench references at 0.9 V and 1.3 V sets 15 thresholds 25 mV apart.
Each of 15 slices compares VIN with its tap through a resistively loaded
nfet_01v8_lvt preamp, a StrongARM latch, a matched two-inverter buffer on each
latch output and a NAND SR latch. Logic synthesised to the kit's standard cells
counts the ones of the thermometer code and registers the 4-bit code on the
falling clock edge. A test mode reads each comparator alone.

The preamp divides the latch offset by its gain and shields the ladder and VIN
from the latch's kickback, helped by a 25 fF capacitor on each preamp output
and a small latch input pair. The converter's worth is its static linearity
and offset over corners and mismatch. The analog core (`vaslo_core`) is
drawn whole: the 15 slices between two tied-off end dummies, the ladder at
the slice pitch, the bias, the clock driver and the wiring between them.
Every whole-converter testbench simulates the core's extraction, and the
one-slice testbenches the slice drawn alone. The logic is the stock OpenROAD
flow's final netlist, with its port buffers and clock tree, simulated as the
kit's standard cells extracted from the kit's own layouts. Only the 15
comparator outputs, ckd and wake, between the core and the logic, are still
estimated capacitances. A power-down input (PD) stops both clocks and the
preamp tails, and a ready output (RDY) tells when the tails have settled
again (section 4.1).

## 1. Block diagram

```
 ┌───────────────────────────────────────────────────────────────────┐
 │ vaslo_core, drawn                                                 │
 │                                                                   │
 │ VREFL ─ R1 ─ tap1 ─ R2 ─ ... ─ tap15 ─ R16 ─ VREFH   vaslo_ladder │
 │            │                      │                               │
 │ VIN ──► slice 1   ...    slice 15         preamp -> StrongARM ->  ├─ t1..t15 ─► vaslo_logic (kit cells): ones count,
 │   dummy              (x15)            dummy  buffers -> SR latch  │             TM/SEL mux, 4-bit register on CK fall
 │ IBIAS ─► vaslo_bias ─► vbn   CK ─► vaslo_clkdrv ─► ckl            ├─ ckd ─────► RST_N, TM, SEL[3:0]            ─► D[3:0]
 │ PD ──────► bias, clock driver                 fast charge ◄─ wake ─┤◄─ wake ─── PD, wake count                   ─► RDY
 └───────────────────────────────────────────────────────────────────┘
```

The core is 392 x 81 um. The slices abut on a 20 um pitch, the ladder runs
under them with one segment between every two taps, so each tap reaches its
slice by the same 12.6 um of wire, and VIN comes in on a met4 bus under the
array. VREFL and VREFH enter at the bottom edge, each beside its own end of
the ladder, on wires of the same 0.66 Ohm. vss leaves on a wide met4 bus
under the array, whose one pin sits at its centre, and vdd on one over it.
ckl runs from the clock driver at the array's left end on a met4 strap that
crosses every slice alike and lands on both clock risers of each, and the
comparator outputs and ckd leave at the top edge, which faces the logic.

![The analog core](doc/core_layout.png)

## 2. Ports

The following table lists the ports of `vaslo_adc`.

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | in | 0.9 to 1.3 V | converted input, 15 preamp gates |
| VREFH, VREFL | in | 1.3 V, 0.9 V | references, ends of the ladder |
| IBIAS | in | 10 uA, sunk | bias current, sets every preamp tail to 60 uA |
| CK | in | 25 MHz, 50 % | high: latches evaluate; low: latches reset, SR latches hold |
| RST_N | in | CMOS, low active | asynchronous clear of the output register |
| TM, SEL[3:0] | in | CMOS | TM = 1: D0 is comparator SEL (1 to 15), D[3:1] = 0; SEL = 0 reads 0 |
| D[3:0] | out | CMOS | ones count of t[15:1], taken on CK fall, held one cycle |
| PD | in | CMOS, high = off | power-down: both clocks stop low, the tails go off, D is held |
| RDY | out | CMOS | high once the tails have settled after PD falls; D is valid only while it is high |
| VDD, VSS | supply | 1.62 to 1.98 V | one supply, -40 to 125 C |

Comparator k trips when VIN > VREFL + k (VREFH - VREFL) / 16, so code k spans
one LSB (25 mV) and the code centres lie at 0.9125 V + k 25 mV. TM and SEL must
change at CK rise and stay stable through the following CK fall, because the
test mux sits ahead of a register whose clock arrives late through the clock
driver. A SEL edge at CK fall still reads right, because the flow holds TM
and SEL against the register's clock, and the register keeps the old
comparator's bit while SEL leads CK fall by up to 1125 ps at ff_1v98_125,
1150 ps at ss_1v62_m40 and at least 1.6 ns at tt_1v80_27 (run G of section
3).
VIN is meant to change at CK fall, 20 ns before the next decision.

## 3. Results

Run G is the whole sign-off run of commit 85e64a3, `signoff run` on the four
configurations in `signoff/` in a clean clone through `.ci/run`. In it every
whole-converter testbench holds the analog core as its C-only extracted
layout, drawn whole with the wiring between its blocks, and the stock flow's
final netlist of the logic, typed out to kit cells extracted from the kit's
layouts; the one-slice testbenches hold the slice drawn alone. The 15
comparator outputs, ckd and wake between the core and the logic are
estimated capacitances. The preamp rows alone come from the preamp's schematic, held
by its own testbench, and the model rows from the real-number model under
Verilator. Run E is the convert testbench of commit 0403f6b (before the
core's clock strap, reference wires and the flow's netlist) at the
crossings of the specification's ranges (`benches/crossings.toml`,
crossing records). The records and the design review also cite run D
(commit 0403f6b, the first run on the drawn core) and run F (commit
afb3737, before power-down). The following table gives the worst figure of
each row over the corners it names.

| Row | Limit | Worst | Where | From | Run |
|---|---|---|---|---|---|
| Codes right at the 16 code centres, typical | at least 16 | 16 | tt_1v80_27 | extracted | G |
| Codes right at the 16 code centres, every corner | at least 16 | 16 | every corner | extracted | G |
| DNL, ramp in LSB/8 steps | at most 0.3 LSB | 0.000 LSB | every corner | extracted | G |
| Endpoint INL, ramp in LSB/8 steps | at most 0.3 LSB | 0.0001 LSB | every corner | extracted | G |
| DNL and endpoint INL from the 15 thresholds bisected to 0.1 mV (no row) | | 0.0039, 0.0061 LSB | ff_1v98_125, ss_1v62_m40 | extracted | G |
| Largest distance of a comparator's threshold from the mean of its neighbours, comparators 2 to 14 (no row) | | 0.05 mV | every corner | extracted | G |
| Offset sigma of one slice, 100 samples (stretch met on the extracted slice only) | at most 5 mV (stretch 3.5 mV) | 2.96 mV | ff_1v98_125 | extracted | G |
| Systematic offset of one slice, typical | within 2 mV | -0.22 mV | tt_1v80_27 | extracted | G |
| Systematic offset of one slice, every corner | within 3 mV | -0.46 mV | ff_1v98_125 | extracted | G |
| Systematic offset in place, all 15 comparators through test mode, typical (own row) | within 2 mV | -0.25 mV | tt_1v80_27 | extracted | G |
| Systematic offset in place, all 15 comparators through test mode, every corner (own row) | within 3 mV | -0.45 mV | ff_1v98_125 | extracted | G |
| Tail spread with the drawn core's vss drops (own row) | at most 1 % | 0.48 % | ss_1v62_m40 | schematic preamps, extracted bias | G |
| Hysteresis of one slice (own row) | within 0.2 mV | -0.02 mV | every corner | extracted | G |
| q glitch, 0.1 mV below the trip (own row) | below 162 mV | 1.37 mV | ff_1v98_125, 125 C | extracted | G |
| Regeneration time constant, hot and cold | at most 100 ps | 69.7 ps | ss_1v62_m40, 125 C | extracted | G |
| Decision delay at 1 mV to q rising, hot and cold | at most 4 ns | 1.27 ns | ss_1v62_m40, -40 C | extracted | G |
| Test mode on nominal devices, tap plus and minus 6.25 mV | 15 comparators | 15 | every corner | extracted | G |
| Test mode, SEL changing at CK rise, whole converter (own row) | 9 reads of 9 | 9 | every corner | extracted | G |
| Test mode, SEL changing at CK fall, clock driver and logic (own row) | 9 reads of 9 | 9 | every corner | extracted | G |
| Power at 25 MS/s, alternating input | at most 3 mW | 1.87 mW | tt_1v80_27 | extracted | G |
| Model's 15 thresholds against the transistors' | at most 0.15 LSB | 0.0076 LSB | ss_1v62_m40 | model, extracted | G |
| Model SNDR, sine 0.91 to 1.29 V, 20 mismatch draws (stretch) | at least 24 dB | 25.34 dB | ff_1v98_125 | model | G |
| Preamp gain gm*R (own row) | at least 6 | 6.73 | ff_1v98_125 | schematic | G |
| Preamp pair headroom, VIN within 2 LSB of tap 1 and 15 (own row) | VDS - VDSAT above 0 | 72 mV | ss_1v62_m40, 125 C | schematic | G |
| Preamp input-referred noise, an estimate from .noise (own row) | at most 1 mV | 252 uV | ff_1v98_125 | schematic | G |
| ckl rise and fall on the drawn core's own ckl net, static inputs (core's own rows) | at most 150 ps | 121.9 ps, 111.5 ps | ss_1v62_m40, -40 and 125 C | extracted | G |
| Drawn core's first decision with VIN at the centre of code 8 (core's own row) | 15 comparators | 15 | tt_1v80_27 | extracted | G |
| Ladder taps with the references' wires and the bench's 10 Ohm (periphery's own row) | within 1 mV | -0.90 mV | ff_1v98_125 | extracted | G |
| Current from VDD in power-down, CK running (own row) | at most 50 uA | 22.5 uA | ff_1v98_125 | extracted | G |
| CK cycles from PD falling until the tail current stays within 1 % (own row) | at most 8 | 8 | ss_1v62_m40, ff_1v98_125 | extracted | G |
| First decision that RDY offers less that wake-up, PD 5 ns before a CK fall (own row) | at least 1 | 1 | ss_1v62_m40, ff_1v98_125 | extracted | G |
| First decision that RDY offers, PD 5 ns before a CK fall (own row) | at least 9 | 9 | tt_1v80_27 | extracted | G |
| Codes right with RDY high in the 22 cycles from the first ready one (own row) | 22 | 22 | every corner | extracted | G |
| Wake-up of the drawn bias alone, 15 preamp schematics (periphery's own row) | at most 8 | 8 | ss_1v62_m40 | extracted bias | G |
| Logic testbench failures, reset test unknown outputs, RTL and the flow's netlist | 0, 0 | 0, 0 | | logic | G |
| Routed logic setup and hold slack, slow and fast, 5 % derate | at least 0 | 5.849 ns, 0.160 ns | slow, fast | routed layout | G |
| Routed logic routing and DRC violations | 0 | 0 | | routed layout | G |
| Core, slice and periphery DRC, LVS | no error, match | no error, match | | layout | G |
| Codes right at the 16 code centres at the crossings | at least 16 | 16 | ss low RC, ff high RC, ff at 1.62 V | extracted | E |

In `build/signoff/vaslo/spec/table.md` every row whose testbench holds only
drawn blocks and kit cells reads "met", and none reads "met on the
schematic". The test-mode row runs on nominal devices and is no production
screen. At the measured sigma a go/no-go screen at each tap plus and minus
6.25 mV would reject 16 % (tt) to 49 % (ff) of good dies, so a tester reads
each threshold from two-level counts with vaslo.probe and sets its limits
from the measured sigma (datasheet, section 5). The offset sigma meets the
stretch limit on the extracted slice, but the schematic, which the
specification's row names, fails it at ff_1v98_125. The small StrongARM
input pair that cuts the kickback carries more of its own offset: 18.7 mV at
the fast corner, over the plan's 15 mV latch budget, which `make sizing`
reports as its one failure and `signoff/pending` lists. The datasheet
(`doc/datasheet.rst`, written by `make datasheet`) gives the same run's
figures with their corners. The records of the runs, with every corner, are
in `doc/records/`, the timing of every CI run in its CI records, and the
design review's findings with the runs that cover them in
`doc/design_review.rst`.

## 4. Use

Two commands do the set-up work. The first runs the main job, the whole
converter on transistors with a ramp in LSB/8 steps at the typical corner,
and prints its codes, DNL and INL:

    make sim                      # CORNER=ss_1v62_m40 or ff_1v98_125 for the others

It runs the 128 steps as four parts of 32, each in its own folder and each
starting from reset on the step before its first, so every step follows the
same step as in one unbroken ramp. The parts run side by side on up to four
cores (239 s at tt_1v80_27 on eight cores with the drawn core, against
657 s as one run, with the same code at every step, whole-converter records,
section 3). It prints each code's transition, DNL and INL, and the path of
the record that holds the code of every ramp step.

The second runs the tests: the measurement scripts' unit tests under pytest,
then `signoff run` on each configuration in `signoff/`, the four side by
side:

    make test

`make sizing` prints the gm/ID and delay tables of nfet_01v8_lvt and pfet_01v8
from ngspice sweeps and the sizes chosen from them. `make logic` takes the
logic once through the stock OpenROAD flow of sky130hd (about two minutes)
and types the flow's final netlist out as a SPICE netlist of kit cells with
no wire load, which every testbench then simulates, and `make netlist` types
out the top level.

`make model` makes the model's block runs at one corner (ladder taps, the
in-place offsets of comparators 1, 8 and 15, a ten-sample mismatch run of
the slice, the preamp's gain and noise, regeneration) and builds and runs the
real-number model `model/vaslo_model.sv` under Verilator with the product's
own logic RTL. In CI the same testbench also finds the 15 thresholds of the
whole converter on transistors through test mode and compares them with the
model's. `make probe` then reads one comparator of the model as a tester
would, at two DC levels with noise on, and `python3 -m vaslo.probe` gives back
the offset and noise that the model was given:

    python3 -m vaslo.probe --dc 0 0.002 --ones 16 84 --trials 100

prints an offset of 1.0 mV and a noise of 1.0 mV, each with its statistical
error. `make datasheet` writes `doc/datasheet.rst` and its plots from the last
sign-off run, with the prose of `vaslo/datasheet.rst.in`. `make logic-bench`
runs the logic's self-checking testbench and its reset test in Icarus, on the
RTL and on the flow's netlist, and `make flow` prints the flow run's slack and
violations.

`make layout extract` draws the slice with `layout/vaslo_slice.py` into
`build/layout/vaslo_slice.gds`, the ladder, bias and clock driver with
`layout/vaslo_periphery.py` into `build/layout/vaslo_periphery.gds` and the
core with `layout/vaslo_core.py` into `build/layout/vaslo_core.gds`, then
runs Magic's full DRC, a C-only extraction and a netgen LVS against `cells/`,
and prints the DRC count and the LVS result. `CELL=` picks the cell
(`vaslo_slice` by default, or `vaslo_core`, `vaslo_preamp`,
`vaslo_strongarm`, `vaslo_srlatch`, `vaslo_ladder`, `vaslo_bias`,
`vaslo_clkdrv`). Drawing the core also prints, from its geometry, the vss
drop between each tail and the bias diode and the ckl wire's delay to
slices 1, 8 and 15, which the C-only extraction cannot show. `make picture`
renders `doc/slice_layout.png` and `doc/core_layout.png` with KLayout.
`make sensitivity` reruns the ladder and the in-place search of a model
testbench folder at other reference and VIN source resistances.

The project needs these tools on the PATH: ngspice 45, Yosys with read_slang,
Magic, netgen, Icarus Verilog, Verilator 5, OpenROAD with its flow scripts
in `$FLOW_HOME`, KLayout, gnuplot, Python 3 with pip, KLayout's Python
module in `$PYTHON_EXE` for the layout picture, and
`signoff`, the project's sign-off command, with the sky130A kit under
`$PDK_ROOT`. `signoff` judges
every row of the specification at the typical, slow and fast corners. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which holds every unmet row and
every part of the specification not built yet.

`make sim` and `make test` install the Python packages that they use (numpy,
scipy, gdstk and pytest, pinned in `requirements.txt`) into the Python that
runs them, so a new virtual environment serves as it is.

### 4.1 Power-down

With PD high the clock driver holds both latch and logic clocks low and the
bias pulls the preamp tails' gates to VSS, while its filter capacitor, cut
off from them, stays charged from IBIAS. When PD falls the capacitor shares
its charge with the tail gates, and a fast-charge switch joins them to the
bias diode past the filter resistor until the logic raises RDY, on the 10th
fall of the latch clock after PD falls. D holds its last code through
power-down and changes first on that fall. A controller keeps CK running,
takes PD low, waits for RDY and uses D only while RDY is high. IBIAS must
keep flowing in power-down, because it holds the filter capacitor at its
operating point. At power-up PD is held high while VDD and IBIAS come up
and for at least 1 us after. RST_N alone marks the converter ready, because
it takes the bias as settled. The datasheet, section 9, gives the current in
power-down and the wake-up at every corner.

## 5. Repository

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the core's hand-written schematic among them; `vaslo_adc.spice` is typed out by `cells/vaslo_adc.py` |
| rtl/ | the logic in SystemVerilog, the gate-to-SPICE converter, its self-checking and reset testbenches |
| model/ | the real-number model of the converter and its Verilator testbench |
| flow/ | the OpenROAD flow of the logic: configuration, constraints, the build script and the testbench that judges its run |
| layout/ | the gdstk scripts of the slice, of the ladder, bias and clock driver and of the core, the Magic and netgen scripts, the layout picture |
| benches/ | ngspice testbenches that `signoff` runs, and the corners of the crossing runs |
| sizing/ | the sizing sweeps behind the device sizes |
| vaslo/ | measurement scripts (linearity, tau fit, probe, sensitivity), the ramp and model testbenches and the datasheet generator with its template and gnuplot scripts |
| tests/ | pytest tests of the measurement scripts, and the planted faults (tests/faults/) |
| signoff/ | the locked limits, the configurations of the converter, the drawn core, slice and periphery, the pending list |
| doc/ | datasheet, design review, records of the runs, notes on design failures |
