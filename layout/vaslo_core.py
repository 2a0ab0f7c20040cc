#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vaslo_core.py : draws the analog core, slices with their periphery
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vaslo_slice import (CLOCK_X, HALF_WIDTH, LAYER, PIN, POWER_X, POWER_WIDTH,  # noqa: E402
                         SLICE_TOP, SRLATCH_Y, STRONGARM_Y, VIA3, VIN_Y, VREF_X, Block, cuts,
                         preamp, slice_cell, snap, srlatch, strongarm)
from vaslo_periphery import (CLK_N_TOP, CLK_P_BOTTOM, CLK_TRACK, LADDER_Y,  # noqa: E402
                             LADDER_L, TAP_X0, bias, clkdrv, ladder)

SLICES = 15
PITCH  = 2 * HALF_WIDTH

PIN.update({"met4": (71, 16)})

# ----------------------------------------------------------------------------
# Floorplan (um, slice k centred on x = k * PITCH)
# ----------------------------------------------------------------------------
LINES      = {"vbn": 0.875, "vin": VIN_Y, "ckl": STRONGARM_Y + 0.875}
VSS_RAILS  = (0.24, STRONGARM_Y + 0.24, SRLATCH_Y + 0.24)
VSS_BUS    = (-6.5, -1.0)                     # met4 under the array
VIN_BUS    = (-9.5, -7.5)
VDD_BUS    = (56.2, 59.2)                     # met4 over the array
TOP        = 60.2                             # edge facing the logic
BOTTOM     = -21.0                            # reference pins
LEFT       = -56.5
RIGHT      = 16 * PITCH + 15.5
LADDER_AT  = (VREF_X - TAP_X0, -19.0)
BIAS_AT    = (LEFT, 0.0)
CLOCK_AT   = (-36.98, 36.5)
CENTRE_X   = 8 * PITCH                        # the array's centre, slice 8
STRAP_W    = 1.0                              # ckl on met4 over every slice
REF_RUN    = 3.0                              # reference wire, out from the ladder
REF_WIDTH  = 2.0                              # and down to the edge
Q_X        = -0.9                             # slice output riser
VBN_DROP_X = PITCH - 6.0                      # into slice 1's vbn line
VBN_TURN   = (-12.0, 33.0)                    # vbn past the bias, over its capacitor
PD_Y       = CLOCK_AT[1] + CLK_TRACK["a"]     # pd line along the core's edge
BIAS_VDD_X = LEFT + 6.5

# ----------------------------------------------------------------------------
# Sheet resistances (Ohm/sq, typical) and loads for the printed estimates
# ----------------------------------------------------------------------------
# Sheet and cut resistances are the kit's Magic technology file's.
SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
CUT   = {"via": 4.5, "via2": 3.41, "via3": 3.41}
TAIL_UA       = 60.0
LATCH_UA      = 4.5                           # average StrongARM and SR latch
CLOCK_UA      = 40.0                          # clock driver at 25 MHz
CKL_LOAD_FF   = 400.0                         # ckl net's lumped load, clkedge testbench


def slice_x(position):
    return position * PITCH


def pins(block):
    return {label.text: label.origin for label in block.cell.labels}


# ----------------------------------------------------------------------------
# Vias up to met4
# ----------------------------------------------------------------------------
def via3_array(b, x1, x2, y1, y2):
    """via3 cuts over a box, under one met3 and one met4 plate; returns the count."""
    h = VIA3 / 2
    xs = cuts(x1 + 0.09, x2 - 0.09, VIA3, 0.6)
    ys = cuts(y1 + 0.09, y2 - 0.09, VIA3, 0.6)
    for x in xs:
        for y in ys:
            b.rect("via3", x - h, y - h, x + h, y + h)
    b.rect("met3", x1, y1, x2, y2)
    b.rect("met4", x1, y1, x2, y2)
    return len(xs) * len(ys)


