#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vaslo_periphery.py : draws the ladder, bias and clock driver layouts
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vaslo_slice import (HALF_WIDTH, IMPLANT, LICON, MCON, VIA2,  # noqa: E402
                         VT_ENCLOSE, Block, cuts, snap)

SUPPLY       = 1.0                            # rail width
RAIL_Y       = 0.5                            # vss rail centre
STRIP_WIDTH  = 1.41                           # res_high_po_1p41


# ----------------------------------------------------------------------------
# Shared pieces
# ----------------------------------------------------------------------------
def supply_rail(b, kind, x1, x2, y):
    """Tap rail widened to SUPPLY on met1, with a met2 strap over it."""
    b.tap_rail(kind, x1, x2, y)
    b.hwire("met1", x1, x2, y, width=SUPPLY)
    b.hwire("met2", x1, x2, y, width=SUPPLY)
    for x in cuts(x1 + 0.3, x2 - 0.3, 0.26, 0.8):
        for offset in (-0.25, 0.25):
            b.via(x, y + offset)


def via2_array(b, x1, x2, y1, y2):
    """via2 cuts over a box, under one met2 and one met3 plate.

    Pads drawn cut by cut would leave met2 and met3 slivers between them.
    """
    xs = cuts(x1 + 0.085, x2 - 0.085, VIA2, 0.5)
    ys = cuts(y1 + 0.085, y2 - 0.085, VIA2, 0.5)
    h = VIA2 / 2
    for x in xs:
        for y in ys:
            b.rect("via2", x - h, y - h, x + h, y + h)
    box = (min(x1, xs[0] - h - 0.085), min(y1, ys[0] - h - 0.085),
           max(x2, xs[-1] + h + 0.085), max(y2, ys[-1] + h + 0.085))
    b.rect("met2", *box)
    b.rect("met3", *box)


def gate_strap(b, device, l, x):
    """met1 along a gate bar from x, with mcons all along the bar.

    The mcons keep to the bar's own li height, because a taller li pad would
    come within 0.17 um of the end columns' li.
    """
    y = device.bar_y
    contacts = cuts(device.gates[0] - l / 2 + 0.05, device.gates[-1] + l / 2 - 0.05,
                    LICON, 0.34)
    if len(device.gates) == 1 and l < 0.33:
        contacts = [device.gates[0]]
    h = MCON / 2
    mcons = cuts(contacts[0] - h, contacts[-1] + h, MCON, 0.36)
    for cx in mcons:
        b.rect("mcon", cx - h, y - h, cx + h, y + h)
    b.rect("met1", min(x, mcons[0]) - 0.145, y - 0.115,
           max(x, mcons[-1]) + 0.145, y + 0.115)


def resistor_array(b, xs, y, length, width):
    """Strips of one length on xs, under one implant and one rpm."""
    heads = [b.resistor(x, y, length, width=width) for x in xs][0]
    h = width / 2
    b.rect("rpm", xs[0] - h - 0.2, y - 2.28, xs[-1] + h + 0.2, y + length + 2.28)
    b.rect("psdm", xs[0] - h - 0.11, y - 2.19, xs[-1] + h + 0.11, y + length + 2.19)
    return heads


# ----------------------------------------------------------------------------
# Clock driver
# ----------------------------------------------------------------------------
CLK_N_TOP    = 6.2                            # nfet row, tops aligned
CLK_P_BOTTOM = 8.6                            # pfet row, bottoms aligned
CLK_NWELL    = 7.4
CLK_TRACK    = {"a": 7.1, "b": 7.7}           # met2 between the gate bars
CLK_VDD      = 18.4
CLK_TOP      = 18.9
CLK_SPACE    = 0.6                            # between stages
CLK_ROWS     = (RAIL_Y, CLK_N_TOP, CLK_P_BOTTOM, CLK_VDD)

# input, output, input track, nfet and pfet (finger width, fingers), out wire
CLK_STAGES = [
    ("ckb1", "ck2",  "b", (2.0, 1),  (4.5, 1), 0.4),
    ("ck2",  "ckdb", "a", (1.0, 1),  (2.5, 1), 0.4),
    ("ckdb", "ckd",  "b", (3.0, 1),  (7.5, 1), 0.4),
    ("ck2",  "cklb", "a", (4.0, 2),  (9.0, 2), 0.4),
    ("cklb", "ckl",  "b", (5.0, 4),  (8.0, 8), 2.0),
]


