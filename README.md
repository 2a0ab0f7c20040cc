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
from the latch's kickback. The converter's worth is its static linearity and
offset over corners and mismatch.

## 1. Block diagram

```
 VREFH ─┬─ R16 ─ tap15 ─ R15 ─ ... ─ tap1 ─ R1 ─┬─ VREFL          vaslo_ladder
        │        │                      │       │
 VIN ───┼────────┼──────────────────────┼───────┘
        │   ┌────▼─────────────────┐    ▼
        │   │ vaslo_slice k (x15)  │   ...      preamp -> StrongARM -> buffers -> NAND SR latch
 IBIAS ─┴─► │ vbn  vin  vref  ckl  ├─ t[k] ──► vaslo_logic (kit cells): ones count, TM/SEL mux,
 vaslo_bias └──────────────────────┘            4-bit register on CK fall, RST_N ───► D[3:0]
 CK ─► vaslo_clkdrv ─► ckl (15 latches), ckd (logic)
```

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
| VDD, VSS | supply | 1.62 to 1.98 V | one supply, -40 to 125 C |

Comparator k trips when VIN > VREFL + k (VREFH - VREFL) / 16, so code k spans
one LSB (25 mV) and the code centres lie at 0.9125 V + k 25 mV. TM and SEL must
change at CK rise and stay stable through the following CK fall, because the
test mux sits ahead of a register whose clock arrives late through the clock
driver. VIN is meant to change at CK fall, 20 ns before the next decision.

## 3. Results

RESULTS_HERE

## 4. Use

Two commands do the set-up work. The first runs the main job, the whole
converter on transistors with a ramp in LSB/8 steps at the typical corner,
and prints its codes, DNL and INL:

    make sim                      # CORNER=ss_1v62_m40 or ff_1v98_125 for the others

The second runs the tests: the measurement scripts' unit tests under pytest,
then `signoff run` on each configuration in `signoff/`:

    make test

`make sizing` prints the gm/ID and delay tables of nfet_01v8_lvt and pfet_01v8
from ngspice sweeps and the sizes chosen from them. `make logic` synthesises
the logic with Yosys and types it out as a SPICE netlist of kit cells, and
`make netlist` types out the top level.

The project needs these tools on the PATH: ngspice 45, Yosys with read_slang,
Python 3 with numpy, scipy, gdstk and pytest, and `signoff`, the project's
sign-off command, with the sky130A kit under `$PDK_ROOT`. `signoff` judges
every row of the specification at the typical, slow and fast corners. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which holds every unmet row and
every part of the specification not built yet.

## 5. Repository

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `vaslo_adc.spice` is typed out by `cells/vaslo_adc.py` |
| rtl/ | the logic in SystemVerilog, its Yosys script and the gate-to-SPICE converter |
| benches/ | ngspice testbenches that `signoff` runs |
| sizing/ | the sizing sweeps behind the device sizes |
| vaslo/ | measurement scripts that testbenches call (linearity, tau fit) |
| tests/ | pytest tests of the measurement scripts |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, records of the runs, notes on design failures |