def met3_pad(b, x, y):
    """A via stack's met3 pad, grown to the minimum area."""
    b.rect("met3", x - 0.2, y - 0.35, x + 0.2, y + 0.35)


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
def array(b, cell):
    """Slices 1 to 15 between two tied-off dummies, all abutting.

    The slices' vin, vbn and ckl lines stop short of their edges, so a
    jumper joins each pair of neighbours and none joins a dummy.
    """
    for position in range(SLICES + 2):
        b.cell.add(gdstk.Reference(cell, (slice_x(position), 0)))

    for position in range(1, SLICES):
        x = slice_x(position) + HALF_WIDTH
        for y in LINES.values():
            b.rect("met2", x - 0.2, y - 0.15, x + 0.2, y + 0.15)

    # The vss straps' via pads of two neighbours sit 0.08 um apart, so
    # they are joined into one.
    for position in range(SLICES + 1):
        x = slice_x(position) + HALF_WIDTH
        for y in VSS_RAILS:
            b.rect("met2", x - 0.385, y - 0.185, x + 0.385, y + 0.185)

    # dummies: gates, tail and clock to vss through their outer vss straps
    for position, side in ((0, -1), (SLICES + 1, 1)):
        x = slice_x(position) + side * POWER_X["vss"]
        for y in LINES.values():
            b.via2(x, y)
        vref_x = slice_x(position) + VREF_X
        b.vwire("met3", vref_x, VSS_BUS[0], 0.6, width=0.4)
        via3_array(b, vref_x - 0.2, vref_x + 0.2, VSS_BUS[0], VSS_BUS[1])


def supplies(b):
    """vss straps down into the vss bus, vdd straps up into the vdd bus."""
    b.rect("met4", LEFT, VSS_BUS[0], RIGHT, VSS_BUS[1])
    b.rect("met4", LEFT, VDD_BUS[0], RIGHT, VDD_BUS[1])
    half = POWER_WIDTH / 2
    edges = [slice_x(p) + HALF_WIDTH for p in range(-1, SLICES + 2)]
    for x in edges:
        x1 = max(x - 2 * half, slice_x(0) - HALF_WIDTH)
        x2 = min(x + 2 * half, slice_x(SLICES + 1) + HALF_WIDTH)
        b.rect("met3", x1, VSS_BUS[0], x2, 0.0)
        via3_array(b, x1, x2, VSS_BUS[0], VSS_BUS[1])
    for position in range(SLICES + 2):
        for side in (-1, 1):
            x = slice_x(position) + side * POWER_X["vdd"]
            b.rect("met3", x - half, SLICE_TOP, x + half, VDD_BUS[1])
            via3_array(b, x - half, x + half, VDD_BUS[0], VDD_BUS[1])
    return edges


def inputs(b):
    """VIN bus under the array with a riser to each slice's centre."""
    b.rect("met4", LEFT, VIN_BUS[0], slice_x(SLICES) + 1.0, VIN_BUS[1])
    for position in range(1, SLICES + 1):
        x = slice_x(position)
        via3_array(b, x - 0.3, x + 0.3, VIN_BUS[0] + 0.4, VIN_BUS[1] - 0.4)
        b.vwire("met3", x, VIN_BUS[0] + 0.4, VIN_Y, width=0.4)
        b.via2(x, VIN_Y)


def outputs(b):
    """t1 to t15 straight up to the edge facing the logic."""
    for position in range(1, SLICES + 1):
        x = slice_x(position) + Q_X
        b.vwire("met3", x, SLICE_TOP - 0.6, TOP, width=0.4)
        b.pin("met3", f"t{position}", x - 0.2, TOP - 0.6, x + 0.2, TOP)