def drain_strap(b, columns, x_end, y1, y2):
    b.rect("met2", columns[0] - 0.16, y1, x_end, y2)
    for x in columns:
        for y in cuts(y1, y2, 0.3, 0.6):
            b.via(x, y)


def inverter_stage(b, x, rows, nfet_size, pfet_size, out_width):
    """Inverter with its gate bars facing the gap between the rows.

    rows holds the vss rail, the nfet tops, the pfet bottoms and the vdd
    rail. Returns the gate wire's x and the output wire's centre and right
    edge.
    """
    vss_y, n_top, p_bottom, vdd_y = rows
    (n_w, n_nf), (p_w, p_nf) = nfet_size, pfet_size
    nfet = b.mos("n", x, n_top - n_w, n_w, 0.15, n_nf, bar="top")
    pfet = b.mos("p", x, p_bottom, p_w, 0.15, p_nf, bar="bottom")

    # gates
    gate_x = nfet.gates[0]
    for device in (nfet, pfet):
        gate_strap(b, device, 0.15, gate_x)
    b.vwire("met1", gate_x, nfet.bar_y, pfet.bar_y)

    # sources to the rails
    for index in range(0, n_nf + 1, 2):
        nfet.column_wire(b, index, vss_y)
    for index in range(0, p_nf + 1, 2):
        pfet.column_wire(b, index, vdd_y)

    drains = [(nfet, nfet.columns[1::2]), (pfet, pfet.columns[1::2])]
    out_x, right = output_wire(b, drains, out_width)
    return gate_x, out_x, right


def output_wire(b, drains, out_width):
    """Drain columns on met2 straps, joined on met3 right of the devices.

    drains holds the nfet and then the pfet, each with its drain columns.
    A wide output wire gets straps over the whole finger, less 0.4 um at
    each end, to keep the drain resistance down.
    """
    out_x = snap(max(device.x2 for device, _ in drains) + 0.3 + out_width / 2)
    right = out_x + out_width / 2
    spans = []
    for device, columns in drains:
        middle = (device.y1 + device.y2) / 2
        half = 0.15
        if out_width > 1:
            half = max(half, (device.y2 - device.y1) / 2 - 0.4)
        y1, y2 = snap(middle - half), snap(middle + half)
        drain_strap(b, columns, right, y1, y2)
        via2_array(b, out_x - out_width / 2, right, y1, y2)
        spans.append((y1, y2))
    b.rect("met3", out_x - out_width / 2, spans[0][0], right, spans[1][1])
    return out_x, right


def nand_stage(b, x):
    """NAND of ck and pdb, with ck's nfet next to the output.

    The nfets are in series and the pfets in parallel. Each gate runs in
    poly across the gap to its own pad, ck on track b and pdb on track a.
    Returns both gates' x and the output wire's centre and right edge.
    """
    # The 0.8 um between the gates keeps the two pads' npc 0.27 um apart.
    nfet = b.mos("n", x, CLK_N_TOP - 1.3, 1.3, 0.15, 2, bar=None, inner=0.8)
    pfet = b.mos("p", x, CLK_P_BOTTOM, 1.5, 0.15, 2, bar=None, inner=0.8)
    for gate_x, track in zip(nfet.gates, "ba"):
        b.vwire("poly", gate_x, CLK_N_TOP, CLK_P_BOTTOM, width=0.15)
        b.gate_pad(gate_x, CLK_TRACK[track])
    nfet.column_wire(b, 2, RAIL_Y)
    for index in (0, 2):
        pfet.column_wire(b, index, CLK_VDD)
    out_x, right = output_wire(b, [(nfet, nfet.columns[:1]), (pfet, pfet.columns[1:2])], 0.4)
    return nfet.gates, out_x, right


