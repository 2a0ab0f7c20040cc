#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vaslo_slice.py : draws the comparator slice layout
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import gdstk

GRID = 0.005

LAYER = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "hvtp":    (78, 44),
    "rpm":     (86, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# ----------------------------------------------------------------------------
# Drawing rules (um)
# ----------------------------------------------------------------------------
LICON        = 0.17
MCON         = 0.17
VIA          = 0.15
VIA2         = 0.20
VIA3         = 0.20
SD_INNER     = 0.33    # diffusion between two gates
SD_END       = 0.29    # diffusion past the last gate
GATE_GAP     = 0.16    # diffusion edge to gate contact poly
ENDCAP       = 0.13
IMPLANT      = 0.125
VT_ENCLOSE   = 0.18
M1_WIDTH     = 0.26
M2_WIDTH     = 0.30
M3_WIDTH     = 0.40
RAIL         = 0.48
HALF_WIDTH   = 10.0
LINE_END     = 9.85    # vin, vbn and ckl lines stop short of the edge
WIRE_WIDTH   = {"li": 0.17, "met1": M1_WIDTH, "met2": M2_WIDTH, "met3": M3_WIDTH,
                "met4": 0.30}
CUT_LAYERS   = {"licon", "mcon", "via", "via2", "via3"}


def snap(value):
    return round(value / GRID) * GRID


def cuts(start, stop, size, pitch):
    """Centres of as many cuts of size as fit in [start, stop], centred."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [snap(first + k * pitch) for k in range(count)]


# ----------------------------------------------------------------------------
# Block: a cell with drawing helpers
# ----------------------------------------------------------------------------
class Block:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.cuts = set()

    def rect(self, layer, x1, y1, x2, y2, datatype=None):
        number, kind = LAYER[layer]
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))

        # Two wires ending on one point ask for the same cut twice, and
        # drawing it twice would leave a doubled cut in the stream.
        if layer in CUT_LAYERS and datatype is None:
            if (layer, x1, y1) in self.cuts:
                return
            self.cuts.add((layer, x1, y1))
        self.cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=number,
                                      datatype=kind if datatype is None else datatype))

    def pin(self, layer, name, x1, y1, x2, y2):
        number, kind = PIN[layer]
        self.rect(layer, x1, y1, x2, y2)
        self.rect(layer, x1, y1, x2, y2, datatype=kind)
        self.cell.add(gdstk.Label(name, (snap((x1 + x2) / 2), snap((y1 + y2) / 2)),
                                  layer=number, texttype=kind))

    def copy_from(self, other, mirror=False):
        cut_keys = {LAYER[name]: name for name in CUT_LAYERS}
        for polygon in other.cell.polygons:
            polygon = polygon.copy()
            if mirror:
                polygon.mirror((0, 0), (0, 1))
            name = cut_keys.get((polygon.layer, polygon.datatype))
            if name:
                (x1, y1), _ = polygon.bounding_box()
                key = (name, snap(x1), snap(y1))
                if key in self.cuts:
                    continue
                self.cuts.add(key)
            self.cell.add(polygon)

    def place(self, block, x=0, y=0):
        self.cell.add(gdstk.Reference(block.cell, (x, y)))

    # ------------------------------------------------------------------------
    # Wires, contacts and vias
    # ------------------------------------------------------------------------
    def hwire(self, layer, x1, x2, y, width=None):
        width = width or WIRE_WIDTH[layer]
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=None):
        width = width or WIRE_WIDTH[layer]
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def mcon(self, x, y):
        h = MCON / 2
        self.rect("mcon", x - h, y - h, x + h, y + h)
        self.rect("li", x - h, y - h - 0.08, x + h, y + h + 0.08)
        self.rect("met1", x - h - 0.06, y - h - 0.03, x + h + 0.06, y + h + 0.03)

    def via(self, x, y):
        h = VIA / 2
        self.rect("via", x - h, y - h, x + h, y + h)
        self.rect("met1", x - 0.13, y - h - 0.085, x + 0.13, y + h + 0.085)
        self.rect("met2", x - h - 0.085, y - 0.15, x + h + 0.085, y + 0.15)

    def via2(self, x, y):
        h = VIA2 / 2
        self.rect("via2", x - h, y - h, x + h, y + h)
        self.rect("met2", x - h - 0.085, y - h - 0.085, x + h + 0.085, y + h + 0.085)
        self.rect("met3", x - M3_WIDTH / 2, y - M3_WIDTH / 2, x + M3_WIDTH / 2,
                  y + M3_WIDTH / 2)

    def via3(self, x, y):
        h = VIA3 / 2
        self.rect("via3", x - h, y - h, x + h, y + h)
        self.rect("met3", x - M3_WIDTH / 2, y - M3_WIDTH / 2, x + M3_WIDTH / 2,
                  y + M3_WIDTH / 2)
        self.rect("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def stack(self, x, y):
        """li up to met3 at one point."""
        self.mcon(x, y)
        self.via(x, y)
        self.via2(x, y)

    # ------------------------------------------------------------------------
    # MOSFET with vertical fingers
    # ------------------------------------------------------------------------
    def mos(self, kind, x, y, w, l, nf, vt=None, bar="bottom", inner=SD_INNER,
            ends=None):
        """Fingers left to right from the diffusion corner (x, y).

        Every source and drain column gets licon, li, mcon and a met1 strip.
        ends maps a column index to "top" or "bottom", where that column's
        met1 is cut back to one mcon and li carries it along the finger.
        bar joins the gates with contacted poly below or above the diffusion.
        """
        gates = [snap(x + SD_END + l / 2 + k * (l + inner)) for k in range(nf)]
        x2 = snap(gates[-1] + l / 2 + SD_END)
        columns = [snap(x + SD_END - 0.06 - LICON / 2)]
        columns += [snap(g + l / 2 + inner / 2) for g in gates[:-1]]
        columns += [snap(gates[-1] + l / 2 + 0.06 + LICON / 2)]
        y2 = snap(y + w)

        self.rect("diff", x, y, x2, y2)
        implant = "nsdm" if kind == "n" else "psdm"
        self.rect(implant, x - IMPLANT, y - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
        if vt:
            self.rect(vt, x - VT_ENCLOSE, y - VT_ENCLOSE, x2 + VT_ENCLOSE,
                      y2 + VT_ENCLOSE)

        # source and drain columns
        licons = cuts(y + 0.06, y2 - 0.06, LICON, 0.34)
        li_bottom = min(licons[0] - LICON / 2 - 0.08, (y + y2) / 2 - 0.18)
        li_top = max(licons[-1] + LICON / 2 + 0.08, (y + y2) / 2 + 0.18)
        mcons = cuts(max(li_bottom, y + 0.06), min(li_top, y2 - 0.06), MCON, 0.36)
        for index, cx in enumerate(columns):
            for cy in licons:
                self.rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            self.rect("li", cx - 0.085, li_bottom, cx + 0.085, li_top)
            end = (ends or {}).get(index)
            kept = {"top": mcons[-1:], "bottom": mcons[:1]}.get(end, mcons)
            for cy in kept:
                self.rect("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            y_low = y if end != "top" else kept[0] - 0.145
            y_high = y2 if end != "bottom" else kept[-1] + 0.145
            self.rect("met1", cx - M1_WIDTH / 2, min(y_low, kept[0] - 0.145),
                      cx + M1_WIDTH / 2, max(y_high, kept[-1] + 0.145))

        # gates and their contact bar
        bar_y = None
        if bar == "bottom":
            bar_y = snap(y - GATE_GAP - 0.165)
            poly_y1, poly_y2 = bar_y - 0.165, y2 + ENDCAP
        elif bar == "top":
            bar_y = snap(y2 + GATE_GAP + 0.165)
            poly_y1, poly_y2 = y - ENDCAP, bar_y + 0.165
        else:
            poly_y1, poly_y2 = y - ENDCAP, y2 + ENDCAP
        for g in gates:
            self.rect("poly", g - l / 2, poly_y1, g + l / 2, poly_y2)
        if bar:
            bar_x1, bar_x2 = gates[0] - l / 2, gates[-1] + l / 2
            if bar_x2 - bar_x1 < 0.33:
                middle = (bar_x1 + bar_x2) / 2
                bar_x1, bar_x2 = middle - 0.165, middle + 0.165
            self.rect("poly", bar_x1, bar_y - 0.165, bar_x2, bar_y + 0.165)
            contacts = cuts(bar_x1 + 0.05, bar_x2 - 0.05, LICON, 0.34)
            for cx in contacts:
                self.rect("licon", cx - 0.085, bar_y - 0.085, cx + 0.085, bar_y + 0.085)
            self.rect("npc", contacts[0] - 0.185, bar_y - 0.185,
                      contacts[-1] + 0.185, bar_y + 0.185)
            self.rect("li", contacts[0] - 0.165, bar_y - 0.085,
                      contacts[-1] + 0.165, bar_y + 0.085)
        return Mos(x, y, x2, y2, gates, columns, bar_y)

    def gate_pad(self, x, y, offset=0.0):
        """Contacted poly pad on a gate at (x, y), up to a via on met2.

        offset moves the mcon and via along the li, clear of a neighbouring
        met1 column.
        """
        self.rect("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect("li", min(x - 0.165, x + offset - 0.085), y - 0.085,
                  max(x + 0.165, x + offset + 0.085), y + 0.085)
        self.mcon(x + offset, y)
        self.via(x + offset, y)

    # ------------------------------------------------------------------------
    # Taps and rails
    # ------------------------------------------------------------------------
    def tap_rail(self, kind, x1, x2, y):
        """Tap strip under a met1 rail centred on y; the rail runs x1 to x2.

        The implant runs to the ends so that it merges with an abutting slice.
        """
        implant = "psdm" if kind == "p" else "nsdm"
        self.rect("met1", x1, y - RAIL / 2, x2, y + RAIL / 2)
        self.rect(implant, x1, y - 0.33, x2, y + 0.33)
        x1, x2 = x1 + 0.2, x2 - 0.2
        self.rect("tap", x1, y - 0.205, x2, y + 0.205)
        for cx in cuts(x1 + 0.12, x2 - 0.12, LICON, 0.34):
            self.rect("licon", cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
        self.rect("li", x1, y - 0.17, x2, y + 0.17)
        for cx in cuts(x1 + 0.1, x2 - 0.1, MCON, 0.36):
            self.rect("mcon", cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)

    def tap_columns(self, y1, y2):
        """Substrate tap columns down both sides, joined to the vss rail."""
        for x in (-HALF_WIDTH + 0.405, HALF_WIDTH - 0.405):
            self.rect("met1", x - RAIL / 2, y1, x + RAIL / 2, y2)
            self.rect("tap", x - 0.205, y1, x + 0.205, y2)
            edge = HALF_WIDTH if x > 0 else -HALF_WIDTH
            self.rect("psdm", edge, y1, x - 0.33 if x > 0 else x + 0.33, y2 + IMPLANT)
            for cy in cuts(y1 + 0.5, y2 - 0.12, LICON, 0.34):
                self.rect("licon", x - 0.085, cy - 0.085, x + 0.085, cy + 0.085)
            self.rect("li", x - 0.17, y1, x + 0.17, y2)
            for cy in cuts(y1 + 0.5, y2 - 0.1, MCON, 0.36):
                self.rect("mcon", x - 0.085, cy - 0.085, x + 0.085, cy + 0.085)

    # ------------------------------------------------------------------------
    # High-resistance poly strip
    # ------------------------------------------------------------------------
    def resistor(self, x, y, length, width=0.69):
        """Vertical strip centred on x, body from y to y + length.

        Returns the y centres of its bottom and top heads.
        """
        h = width / 2
        top = y + length
        self.rect("poly", x - h, y - 2.08, x + h, top + 2.08)
        self.rect("polyres", x - h, y, x + h, top)
        self.rect("psdm", x - h - 0.11, y - 2.19, x + h + 0.11, top + 2.19)
        self.rect("npc", x - h - 0.095, y - 2.175, x + h + 0.095, top + 2.175)
        heads = []
        for y1, y2 in ((y - 2.0, y), (top, top + 2.0)):
            self.rect("licon", x - 0.095, y1, x + 0.095, y2)
            self.rect("li", x - h, y1 - 0.08, x + h, y2 + 0.08)
            for cy in cuts(y1, y2, MCON, 0.36):
                for cx in (x - 0.18, x + 0.18):
                    self.rect("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            self.rect("met1", x - h + 0.05, y1 - 0.055, x + h - 0.05, y2 + 0.05)
            heads.append((y1 + y2) / 2)
        return heads


class Mos:
    def __init__(self, x1, y1, x2, y2, gates, columns, bar_y):
        self.x1, self.y1, self.x2, self.y2 = x1, y1, x2, y2
        self.gates, self.columns, self.bar_y = gates, columns, bar_y

    def column_wire(self, block, index, y):
        """Run a column's met1 strip on to y."""
        block.vwire("met1", self.columns[index], min(y, self.y1), max(y, self.y2))


# ----------------------------------------------------------------------------
# Floorplan and twisted tracks
# ----------------------------------------------------------------------------
RISER_X = 2.34                                # pp at -x, pn at +x
CLOCK_X = 5.0                                 # latch clock risers at both sides


def crossover(b, low, high, first, second):
    """Swap two met2 tracks at x = 0.

    first runs on low left of the centre and on high right of it, all on
    met2. second does the reverse and jumps first on met3. Each is given as
    the x of its left and right ends.
    """
    b.hwire("met2", first[0], 0, low)
    b.vwire("met2", 0, low - M2_WIDTH / 2, high + M2_WIDTH / 2)
    b.hwire("met2", 0, first[1], high)
    b.hwire("met2", second[0], -0.5, high)
    b.hwire("met2", 0.5, second[1], low)
    b.via2(-0.5, high)
    b.via2(0.5, low)
    b.hwire("met3", -0.5, 0.5, high)
    b.vwire("met3", 0.5, low, high + M3_WIDTH / 2)


# ----------------------------------------------------------------------------
# StrongARM latch
# ----------------------------------------------------------------------------
def strongarm_half():
    """Left half: mi1, mn1, mp1 and the outn and dn reset switches."""
    b = Block("strongarm_half")

    # input device, dn outside and tail inside
    pair = b.mos("n", -2.205, 4.3, 2.0, 0.15, 1, bar="bottom")
    b.hwire("li", -RISER_X, pair.gates[0], pair.bar_y)
    b.stack(-RISER_X, pair.bar_y)
    b.vwire("met3", -RISER_X, 0, pair.bar_y)
    pair.column_wire(b, 1, 3.55)
    b.via(pair.columns[1], 3.55)

    # cross-coupled nfet, outn in the middle
    nfet = b.mos("n", -2.205, 6.95, 1.5, 0.15, 2, vt="lvtn", bar="top")
    b.hwire("li", -3.065, nfet.columns[1], nfet.bar_y)
    b.mcon(-2.9, nfet.bar_y)

    # cross-coupled pfet, outn in the middle
    pfet = b.mos("p", -2.405, 10.6, 1.0, 0.35, 2, vt="lvtn", bar="bottom")
    b.hwire("li", -3.065, pfet.columns[1], pfet.bar_y)
    b.mcon(-2.9, pfet.bar_y)
    b.vwire("met1", -2.9, nfet.bar_y, pfet.bar_y)
    b.vwire("met1", -1.6, nfet.y2, pfet.y1)
    for index in (0, 2):
        pfet.column_wire(b, index, 12.2)

    # reset switches, outn inside and dn outside
    reset = b.mos("p", -4.4, 10.6, 0.42, 0.15, 2, bar="top")
    b.hwire("li", reset.gates[0], -2.585, reset.bar_y)
    b.mcon(-2.75, reset.bar_y)
    b.via(-2.75, reset.bar_y)
    reset.column_wire(b, 2, 9.25)
    reset.column_wire(b, 1, 12.2)
    reset.column_wire(b, 0, 6.65)

    # dn on met1 under the nfet
    # The input device's dn column is in line with the nfet's outer column,
    # so dn needs no via.
    pair.column_wire(b, 0, nfet.y1)
    for index in (0, 2):
        nfet.column_wire(b, index, 6.65)
    b.hwire("met1", reset.columns[0], nfet.columns[2], 6.65)
    return b, reset


def strongarm():
    b = Block("vaslo_strongarm")
    half, reset = strongarm_half()
    b.copy_from(half)
    b.copy_from(half, mirror=True)

    # rails and well
    b.tap_rail("p", -HALF_WIDTH, HALF_WIDTH, 0.24)
    b.tap_columns(0.24, 9.5)
    b.rect("nwell", -HALF_WIDTH, 9.9, HALF_WIDTH, 12.6)
    b.tap_rail("n", -HALF_WIDTH, HALF_WIDTH, 12.2)

    # clocked tail on the clock bus
    tail = b.mos("n", -1.085, 1.2, 2.0, 0.15, 4, bar="bottom")
    b.hwire("li", -1.595, 1.595, tail.bar_y)
    for index in (0, 2, 4):
        tail.column_wire(b, index, 0.24)
    for x in (-1.45, 1.45):
        b.mcon(x, tail.bar_y)
        b.via(x, tail.bar_y)
    b.hwire("met2", -LINE_END, LINE_END, tail.bar_y)
    for index in (1, 3):
        tail.column_wire(b, index, 3.55)
        b.via(tail.columns[index], 3.55)
    b.hwire("met2", -1.62, 1.62, 3.55)

    # clock up both sides to the reset gates
    for x in (-CLOCK_X, CLOCK_X):
        b.via2(x, tail.bar_y)
        b.vwire("met3", x, tail.bar_y, reset.bar_y)
        b.via2(x, reset.bar_y)
        b.hwire("met2", x, 2.75 if x > 0 else -2.75, reset.bar_y)

    # cross-coupling, twisted at the centre
    # Each output runs on the low track on its own side and on the high
    # track across the centre, so both wires see the same neighbours.
    drain_x, gate_x, spine_x = -reset.columns[2], 2.9, 1.6
    low, high = 9.25, 9.75
    crossover(b, low, high, (-drain_x, gate_x), (-gate_x, drain_x))
    for x in (-drain_x, -spine_x, spine_x, drain_x):
        b.via(x, low)
    for x in (-gate_x, gate_x):
        b.via(x, high)

    # outputs up to the buffers
    for x in (-drain_x, drain_x):
        b.via2(x, low)
        b.vwire("met3", x, low, 12.6)

    # ports
    b.pin("met3", "inp", -RISER_X - 0.2, 0, -RISER_X + 0.2, 0.6)
    b.pin("met3", "inn", RISER_X - 0.2, 0, RISER_X + 0.2, 0.6)
    b.pin("met2", "ck", -LINE_END, tail.bar_y - 0.15, -LINE_END + 1,
          tail.bar_y + 0.15)
    b.pin("met3", "outn", -drain_x - 0.2, 12.0, -drain_x + 0.2, 12.6)
    b.pin("met3", "outp", drain_x - 0.2, 12.0, drain_x + 0.2, 12.6)
    b.pin("met1", "vss", -HALF_WIDTH, 0, -HALF_WIDTH + 1, RAIL)
    b.pin("met1", "vdd", -HALF_WIDTH, 11.96, -HALF_WIDTH + 1, 12.44)
    return b


# ----------------------------------------------------------------------------
# Output buffers and SR latch
# ----------------------------------------------------------------------------
N_TOP, P_BOTTOM = 3.0, 5.6                    # diffusion edges facing the gap
TRACK = {"a": 3.6, "b": 4.1, "c": 4.6, "d": 5.1}
SRLATCH_VDD = 7.8
SRLATCH_TOP = 8.2


def inverter(b, gate_x, n_w, p_w, p_l, track, n_vt=None, p_vt=None):
    """nfet below, pfet above, output column on the left of the gate."""
    nfet = b.mos("n", gate_x - 0.365, N_TOP - n_w, n_w, 0.15, 1, vt=n_vt, bar=None)
    pfet = b.mos("p", gate_x - p_l / 2 - SD_END, P_BOTTOM, p_w, p_l, 1, vt=p_vt,
                 bar=None)
    b.vwire("poly", gate_x, N_TOP, TRACK[track], width=0.15)
    b.vwire("poly", gate_x, TRACK[track], P_BOTTOM, width=p_l)
    b.gate_pad(gate_x, TRACK[track], offset=0.215)
    b.vwire("met1", nfet.columns[0], N_TOP, P_BOTTOM + 0.2)
    nfet.column_wire(b, 1, 0.24)
    pfet.column_wire(b, 1, SRLATCH_VDD)
    return nfet.columns[0]


def srlatch_half():
    """Left half: the inn buffer pair and the NAND that drives q."""
    b = Block("srlatch_half")

    # first and second inverters
    an_x = inverter(b, -4.2, 2.0, 0.42, 0.5, "a", n_vt="lvtn")
    bn_x = inverter(b, -2.745, 0.65, 1.0, 0.15, "b")
    b.hwire("met2", an_x, -2.53, TRACK["b"])
    b.via(an_x, TRACK["b"])
    b.hwire("met2", -3.985, -3.335, TRACK["a"])
    b.via2(-3.335, TRACK["a"])
    b.vwire("met3", -3.335, 0, TRACK["a"])

    # NAND2, bn on the outer gate and qb on the inner
    nfet = b.mos("n", -1.88, N_TOP - 1.0, 1.0, 0.15, 2, bar=None, inner=0.8)
    pfet = b.mos("p", -1.88, P_BOTTOM, 1.0, 0.15, 2, bar=None, inner=0.8)
    for gate_x in nfet.gates:
        b.vwire("poly", gate_x, N_TOP, P_BOTTOM, width=0.15)
    b.gate_pad(nfet.gates[0], TRACK["c"], offset=0.215)
    b.hwire("met2", bn_x, nfet.gates[0] + 0.215, TRACK["c"])
    b.via(bn_x, TRACK["c"])
    q_x = nfet.columns[0]
    b.vwire("met1", q_x, N_TOP, P_BOTTOM + 0.2)
    nfet.column_wire(b, 2, 0.24)
    pfet.column_wire(b, 1, SRLATCH_VDD)
    for index in (0, 2):
        pfet.column_wire(b, index, 6.95)
        b.via(pfet.columns[index], 6.95)
    b.hwire("met2", pfet.columns[0], pfet.columns[2], 6.95)
    cross_x = nfet.gates[1]

    # dummy load on qb, one in each half
    nfet = b.mos("n", -6.13, N_TOP - 0.65, 0.65, 0.15, 1, bar=None)
    pfet = b.mos("p", -6.13, P_BOTTOM, 1.0, 0.15, 1, vt="hvtp", bar=None)
    b.vwire("poly", nfet.gates[0], N_TOP, P_BOTTOM, width=0.15)
    b.gate_pad(nfet.gates[0], TRACK["d"], offset=-0.215)
    b.vwire("met1", nfet.columns[1], N_TOP, P_BOTTOM + 0.2)
    nfet.column_wire(b, 0, 0.24)
    pfet.column_wire(b, 0, SRLATCH_VDD)
    return b, q_x, cross_x, nfet.gates[0] - 0.215


def srlatch():
    b = Block("vaslo_srlatch")
    half, q_x, cross_x, dummy_x = srlatch_half()
    b.copy_from(half)
    b.copy_from(half, mirror=True)

    # rails and well
    b.tap_rail("p", -HALF_WIDTH, HALF_WIDTH, 0.24)
    b.tap_columns(0.24, 3.9)
    b.rect("nwell", -HALF_WIDTH, 4.3, HALF_WIDTH, SRLATCH_TOP)
    b.tap_rail("n", -HALF_WIDTH, HALF_WIDTH, SRLATCH_VDD)

    # cross-coupling, q on track a and qb on track d out to both dummies
    b.hwire("met2", q_x, -cross_x, TRACK["a"])
    b.hwire("met2", dummy_x, -dummy_x, TRACK["d"])
    b.via(q_x, TRACK["a"])
    b.via(-q_x, TRACK["d"])
    b.gate_pad(-cross_x, TRACK["a"])
    b.gate_pad(cross_x, TRACK["d"])

    # One implant covers each row, because the gaps between the devices' own
    # implants are under the 0.38 um implant spacing.
    b.rect("nsdm", -6.255, N_TOP - 2.0 - IMPLANT, 6.255, N_TOP + IMPLANT)
    b.rect("psdm", -6.255, P_BOTTOM - IMPLANT, 6.255, P_BOTTOM + 1.0 + IMPLANT)

    # q out through the top
    b.via2(-0.9, TRACK["a"])
    b.vwire("met3", -0.9, TRACK["a"], SRLATCH_TOP)

    # ports
    b.pin("met3", "inp", 3.135, 0, 3.535, 0.6)
    b.pin("met3", "inn", -3.535, 0, -3.135, 0.6)
    b.pin("met3", "q", -1.1, SRLATCH_TOP - 0.6, -0.7, SRLATCH_TOP)
    b.pin("met1", "vss", -HALF_WIDTH, 0, -HALF_WIDTH + 1, RAIL)
    b.pin("met1", "vdd", -HALF_WIDTH, SRLATCH_VDD - RAIL / 2, -HALF_WIDTH + 1,
          SRLATCH_VDD + RAIL / 2)
    return b


# ----------------------------------------------------------------------------
# Preamp
# ----------------------------------------------------------------------------
PAIR_BOTTOM, PAIR_W, PAIR_L = 7.3, 5.0, 0.5
PAIR_TOP = PAIR_BOTTOM + PAIR_W
PAIR_UNITS = "ABBABAAB"                       # A is vin and outn, B is vref and outp
TAIL_Y, VIN_Y, VREF_Y = 6.55, 6.05, 5.55      # met2 lines under the pair
LOW_Y, HIGH_Y = 12.85, 13.45                  # output straps over the pair
RES_BOTTOM, RES_L, RES_PITCH = 16.0, 15.25, 1.17
RES_STRIPS = "DPPNND"                         # P in r2 (outp), N in r1 (outn)
CAP_X, CAP_Y, CAP_SIZE = 4.15, 22.0, 3.4      # inner edge and foot of each capm
PREAMP_VDD = 34.2
PREAMP_TOP = 34.6
VREF_X = 7.9


def poly_bar(b, gates, l, edge, y, contacts):
    """Join gates to a contacted poly bar centred on y beyond a diffusion edge."""
    for gate_x in gates:
        b.rect("poly", gate_x - l / 2, edge, gate_x + l / 2, y)
    b.rect("poly", gates[0] - l / 2, y - 0.165, gates[-1] + l / 2, y + 0.165)
    for x in contacts:
        b.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        b.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    b.rect("li", contacts[0] - 0.165, y - 0.085, contacts[-1] + 0.165, y + 0.085)


def output_capacitor(b, x1, riser_x):
    """MIM capacitor with its inner edge at x1, top plate on met4 to a riser."""
    x1, x2 = sorted((x1, x1 + math.copysign(CAP_SIZE, x1)))
    y1, y2 = CAP_Y, CAP_Y + CAP_SIZE
    b.rect("capm", x1, y1, x2, y2)
    b.rect("met4", x1, y1, x2, y2)
    for cx in cuts(x1 + 0.14, x2 - 0.14, VIA3, 0.5):
        for cy in cuts(y1 + 0.14, y2 - 0.14, VIA3, 0.5):
            b.rect("via3", cx - VIA3 / 2, cy - VIA3 / 2, cx + VIA3 / 2, cy + VIA3 / 2)
    b.via3(riser_x, (y1 + y2) / 2)
    inner = x1 if riser_x < x1 else x2
    b.hwire("met4", riser_x, inner, (y1 + y2) / 2, width=0.6)

    # bottom plate, with a foot for its vias down to the tap column
    foot_y = y1 - 0.4
    b.rect("met3", x1 - 0.14, foot_y - 0.25, x2 + 0.14, y2 + 0.14)
    column_x = math.copysign(HALF_WIDTH - 0.405, x1)
    vias = cuts(x1, x2, VIA2, 0.8)
    for x in vias:
        b.via2(x, foot_y)
    b.hwire("met2", min(vias[0], column_x), max(vias[-1], column_x), foot_y,
            width=0.37)
    b.via(column_x, foot_y)


def preamp():
    b = Block("vaslo_preamp")
    b.tap_rail("p", -HALF_WIDTH, HALF_WIDTH, 0.24)
    b.tap_columns(0.24, PREAMP_VDD - 0.6)
    b.hwire("met1", -HALF_WIDTH, HALF_WIDTH, PREAMP_VDD, width=RAIL)

    # tail, six mirror units with tail on the odd columns
    tail = b.mos("n", -4.115, 1.2, 4.0, 1.0, 6, bar="bottom")
    b.hwire("met2", -LINE_END, LINE_END, tail.bar_y)
    for index in (0, 2, 4, 6):
        tail.column_wire(b, index, 0.24)
    for index in (1, 3, 5):
        x = tail.columns[index]
        b.mcon(x, tail.bar_y)
        b.via(x, tail.bar_y)
        b.via(x, 4.8)
    b.hwire("met2", tail.columns[1], tail.columns[5], 4.8)

    # input pair, two fingers a unit between one dummy finger at each end
    # The unit order is common-centroid, and its mirror image swaps A and B,
    # so every A wire below has a B twin at the mirror position. Drains and
    # sources run on li along the fingers, with met1 only where they leave,
    # which keeps met1 away from the gates and from each other.
    fingers = len(PAIR_UNITS) * 2 + 2
    width = 2 * SD_END + fingers * PAIR_L + (fingers - 1) * SD_INNER
    ends = {index: "top" if index % 2 == 0 and 2 <= index <= fingers - 2
            else "bottom" for index in range(fingers + 1)}
    pair = b.mos("n", -width / 2, PAIR_BOTTOM, PAIR_W, PAIR_L, fingers,
                 vt="lvtn", bar=None, ends=ends)
    units = [(name, pair.columns[2 + 2 * k], pair.gates[1 + 2 * k:3 + 2 * k])
             for k, name in enumerate(PAIR_UNITS)]
    drains = [x for _, x, _ in units]
    sources = [x for x in pair.columns if x not in drains]

    # sources on a strap between the pair and the input lines
    # The strap screens the drains from the two input lines, which would
    # otherwise sit at unequal distances from them. The centre source column
    # drops straight onto the tail devices.
    b.hwire("met2", sources[0], sources[-1], TAIL_Y)
    for x in sources:
        b.vwire("met1", x, TAIL_Y, PAIR_BOTTOM)
        b.via(x, TAIL_Y)
    b.vwire("met1", 0, tail.y2, TAIL_Y)

    # gates, a contacted bar for each unit, all below the pair
    bar_y = PAIR_BOTTOM - GATE_GAP - 0.165
    b.hwire("met2", -LINE_END, LINE_END, VIN_Y)
    b.hwire("met2", sources[0], VREF_X, VREF_Y)
    for name, x, gates in units:
        line = VIN_Y if name == "A" else VREF_Y
        poly_bar(b, gates, PAIR_L, PAIR_BOTTOM, bar_y, [x])
        b.mcon(x, bar_y)
        b.vwire("met1", x, line, bar_y)
        b.via(x, line)
    b.via2(VREF_X, VREF_Y)
    b.vwire("met3", VREF_X, 0, VREF_Y)

    # dummy gates tied to tail
    for gate_x, outer, inner in ((pair.gates[0], pair.columns[0], pair.columns[1]),
                                 (pair.gates[-1], pair.columns[-1], pair.columns[-2])):
        poly_bar(b, [gate_x], PAIR_L, PAIR_BOTTOM, bar_y, [gate_x])
        b.mcon(gate_x, bar_y)
        b.hwire("met1", min(outer, inner), max(outer, inner), bar_y)

    # drains up to the output straps
    # outp takes the low strap on the left and the high one on the right,
    # outn the reverse, so each output has half its strap on each track.
    half = len(units) // 2
    drain_x = {"A": [], "B": []}
    for index, (name, x, _) in enumerate(units):
        left = index < half
        y = LOW_Y if (name == "B") == left else HIGH_Y
        b.vwire("met1", x, PAIR_TOP, y)
        b.via(x, y)
        drain_x[name].append(x)
    crossover(b, LOW_Y, HIGH_Y, (min(drain_x["B"]), max(drain_x["B"])),
              (min(drain_x["A"]), max(drain_x["A"])))

    # outputs up to the latch
    for x in (-RISER_X, RISER_X):
        b.via2(x, LOW_Y)
        b.vwire("met3", x, LOW_Y, PREAMP_TOP)

    # loads, DPPNND strips
    # Each load is two strips in series through their top heads, and the
    # strip order mirrors P onto N. The outputs, the series junctions and
    # the vdd ends of the two loads therefore have mirror-image neighbours,
    # and the junction straps share one height. The dummies reach vdd through
    # met1 over their own bodies, the inner vdd heads through met1 between
    # the two inner strips.
    strips = {}
    centre = (len(RES_STRIPS) - 1) / 2
    for index, role in enumerate(RES_STRIPS):
        x = snap((index - centre) * RES_PITCH)
        bottom, head_top = b.resistor(x, RES_BOTTOM, RES_L)
        strips.setdefault(role, []).append(x)
    left, right = -centre * RES_PITCH, centre * RES_PITCH
    b.rect("rpm", left - 0.545, RES_BOTTOM - 2.28, right + 0.545,
           RES_BOTTOM + RES_L + 2.28)
    b.rect("psdm", left - 0.455, RES_BOTTOM - 2.19, right + 0.455,
           RES_BOTTOM + RES_L + 2.19)
    for head_x, riser_x in ((strips["P"][0], -RISER_X), (strips["N"][-1], RISER_X)):
        b.via(head_x, bottom)
        b.hwire("met2", head_x, riser_x, bottom)
        b.via2(riser_x, bottom)
    b.hwire("met1", strips["P"][-1], strips["N"][0], bottom, width=0.6)
    b.vwire("met1", 0, bottom, PREAMP_VDD)
    for x in strips["D"]:
        b.vwire("met1", x, bottom, PREAMP_VDD, width=0.4)
    for role in ("P", "N"):
        b.hwire("met2", strips[role][0], strips[role][-1], head_top)
        for x in strips[role]:
            b.via(x, head_top)

    # output capacitors, outp on the left and outn on the right
    output_capacitor(b, -CAP_X, -RISER_X)
    output_capacitor(b, CAP_X, RISER_X)

    # ports
    b.pin("met2", "vin", -LINE_END, VIN_Y - 0.15, -LINE_END + 1, VIN_Y + 0.15)
    b.pin("met3", "vref", VREF_X - 0.2, 0, VREF_X + 0.2, 0.6)
    b.pin("met2", "vbn", -LINE_END, tail.bar_y - 0.15, -LINE_END + 1,
          tail.bar_y + 0.15)
    b.pin("met3", "outp", -RISER_X - 0.2, PREAMP_TOP - 0.6, -RISER_X + 0.2,
          PREAMP_TOP)
    b.pin("met3", "outn", RISER_X - 0.2, PREAMP_TOP - 0.6, RISER_X + 0.2,
          PREAMP_TOP)
    b.pin("met1", "vss", -HALF_WIDTH, 0, -HALF_WIDTH + 1, RAIL)
    b.pin("met1", "vdd", -HALF_WIDTH, PREAMP_VDD - RAIL / 2, -HALF_WIDTH + 1,
          PREAMP_VDD + RAIL / 2)
    return b


# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------
STRONGARM_Y = PREAMP_TOP
SRLATCH_Y = STRONGARM_Y + 12.8
SLICE_TOP = SRLATCH_Y + SRLATCH_TOP
POWER_X = {"vdd": 9.1, "vss": 9.8}            # a strap of each at both edges
POWER_WIDTH = 0.4


def slice_cell(pre, latch, buffers):
    b = Block("vaslo_slice")
    b.place(pre)
    b.place(latch, 0, STRONGARM_Y)
    b.place(buffers, 0, SRLATCH_Y)

    # latch outputs into the buffers
    for x in (-3.335, 3.335):
        b.vwire("met3", x, STRONGARM_Y + 12.6, SRLATCH_Y)

    ckl_y = STRONGARM_Y + 0.875
    # power straps joining the block rails
    # Both edges carry vdd inside and vss outside, so that the two halves of
    # every differential pair see the same supplies. The vss straps of
    # abutting slices merge.
    rails = {"vss": (0.24, STRONGARM_Y + 0.24, SRLATCH_Y + 0.24),
             "vdd": (PREAMP_VDD, STRONGARM_Y + 12.2, SRLATCH_Y + SRLATCH_VDD)}
    for net, x in POWER_X.items():
        for side in (-x, x):
            b.vwire("met3", side, 0, SLICE_TOP, width=POWER_WIDTH)
            for y in rails[net]:
                b.via(side, y)
                b.via2(side, y)

    # ports
    b.pin("met2", "vin", -LINE_END, VIN_Y - 0.15, -LINE_END + 1, VIN_Y + 0.15)
    b.pin("met3", "vref", VREF_X - 0.2, 0, VREF_X + 0.2, 0.6)
    b.pin("met2", "ckl", -LINE_END, ckl_y - 0.15, -LINE_END + 1, ckl_y + 0.15)
    b.pin("met2", "vbn", -LINE_END, 0.725, -LINE_END + 1, 1.025)
    b.pin("met3", "q", -1.1, SLICE_TOP - 0.6, -0.7, SLICE_TOP)
    for net, x in (("vdd", POWER_X["vdd"]), ("vss", -POWER_X["vss"])):
        b.pin("met3", net, x - POWER_WIDTH / 2, SLICE_TOP - 1, x + POWER_WIDTH / 2,
              SLICE_TOP)
    return b


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/vaslo_slice.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("vaslo", unit=1e-6, precision=1e-9)
    pre, latch, buffers = preamp(), strongarm(), srlatch()
    top = slice_cell(pre, latch, buffers)
    library.add(top.cell, pre.cell, latch.cell, buffers.cell)
    library.write_gds(output)


if __name__ == "__main__":
    main()