# ----------------------------------------------------------------------------
# Periphery
# ----------------------------------------------------------------------------
def place_ladder(b, cell):
    x0, y0 = LADDER_AT
    b.cell.add(gdstk.Reference(cell, (x0, y0)))
    bottom = y0 + LADDER_Y - 1.0
    top = y0 + LADDER_Y + LADDER_L + 1.0

    # tap k up to slice k's vref
    for position in range(1, SLICES + 1):
        x = slice_x(position) + VREF_X
        b.vwire("met3", x, top, 0.6, width=0.4)

    # substrate rail up to the vss bus before the first tap
    # The rail already carries a met2 strap, so only via2 is added.
    rail_x = x0 + 0.6
    b.via2(rail_x, y0 + 0.5)
    b.vwire("met3", rail_x, y0 + 0.5, VSS_BUS[1], width=0.6)
    via3_array(b, rail_x - 0.3, rail_x + 0.3, VSS_BUS[0], VSS_BUS[1])

    # references in from the bottom edge, each beside its own end
    # vrefl leaves the ladder's bottom heads and vrefh its top heads, so the
    # vrefh drop is longer and is drawn wider in proportion: both wires have
    # the same squares of met1.
    ends = {"vrefl": (x0 + 0.5, bottom, -1), "vrefh": (x0 + 16 * PITCH + 2 * TAP_X0 - 0.5, top, 1)}
    squares = {}
    for name, (pin_x, pin_y, side) in ends.items():
        x = pin_x + side * REF_RUN
        width = REF_WIDTH * (pin_y - BOTTOM) / (bottom - BOTTOM)
        b.hwire("met1", min(pin_x, x), max(pin_x, x), pin_y, width=1.0)
        b.vwire("met1", x, BOTTOM, pin_y + 0.5, width=width)
        b.pin("met1", name, x - width / 2, BOTTOM, x + width / 2, BOTTOM + 1.0)
        squares[name] = REF_RUN / 1.0 + (pin_y - BOTTOM) / width
    return {name: SHEET["met1"] * count for name, count in squares.items()}


def place_bias(b, block):
    x0, y0 = BIAS_AT
    b.cell.add(gdstk.Reference(block.cell, (x0, y0)))
    pin = {name: (x0 + x, y0 + y) for name, (x, y) in pins(block).items()}

    # The capacitor's bottom plate is vss on met3 and drops onto the bus.
    plate = (x0 + 12.86, x0 + 43.14)
    b.rect("met3", plate[0], VSS_BUS[0], plate[1], y0 + 0.5)
    via3_array(b, plate[0], plate[1], VSS_BUS[0], VSS_BUS[1])

    # vbn from the bias's pin into slice 1
    # The wire runs on met4 over the capacitor's top edge, down past the
    # bias and under the dummy, whose own lines are vss.
    x, y = pin["vbn"]
    turn_x, turn_y = VBN_TURN
    b.via3(x, y)
    b.vwire("met4", x, turn_y - 0.3, y + 0.3, width=0.6)
    b.hwire("met4", x - 0.3, turn_x + 0.3, turn_y, width=0.6)
    b.vwire("met4", turn_x, LINES["vbn"] - 0.3, turn_y + 0.3, width=0.6)
    b.hwire("met4", turn_x - 0.3, VBN_DROP_X + 0.3, LINES["vbn"], width=0.6)
    b.via3(VBN_DROP_X, LINES["vbn"])
    b.via2(VBN_DROP_X, LINES["vbn"])
    met3_pad(b, VBN_DROP_X, LINES["vbn"])

    # pd up to the clock driver's line, wake down from the logic
    x, y = pin["pd"]
    b.via2(x, y)
    b.vwire("met3", x, y, PD_Y, width=0.4)
    b.via2(x, PD_Y)
    x, y = pin["wake"]
    b.vwire("met3", x, y, TOP, width=0.4)
    b.pin("met3", "wake", x - 0.2, TOP - 0.6, x + 0.2, TOP)

    # vdd strap up to the vdd bus
    # The rail already carries a met2 strap, so only via2 is added.
    vdd_y = pin["vdd"][1]
    b.via2(BIAS_VDD_X, vdd_y)
    b.vwire("met3", BIAS_VDD_X, vdd_y, VDD_BUS[1], width=0.6)
    via3_array(b, BIAS_VDD_X - 0.3, BIAS_VDD_X + 0.3, VDD_BUS[0], VDD_BUS[1])
    b.pin("met1", "ibias", x0, y0 + 5.795, x0 + 0.6, y0 + 6.055)