def clkdrv():
    b = Block("vaslo_clkdrv")

    # pd inverter and the NAND of ck and pdb
    pd_x, pdb_out, right = inverter_stage(b, 1.0, CLK_ROWS, (0.42, 1), (1.0, 1), 0.4)
    (ck_x, pdb_x), ckb1_out, right = nand_stage(b, right + CLK_SPACE)
    sources = {"ck": 0.0, "pd": 0.0, "pdb": pdb_out, "ckb1": ckb1_out}
    sinks = {"pd": [(pd_x, "a")], "ck": [(ck_x, "b")], "pdb": [(pdb_x, "a")]}
    rights = {}

    # buffers, left to right
    x = right + CLK_SPACE
    for net_in, net_out, track, nfet_size, pfet_size, out_width in CLK_STAGES:
        gate_x, out_x, right = inverter_stage(b, x, CLK_ROWS, nfet_size, pfet_size, out_width)
        sinks.setdefault(net_in, []).append((gate_x, track))
        sources[net_out] = out_x
        rights[net_out] = (out_x, right)
        x = right + CLK_SPACE
    width = snap(x + 0.4)

    # links on the met2 tracks
    for net, gates in sinks.items():
        track = CLK_TRACK[gates[0][1]]
        start = sources[net]
        b.hwire("met2", start, max(gate_x for gate_x, _ in gates), track)
        if net not in ("ck", "pd"):
            b.via2(start, track)
        for gate_x, _ in gates:
            b.via(gate_x, track)

    # rails, wells and implants
    supply_rail(b, "p", 0, width, RAIL_Y)
    supply_rail(b, "n", 0, width, CLK_VDD)
    b.rect("nwell", 0, CLK_NWELL, width, CLK_TOP)
    b.rect("nsdm", 0, RAIL_Y + 0.33, width, CLK_N_TOP + IMPLANT)
    b.rect("psdm", 0, CLK_P_BOTTOM - IMPLANT, width, CLK_VDD - 0.33)

    # ports
    for net, track in (("ck", "b"), ("pd", "a")):
        b.pin("met2", net, 0, CLK_TRACK[track] - 0.15, 0.6, CLK_TRACK[track] + 0.15)
    for net in ("ckd", "ckl"):
        out_x, right = rights[net]
        b.pin("met3", net, 2 * out_x - right, CLK_N_TOP, right, CLK_P_BOTTOM)
    b.pin("met1", "vss", 0, 0, 1, SUPPLY)
    b.pin("met1", "vdd", 0, CLK_VDD - SUPPLY / 2, 1, CLK_VDD + SUPPLY / 2)
    return b


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------
BIAS_RES_Y     = 9.0                          # foot of the strip bodies
BIAS_RES_L     = 17.0                         # five in series make 85 um
BIAS_RES_PITCH = 2.0
BIAS_CAP       = (13.0, 1.5, 30.0)            # capm corner and side
BIAS_ROWS      = (32.7, 37.4, 39.8, 41.5)     # power-down rows over the resistor
BIAS_ROW_END   = 15.0                         # rails reach over the capacitor's corner
BIAS_TRACK     = {"pd": 38.3, "wake": 38.3, "pdb": 38.9, "wakeb": 38.9}
BIAS_STRAP     = {"vcap": 34.0, "ibias": 35.0, "vbn": 36.9}   # across the nfet row

# switches: corner x, width, length, threshold, gate, column nets
BIAS_NFETS = {
    "xoff":   (3.0, 1.0, 0.5,  None,   "pd",    ("vss", "vbn")),
    "xhold":  (4.7, 4.0, 0.15, "lvtn", "pdb",   ("vbn", "vcap")),
    "xfast":  (6.0, 3.0, 0.15, "lvtn", "wake",  ("ibias", "vbn")),
    "xdummy": (7.3, 1.5, 0.15, "lvtn", "wakeb", ("vbn", "vbn")),
}


