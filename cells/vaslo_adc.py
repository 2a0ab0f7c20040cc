#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vaslo_adc.py : types out the vaslo_adc top-level netlist
# ----------------------------------------------------------------------------
"""Write cells/vaslo_adc.spice: ladder, bias, clock driver, 15 slices, logic."""

import sys
from pathlib import Path

SLICES = 15

# Estimated wire loads of the top-level nets (fF), assuming the 15 slices on a
# 20 um pitch with the ladder alongside and the logic at one end.
WIRE_FF = {
    "vin":  60,   # 300 um trunk past every preamp gate
    "ckl":  80,   # 300 um clock trunk
    "ckd":  15,   # 60 um to the logic
    "vbn":  100,  # 600 um of met2 past every preamp tail
    "tap":  20,   # ladder tap to its slice, each, about 100 um of met2
    "t":    8,    # slice output to the logic, each, 10 to 300 um
}

PORTS = ("vin vrefh vrefl ibias ck rst_n tm sel0 sel1 sel2 sel3 "
         "d0 d1 d2 d3 vdd vss")


def netlist():
    taps = " ".join(f"tap{k}" for k in range(1, SLICES + 1))
    outs = " ".join(f"t{k}" for k in range(1, SLICES + 1))
    lines = [
        "* " + "-" * 76,
        "* vaslo_adc.spice : whole converter, typed out by vaslo_adc.py",
        "* " + "-" * 76,
        "* Generated file: edit cells/vaslo_adc.py and run `make netlist`.",
        "",
        f".subckt vaslo_adc {PORTS}",
        "",
        "* ladder, bias, clock",
        f"xladder vrefh vrefl {taps} vss vaslo_ladder",
        "xbias   ibias vbn vdd vss vaslo_bias",
        "xclk    ck ckl ckd vdd vss vaslo_clkdrv",
        "",
        "* comparators",
    ]
    for k in range(1, SLICES + 1):
        lines.append(f"xs{k:<2d} vin tap{k} ckl vbn t{k} vdd vss vaslo_slice")
    lines += [
        "",
        "* thermometer to code",
        f"xlogic {outs} tm sel0 sel1 sel2 sel3 ckd rst_n d0 d1 d2 d3 vdd vss"
        " vaslo_logic",
        "",
        "* estimated wire loads",
    ]

    for net in ("vin", "ckl", "ckd", "vbn"):
        lines.append(f"cw_{net:<6s} {net:<6s} vss {WIRE_FF[net]}f")
    for k in range(1, SLICES + 1):
        lines.append(f"cw_tap{k:<3d} tap{k:<4d} vss {WIRE_FF['tap']}f")
    for k in range(1, SLICES + 1):
        lines.append(f"cw_t{k:<5d} t{k:<6d} vss {WIRE_FF['t']}f")
    lines += ["", ".ends vaslo_adc", ""]
    return "\n".join(lines)


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "cells/vaslo_adc.spice")
    target.write_text(netlist())


if __name__ == "__main__":
    main()