def place_clock(b, cell, ckl_x, ckd_x):
    x0, y0 = CLOCK_AT
    b.cell.add(gdstk.Reference(cell, (x0, y0)))

    # ck and pd in from the core's edge
    for net, track in (("ck", "b"), ("pd", "a")):
        y = y0 + CLK_TRACK[track]
        b.hwire("met2", LEFT, x0 + 0.6, y)
        b.pin("met2", net, LEFT, y - 0.15, LEFT + 1.0, y + 0.15)

    # ckd straight up to the edge facing the logic
    x = x0 + ckd_x
    b.vwire("met3", x, y0 + CLK_P_BOTTOM, TOP, width=0.4)
    b.pin("met3", "ckd", x - 0.2, TOP - 0.6, x + 0.2, TOP)

    # ckl down onto a met4 strap along the array
    # The strap crosses every slice, dummies too, at the height of the
    # slices' own ckl line and lands on both clock risers of each live slice,
    # so every comparator sees the same clock wiring and no slice carries the
    # array's clock current. A feed that came down inside the array moved the
    # comparators beside it.
    x = x0 + ckl_x
    y = LINES["ckl"]
    feed = via3_array(b, x - 1.0, x + 1.0, y0 + CLK_N_TOP, y0 + CLK_P_BOTTOM)
    b.vwire("met4", x, y - STRAP_W / 2, y0 + CLK_P_BOTTOM, width=2.0)
    b.hwire("met4", x - 1.0, slice_x(SLICES + 1) + HALF_WIDTH, y, width=STRAP_W)
    for position in range(1, SLICES + 1):
        for side in (-1, 1):
            b.via3(slice_x(position) + side * CLOCK_X, y)
    drop = {"um": y0 + (CLK_N_TOP + CLK_P_BOTTOM) / 2 - y, "width": 2.0, "cuts": feed, "x": x}

    # supplies: vdd rail up to the vdd bus, vss rail across to dummy 0
    # Both rails carry met2 straps, so only via2 is added.
    for local_x in (5.0, 8.0, 15.0):
        b.via2(x0 + local_x, y0 + 18.4)
        b.vwire("met3", x0 + local_x, y0 + 18.4, VDD_BUS[1], width=0.4)
        via3_array(b, x0 + local_x - 0.2, x0 + local_x + 0.2, VDD_BUS[0], VDD_BUS[1])
        b.via2(x0 + local_x, y0 + 0.5)
    b.hwire("met3", x0 + 1.8, slice_x(0) - HALF_WIDTH + 0.2, y0 + 0.5, width=0.6)
    return drop


# ----------------------------------------------------------------------------
# Estimates from the drawn geometry
# ----------------------------------------------------------------------------
def vss_drop(edges):
    """Largest vss difference between a tail and the bias diode, in mV.

    Each slice's current leaves by its two edge straps into the met4 bus,
    and the bus returns it to the vss pin at its centre. The slices' own
    met1 rails, in parallel with the bus, are left out, which can only
    overstate the drop. The single via and via2 cut that joins the preamp's
    rail to each edge strap is counted; it adds the same drop to every tail.
    """
    width = VSS_BUS[1] - VSS_BUS[0]
    per_um = SHEET["met4"] / width
    pin = CENTRE_X
    diode = BIAS_AT[0] + 28.0
    current = {}
    for position in range(1, SLICES + 1):
        for edge in (slice_x(position) - HALF_WIDTH, slice_x(position) + HALF_WIDTH):
            current[edge] = current.get(edge, 0.0) + (TAIL_UA + LATCH_UA) / 2
    current[slice_x(0) - HALF_WIDTH] = current.get(slice_x(0) - HALF_WIDTH, 0.0) + CLOCK_UA
    current[diode] = 10.0

    def potential(x):
        """Bus voltage at x above the pin, in uV."""
        total = 0.0
        for at, amps in current.items():
            if (at - pin) * (x - pin) > 0:
                shared = min(abs(at - pin), abs(x - pin))
                total += amps * shared * per_um
        return total

    # strap: 0.8 um of met3 from the rail down to the bus middle
    strap = SHEET["met3"] * (0.24 - sum(VSS_BUS) / 2) / (2 * POWER_WIDTH)
    rail = SHEET["met1"] * HALF_WIDTH / 0.48 / 2
    inside = (TAIL_UA / 2) * (strap + rail + CUT["via"] + CUT["via2"])
    drops = {}
    for position in range(1, SLICES + 1):
        bus = (potential(slice_x(position) - HALF_WIDTH)
               + potential(slice_x(position) + HALF_WIDTH)) / 2
        drops[position] = (bus + inside - potential(diode)) / 1000
    return drops