def bias():
    b = Block("vaslo_bias")
    cap_x, cap_y, cap_side = BIAS_CAP
    width = snap(cap_x + cap_side + 0.14 + 0.6)
    vss_y, n_top, p_bottom, vdd_y = BIAS_ROWS

    # reference diode, drain and gate on ibias
    diode = b.mos("n", 1.0, 1.6, 4.0, 1.0, 1, bar="top")
    gate_x, drain_x = diode.gates[0], diode.columns[1]
    diode.column_wire(b, 0, RAIL_Y)
    gate_strap(b, diode, 1.0, gate_x)
    b.hwire("met1", 0, drain_x + 0.13, diode.bar_y)

    # filter resistor, five strips in series from ibias to vcap
    xs = [snap(drain_x + k * BIAS_RES_PITCH) for k in range(5)]
    bottom, top = resistor_array(b, xs, BIAS_RES_Y, BIAS_RES_L, STRIP_WIDTH)
    b.vwire("met1", drain_x, diode.y2, bottom)
    for k in range(4):
        b.hwire("met1", xs[k], xs[k + 1], top if k % 2 == 0 else bottom, width=1.0)

    # filter capacitor, vcap on the met4 top plate
    x1, y1, x2, y2 = cap_x, cap_y, cap_x + cap_side, cap_y + cap_side
    b.rect("capm", x1, y1, x2, y2)
    b.rect("met4", x1, y1, x2, y2)
    for cx in cuts(x1 + 0.4, x2 - 0.4, 0.2, 1.0):
        for cy in cuts(y1 + 0.4, y2 - 0.4, 0.2, 1.0):
            b.rect("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)

    # The riser keeps the 1.34 um that capm asks of any other met3.
    riser_x = x1 - 2.0
    b.hwire("met1", xs[-1], riser_x + 0.3, top, width=1.0)
    b.via(riser_x, top)
    b.via2(riser_x, top)
    b.via3(riser_x, top)
    b.rect("met3", riser_x - 0.3, top - 0.3, riser_x + 0.3, top + 0.3)
    b.hwire("met4", riser_x, x1, top, width=0.6)

    # bottom plate down to the vss rail and up to the row's rail
    b.rect("met3", x1 - 0.14, 0, x2 + 0.14, y2 + 0.14)
    b.rect("met3", x1 - 0.14, y2, BIAS_ROW_END - 0.3, vss_y + 0.3)
    for x in cuts(x1, x2, 0.2, 1.0):
        b.via2(x, RAIL_Y)
    for x in cuts(x1, BIAS_ROW_END - 0.5, 0.2, 1.0):
        b.via2(x, vss_y)

    # power-down row over the resistor, inverters on pd and wake
    pd_x, pdb_out, _ = inverter_stage(b, 1.0, BIAS_ROWS, (0.42, 1), (1.0, 1), 0.4)
    wake_x, wakeb_out, _ = inverter_stage(b, 8.7, BIAS_ROWS, (0.42, 1), (1.0, 1), 0.4)
    sources = {"pd": 0.0, "wake": wake_x, "pdb": pdb_out, "wakeb": wakeb_out}
    sinks = {"pd": [pd_x], "wake": [wake_x], "pdb": [], "wakeb": []}

    # switches, each column on its strap
    lvt, columns = [], {}
    for x, w, l, vt, gate, nets in BIAS_NFETS.values():
        device = b.mos("n", x, n_top - w, w, l, 1, bar="top")
        gate_strap(b, device, l, device.gates[0])
        b.vwire("met1", device.gates[0], device.bar_y, BIAS_TRACK[gate])
        sinks[gate].append(device.gates[0])
        for index, net in enumerate(nets):
            columns.setdefault(net, []).append(device.columns[index])
            if net == "vss":
                device.column_wire(b, index, vss_y)
            else:
                b.via(device.columns[index], BIAS_STRAP[net])
        if vt:
            lvt.append(device)

    # One implant covers the lvt switches, whose own would be under 0.38 um apart.
    b.rect("lvtn", lvt[0].x1 - VT_ENCLOSE, min(device.y1 for device in lvt) - VT_ENCLOSE,
           lvt[-1].x2 + VT_ENCLOSE, n_top + VT_ENCLOSE)

    # gate links on the met2 tracks
    for net, gates in sinks.items():
        y = BIAS_TRACK[net]
        b.hwire("met2", min(sources[net], *gates), max(sources[net], *gates), y)
        for x in gates:
            b.via(x, y)
        if net != "pd":
            b.via2(sources[net], y)

    # vbn on met2, vcap from the riser and ibias from the diode on met3
    vbn_x = max(columns["vbn"])
    b.hwire("met2", min(columns["vbn"]), vbn_x, BIAS_STRAP["vbn"])
    b.via2(vbn_x, BIAS_STRAP["vbn"])
    y = BIAS_STRAP["vcap"]
    b.vwire("met3", riser_x, top, y + 0.2, width=0.4)
    b.hwire("met3", columns["vcap"][0] - 0.2, riser_x + 0.2, y, width=0.4)
    b.via2(columns["vcap"][0], y)
    y, ibias_x = BIAS_STRAP["ibias"], 0.9
    b.via(ibias_x, diode.bar_y)
    b.via2(ibias_x, diode.bar_y)
    b.vwire("met3", ibias_x, diode.bar_y, y + 0.2, width=0.4)
    b.hwire("met3", ibias_x - 0.2, columns["ibias"][0] + 0.2, y, width=0.4)
    b.via2(columns["ibias"][0], y)

    # rails, wells and implants
    supply_rail(b, "p", 0, width, RAIL_Y)
    supply_rail(b, "p", 0, BIAS_ROW_END, vss_y)
    supply_rail(b, "n", 0, BIAS_ROW_END, vdd_y)
    b.rect("nwell", 0, n_top + 1.2, BIAS_ROW_END, vdd_y + 0.5)
    b.rect("nsdm", 0, vss_y + 0.33, BIAS_ROW_END, n_top + IMPLANT)
    b.rect("psdm", 0, p_bottom - IMPLANT, BIAS_ROW_END, vdd_y - 0.33)

    # ports
    b.pin("met1", "ibias", 0, diode.bar_y - 0.13, 0.6, diode.bar_y + 0.13)
    b.pin("met3", "vbn", vbn_x - 0.2, BIAS_STRAP["vbn"] - 0.35, vbn_x + 0.2,
          BIAS_STRAP["vbn"] + 0.35)
    b.pin("met2", "pd", 0, BIAS_TRACK["pd"] - 0.15, 0.6, BIAS_TRACK["pd"] + 0.15)
    b.pin("met3", "wake", wake_x - 0.2, BIAS_TRACK["wake"] - 0.2, wake_x + 0.2,
          vdd_y + 0.5)
    b.pin("met1", "vss", 0, 0, 1, SUPPLY)
    b.pin("met1", "vdd", 0, vdd_y - SUPPLY / 2, 1, vdd_y + SUPPLY / 2)
    return b


# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------
LADDER_Y     = 3.5                            # foot of the strip bodies
LADDER_L     = 2.5
LADDER_PITCH = 2.0                            # strips of one segment
TAP_PITCH    = 2 * HALF_WIDTH                 # the slice pitch
TAP_X0       = 3.0                            # vrefl node
SEGMENTS     = 16
TAP_STUB     = 0.6                            # met3 above each tap's via


def ladder_node(index):
    return {0: "vrefl", SEGMENTS: "vrefh"}.get(index, f"tap{index}")


def tap_x(index):
    return snap(TAP_X0 + index * TAP_PITCH)


def ladder():
    """Sixteen three-strip segments at the slice pitch, taps on one line.

    Segment j runs up from node j - 1 at its bottom heads to node j at its
    top heads, midway between the two nodes' x. Every tap is therefore the
    same shape shifted by one pitch, so every tap reaches its slice by the
    same wire, and every segment sees the same neighbours.
    """
    b = Block("vaslo_ladder")
    width = snap(tap_x(SEGMENTS) + TAP_X0)
    h = STRIP_WIDTH / 2 - 0.05
    heads = {}
    for segment in range(1, SEGMENTS + 1):
        centre = tap_x(segment - 1) + TAP_PITCH / 2
        xs = [snap(centre + k * LADDER_PITCH) for k in (-1, 0, 1)]
        bottom, top = resistor_array(b, xs, LADDER_Y, LADDER_L, STRIP_WIDTH)
        heads[segment] = (xs[0] - h, xs[-1] + h, bottom, top)

    # straps from each segment's heads to its two nodes' x
    for segment, (left, right, bottom, top) in heads.items():
        b.hwire("met1", min(left, tap_x(segment - 1)), right, bottom, width=1.0)
        b.hwire("met1", left, max(right, tap_x(segment)), top, width=1.0)
    # Each tap leaves on met3, whose stub meets the minimum area alone.
    for index in range(1, SEGMENTS):
        x = tap_x(index)
        b.vwire("met1", x, bottom - 0.5, top + 0.5, width=1.0)
        b.via(x, top)
        b.via2(x, top)
        b.vwire("met3", x, top - 0.2, top + TAP_STUB, width=0.4)
        b.pin("met1", ladder_node(index), x - 0.5, top - 0.5, x + 0.5, top + 0.5)

    # references at the ends
    b.hwire("met1", 0, tap_x(0), bottom, width=1.0)
    b.hwire("met1", tap_x(SEGMENTS), width, top, width=1.0)
    b.pin("met1", "vrefl", 0, bottom - 0.5, 1, bottom + 0.5)
    b.pin("met1", "vrefh", width - 1, top - 0.5, width, top + 0.5)

    # substrate rail
    supply_rail(b, "p", 0, width, RAIL_Y)
    b.pin("met1", "vss", 0, 0, 1, SUPPLY)
    return b


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1
                  else "build/layout/vaslo_periphery.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("vaslo", unit=1e-6, precision=1e-9)
    for block in (ladder(), bias(), clkdrv()):
        library.add(block.cell)
    library.write_gds(output)


if __name__ == "__main__":
    main()
