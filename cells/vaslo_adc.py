#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vaslo_adc.py : types out the vaslo_adc top-level netlist
# ----------------------------------------------------------------------------
"""Write cells/vaslo_adc.spice: the drawn analog core and the logic."""

import sys
from pathlib import Path

SLICES = 15

# Estimated wire loads of the nets between the core and the logic (fF),
# the only nets of the top that are not drawn yet.
WIRE_FF = {
    "ckd":  15,   # 60 um to the logic
    "wake": 15,   # 60 um from the logic to the bias
    "t":    8,    # core edge to the logic, each, 10 to 300 um
}

PORTS = ("vin vrefh vrefl ibias ck rst_n pd tm sel0 sel1 sel2 sel3 "
         "d0 d1 d2 d3 rdy vdd vss")


def netlist():
    outs = " ".join(f"t{k}" for k in range(1, SLICES + 1))
    lines = [
        "* " + "-" * 76,
        "* vaslo_adc.spice : whole converter, typed out by vaslo_adc.py",
        "* " + "-" * 76,
        "* Generated file: edit cells/vaslo_adc.py and run `make netlist`.",
        "",
        f".subckt vaslo_adc {PORTS}",
        "",
        "* analog core, drawn",
        f"xcore vin vrefh vrefl ibias ck pd wake ckd {outs} vdd vss vaslo_core",
        "",
        "* thermometer to code",
        f"xlogic {outs} tm sel0 sel1 sel2 sel3 ckd rst_n pd d0 d1 d2 d3 rdy wake vdd vss"
        " vaslo_logic",
        "",
        "* estimated wire loads, core to logic",
        f"cw_ckd    ckd    vss {WIRE_FF['ckd']}f",
        f"cw_wake   wake   vss {WIRE_FF['wake']}f",
    ]
    for k in range(1, SLICES + 1):
        lines.append(f"cw_t{k:<5d} t{k:<6d} vss {WIRE_FF['t']}f")
    lines += ["", ".ends vaslo_adc", ""]
    return "\n".join(lines)


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "cells/vaslo_adc.spice")
    target.write_text(netlist())


if __name__ == "__main__":
    main()