def ckl_delay(drop):
    """Elmore delay of ckl from the clock driver to slices 1, 8 and 15, in ps.

    The driver's output goes through its via3 array and a met4 drop onto
    the strap, which reaches each live slice's two clock risers through one
    via3 each. The whole net's load, wire and latches, is spread evenly over
    the 30 risers.
    """
    risers = sorted(slice_x(p) + side * CLOCK_X for p in range(1, SLICES + 1) for side in (-1, 1))
    load = CKL_LOAD_FF * 1e-15 / len(risers)
    per_um = SHEET["met4"] / STRAP_W
    feed = CUT["via3"] / drop["cuts"] + SHEET["met4"] * drop["um"] / drop["width"]
    delays = {}
    for target in (1, 8, 15):
        far = slice_x(target) + CLOCK_X
        total = feed * load * len(risers)
        here = drop["x"]
        for point in (x for x in risers if x <= far):
            beyond = sum(1 for x in risers if x >= point)
            total += per_um * (point - here) * load * beyond
            here = point
        total += CUT["via3"] * load
        delays[target] = total * 1e12
    return delays


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
def core(slice_block, ladder_block, bias_block, clock_block, ckl_x, ckd_x):
    b = Block("vaslo_core")
    array(b, slice_block.cell)
    edges = supplies(b)
    inputs(b)
    outputs(b)
    references = place_ladder(b, ladder_block.cell)
    place_bias(b, bias_block)
    drop = place_clock(b, clock_block.cell, ckl_x, ckd_x)

    # ports on the buses
    b.pin("met4", "vin", LEFT, VIN_BUS[0], LEFT + 1.0, VIN_BUS[1])
    b.pin("met4", "vss", CENTRE_X - 0.5, VSS_BUS[0], CENTRE_X + 0.5, VSS_BUS[1])
    b.pin("met4", "vdd", CENTRE_X - 0.5, VDD_BUS[0], CENTRE_X + 0.5, VDD_BUS[1])
    return b, edges, drop, references


def write_drops(path, drops):
    """The tails' vss drops as ngspice parameters, for the tail testbench."""
    lines = ["* vss of each slice's tail above the bias diode's, typed out by vaslo_core.py"]
    lines += [f".param drop{k} = {drops[k] * 1e-3:.4e}" for k in sorted(drops)]
    path.write_text("\n".join(lines) + "\n")


def write_references(path, references):
    """The reference wires' resistances, for the testbenches' sources."""
    lines = ["* core wire of each reference, pin to ladder end, typed out by vaslo_core.py"]
    lines += [f".param rwire_{name} = {ohms:.4f}" for name, ohms in sorted(references.items())]
    path.write_text("\n".join(lines) + "\n")


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/vaslo_core.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("vaslo", unit=1e-6, precision=1e-9)
    pre, latch, buffers = preamp(), strongarm(), srlatch()
    comparator = slice_cell(pre, latch, buffers)
    clock = clkdrv()
    ckl_x, ckd_x = pins(clock)["ckl"][0], pins(clock)["ckd"][0]
    blocks = (comparator, ladder(), bias(), clock)
    top, edges, drop, references = core(*blocks, ckl_x, ckd_x)
    library.add(top.cell, pre.cell, latch.cell, buffers.cell, *(b.cell for b in blocks))
    library.write_gds(output)

    drops = vss_drop(edges)
    write_drops(output.with_name("vaslo_core_vss.spice"), drops)
    worst = max(drops, key=lambda k: abs(drops[k]))
    print(f"vss drop, tail less bias diode: largest {drops[worst]:.3f} mV at slice {worst}")
    for k in (1, 8, 15):
        print(f"vss drop at slice {k:<2d} {drops[k]:7.3f} mV")
    for k, delay in ckl_delay(drop).items():
        print(f"ckl RC to slice {k:<2d} {delay:6.2f} ps")
    write_references(output.with_name("vaslo_core_references.spice"), references)
    for name, ohms in sorted(references.items()):
        print(f"{name} wire, pin to ladder end: {ohms * 1000:.0f} mOhm")


if __name__ == "__main__":
    main()
