# Clezta drawn core
import sys
from pathlib import Path

import klayout.db as db

NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, POLYRES = (66, 20), (66, 44), (66, 13)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, LVTN, NPC, RPM = (89, 44), (93, 44), (94, 20), (125, 44), (95, 20), (86, 20)
METALS = {"li": LI, "m1": MET1, "m2": MET2, "m3": MET3, "m4": MET4}
ORDER = ["li", "m1", "m2", "m3", "m4"]
# cut, its size, spacing and the margin that both metals need around it (nm)
CUTS = {"li": (MCON, 170, 190, 60), "m1": (VIA1, 150, 170, 85), "m2": (VIA2, 200, 200, 85), "m3": (VIA3, 200, 200, 90)}


def nm(value):
    number = round(value * 1000)
    assert number % 5 == 0, f"{value} um is off the 5 nm grid"
    return number


class Sheet:
    """One cell, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.turn = db.Trans()

    def box(self, layer, x1, y1, x2, y2):
        box = self.turn * db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)
        return box

    def label(self, metal, text, x, y):
        layer = METALS[metal]
        self.cell.shapes(self.layout.layer(layer[0], 5)).insert(db.Text(text, nm(x), nm(y)))

    def cuts(self, layer, size, space, x1, y1, x2, y2):
        """As many square cuts as fit in a region, centred on the 5 nm grid."""
        x1, y1, x2, y2 = (nm(v) for v in (x1, y1, x2, y2))
        places = []
        for low, high in ((x1, x2), (y1, y2)):
            count = (high - low - size) // (size + space) + 1
            assert count >= 1, f"no room for a {layer} cut"
            start = low + (high - low - count * size - (count - 1) * space) // 10 * 5
            places.append([start + n * (size + space) for n in range(count)])
        shapes = self.cell.shapes(self.layout.layer(*layer))
        for x in places[0]:
            for y in places[1]:
                shapes.insert(self.turn * db.Box(x, y, x + size, y + size))
        return places

    def stack(self, low, high, x1, y1, x2, y2):
        """Metal from low to high over one region, with every cut between."""
        first, last = ORDER.index(low), ORDER.index(high)
        for metal in ORDER[first:last + 1]:
            self.box(METALS[metal], x1, y1, x2, y2)
        for metal in ORDER[first:last]:
            layer, size, space, margin = CUTS[metal]
            m = margin / 1000
            self.cuts(layer, size, space, x1 + m, y1 + m, x2 - m, y2 - m)

    def pad(self, low, high, x, y, size=0.5):
        h = size / 2
        self.stack(low, high, x - h, y - h, x + h, y + h)

    def wire(self, metal, points, width):
        """Straight Manhattan segments, each a box as wide as the wire."""
        layer, h = METALS[metal], width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            assert xa == xb or ya == yb, "wires run straight"
            self.box(layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)

    # devices

    def mos(self, x, y, w, l, nf, kind, top=True, bottom=False, fingers=None, head=0.25):
        """Upright fingers: length along x, width along y, diffusion's lower-left at (x, y).

        kind is n, nlvt, p or plvt; top and bottom draw a gate bar, contacted on li and met1, across the fingers
        (fingers lists which of them it joins). Returns the met1 columns over source and drain, the gate bars' met1
        boxes and the diffusion's box.
        """
        sd, bar = 0.29, 0.33
        pitch = l + sd
        width = nf * l + (nf + 1) * sd
        self.box(DIFF, x, y, x + width, y + w)
        implant = NSDM if kind.startswith("n") else PSDM
        self.box(implant, x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
        if kind.endswith("lvt"):
            self.box(LVTN, x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)
        gates = [round(x + sd + n * pitch, 3) for n in range(nf)]
        fingers = range(nf) if fingers is None else fingers
        bars = {}
        for side, wanted in (("top", top), ("bottom", bottom)):
            low = y + w + head if side == "top" else y - head - bar
            if wanted:
                left, right = gates[min(fingers)], gates[max(fingers)] + l
                grow = max(0.0, (bar - (right - left)) / 2)
                grow = -(-round(grow * 1000) // 5) * 5 / 1000
                left, right = round(left - grow, 3), round(right + grow, 3)
                self.box(POLY, left, low, right, low + bar)
                self.box(NPC, left - 0.02, low - 0.02, right + 0.02, low + bar + 0.02)
                self.cuts(LICON, 170, 170, left + 0.08, low + 0.08, right - 0.08, low + bar - 0.08)
                self.box(LI, left, low + 0.08, right, low + bar - 0.08)
                self.cuts(MCON, 170, 190, left + 0.03, low + 0.08, right - 0.03, low + bar - 0.08)
                bars[side] = self.box(MET1, left, low + 0.02, right, low + bar - 0.02)
        for n, gx in enumerate(gates):
            joined = n in fingers
            up = y + w + (head + bar if top and joined else 0.15)
            down = y - (head + bar if bottom and joined else 0.15)
            self.box(POLY, gx, down, gx + l, up)
        columns = []
        for n in range(nf + 1):
            cx = round(x + n * pitch, 3)
            rows = self.cuts(LICON, 170, 170, cx + 0.06, y + 0.06, cx + 0.23, y + w - 0.06)[1]
            li_low, li_high = rows[0] / 1000 - 0.1, rows[-1] / 1000 + 0.27
            self.box(LI, cx + 0.06, li_low, cx + 0.23, li_high)
            rows = self.cuts(MCON, 170, 190, cx + 0.06, li_low, cx + 0.23, li_high)[1]
            low, high = min(y, rows[0] / 1000 - 0.06), max(y + w, rows[-1] / 1000 + 0.23)
            columns.append(self.box(MET1, cx + 0.03, low, cx + 0.26, high))
        return {"columns": columns, "bars": bars, "diff": self.turn * db.Box(nm(x), nm(y), nm(x + width), nm(y + w)),
                "gates": gates}

    def tap(self, x1, y1, x2, y2, kind):
        """A p (substrate) or n (well) tap strip with li and met1 over it."""
        self.box(TAP, x1, y1, x2, y2)
        self.box(PSDM if kind == "p" else NSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        along_x = (x2 - x1) > (y2 - y1)
        ex, ey = (0.12, 0.06) if along_x else (0.06, 0.12)
        self.cuts(LICON, 170, 170, x1 + ex, y1 + ey, x2 - ex, y2 - ey)
        self.box(LI, x1, y1, x2, y2)
        self.cuts(MCON, 170, 190, x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
        return self.box(MET1, x1, y1, x2, y2)

    def resistors(self, x, y, sizes, space=0.48, align="bottom"):
        """A row of upright high_po strips, (w, l) each, bodies from y up (align top: ending level at the top).

        Returns each strip's met1 heads (bottom, top).
        """
        heads = []
        sx = x
        longest = max(l for _, l in sizes)
        start = y
        for w, l in sizes:
            y = round(start + (longest - l), 3) if align == "top" else start
            self.box(POLY, sx, y - 2.08, sx + w, y + l + 2.08)
            self.box(POLYRES, sx, y, sx + w, y + l)
            slots = max(1, int((w - 0.35) / 0.71 + 1e-9) + 1)
            first = round(sx + (w - 0.19 - (slots - 1) * 0.71) / 2, 3)
            strip = []
            for low in (y - 2.0, y + l):
                for n in range(slots):
                    slot = round(first + n * 0.71, 3)
                    self.box(LICON, slot, low, slot + 0.19, low + 2.0)
                self.box(LI, sx, low - 0.08, sx + w, low + 2.08)
                m_low, m_high = (low - 0.03, low + 2.055) if low < y else (low - 0.055, low + 2.05)
                self.cuts(MCON, 170, 190, sx + 0.04, m_low + 0.06, sx + w - 0.04, m_high - 0.06)
                strip.append(self.box(MET1, sx + 0.05, m_low, sx + w - 0.05, m_high))
            heads.append(strip)
            sx = round(sx + w + space, 3)
        span = round(sx - space - x, 3)
        y = start
        self.box(NPC, x - 0.095, y - 2.175, x + span + 0.095, y + longest + 2.175)
        self.box(PSDM, x - 0.11, y - 2.19, x + span + 0.11, y + longest + 2.19)
        grow = max(0.2, (1.27 - span) / 2)
        grow = -(-round(grow * 1000) // 5) * 5 / 1000
        self.box(RPM, x - grow, y - 2.28, x + span + grow, y + longest + 2.28)
        return heads

    def mim(self, x, y, w, l, strip=False):
        """MIM capacitor, capm's lower-left at (x, y): returns the met3 bottom plate and the met4 top plate.

        strip contacts the top plate through one column of cuts at its left edge, under a narrow met4.
        """
        self.box(CAPM, x, y, x + w, y + l)
        bottom = self.box(MET3, x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
        right = x + 0.4 if strip else x + w - 0.2
        self.cuts(VIA3, 200, 200, x + 0.2, y + 0.2, right, y + l - 0.2)
        top = self.box(MET4, x + 0.135, y + 0.135, right + 0.065, y + l - 0.135)
        return bottom, top


def um(value):
    return value / 1000


def ring(s, x1, y1, x2, y2):
    """Substrate tap ring on VSSA, 0.29 um wide, its outer edge on the given box."""
    t = 0.29
    s.tap(x1, y1, x2, y1 + t, "p")
    s.tap(x1, y2 - t, x2, y2, "p")
    s.tap(x1, y1 + t, x1 + t, y2 - t, "p")
    s.tap(x2 - t, y1 + t, x2, y2 - t, "p")


def bias(layout):
    """Reference unit, its 20 pF filter, and the unfiltered and filtered outputs."""
    s = Sheet(layout, "bias")
    top = 211.3
    right = 30.6
    ring(s, 0, 2.0, right, top)

    # filter strips: dummy, RF4, RF3, RF2, RF1, dummy
    fx, fy = 1.5, 8.0
    s.resistors(fx, fy, [(0.35, 200)] * 6)
    centre = [round(fx + 0.175 + 0.83 * n, 3) for n in range(6)]
    # series joins: FC at the top, FB at the bottom, FA at the top
    for a, b, end in ((1, 2, 1), (2, 3, 0), (3, 4, 1)):
        y = 209.5 if end else 6.5
        s.box(MET1, centre[a] - 0.125, y - 0.25, centre[b] + 0.125, y + 0.25)
    # dummies to VSSA
    s.box(MET1, centre[0] - 0.125, 2.0, centre[0] + 0.125, 6.5)
    for n in (0, 5):
        s.box(MET1, centre[n] - 0.125, 209.5, centre[n] + 0.125, top)
    s.pad("m1", "m2", centre[5], 6.9, 0.32)
    s.wire("m2", [(centre[5], 6.9), (centre[5], 2.145)], 0.32)
    s.pad("m1", "m2", centre[5], 2.145, 0.32)

    # VBN: RF4's lower end, pin, trunk to the capacitors
    trunk = 7.6
    s.pad("m1", "m3", centre[1], 7.0)
    s.wire("m2", [(centre[1], 7.0), (centre[1], 0.3)], 0.3)
    s.wire("m3", [(centre[1], 7.0), (centre[1], 4.3), (trunk, 4.3)], 0.5)
    s.pad("m2", "m3", trunk, 4.3)

    # VBNU: RF1's lower end, pin, reference diode and input resistor
    s.wire("m1", [(centre[4], 6.5), (centre[4], 4.8), (15.145, 4.8), (15.145, 16.3)], 0.25)
    s.pad("m1", "m2", centre[4], 5.35, 0.32)
    s.wire("m2", [(centre[4], 5.35), (centre[4], 0.3)], 0.3)

    # IREF: input resistor
    s.resistors(12.0, 8.0, [(0.35, 1)])
    s.pad("m1", "m3", 12.175, 6.7)
    s.wire("m3", [(12.175, 6.7), (12.175, 1.0), (0.5, 1.0)], 0.5)
    s.wire("m1", [(12.175, 10.0), (15.145, 10.0)], 0.3)

    # reference unit, 8/2, gate joined to its drain
    s.mos(15.0, 16.0, 8, 2, 1, "n")
    s.box(MET1, 15.03, 23.9, 15.29, 24.56)
    # its substrate tap
    s.tap(18.5, 15.5, 18.79, 22.5, "p")
    s.wire("m1", [(18.645, 15.6), (18.645, 2.2)], 0.29)

    # degeneration: dummy, RR, dummy
    s.resistors(20.0, 6.0, [(0.35, 20)] * 3)
    rc = [20.175, 21.005, 21.835]
    for x in rc:
        s.box(MET1, x - 0.125, 2.0, x + 0.125, 4.5)
    s.wire("m1", [(17.435, 23.2), (21.005, 23.2), (21.005, 26.5)], 0.4)
    for x in (rc[0], rc[2]):
        s.pad("m1", "m3", x, 27.4)

    # filter capacitors, 6 x 20/20, under the VSSA strap
    for k in range(6):
        y = 31.0 + 21.5 * k
        c = s.mos(9.0, y, 20, 20, 1, "n")
        bar = c["bars"]["top"]
        s.box(MET1, trunk - 0.2, um(bar.bottom), um(bar.left) + 0.5, um(bar.top))
        s.pad("m1", "m2", trunk, (um(bar.bottom) + um(bar.top)) / 2, 0.32)
        s.box(MET1, 29.32, y, right, y + 20)
        for n in range(5):
            s.pad("m1", "m3", 9.145, y + 2 + 4 * n)
    s.wire("m2", [(trunk, 4.3), (trunk, 31.0 + 21.5 * 5 + 20.4)], 0.3)
    s.box(MET3, 8.4, 26.9, right, 31.0 + 21.5 * 5 + 20)
    for n in range(30):
        s.pad("m1", "m3", right - 0.145, round(29.0 + 4.4 * n, 3))

    # pins, in the schematic's order
    # VDDA feeds no device in this cell: its pin is a labelled stub, for the level above
    s.wire("m2", [(23.0, 0.3), (23.0, 1.5)], 0.3)
    s.wire("m2", [(27.0, 0.3), (27.0, 2.145)], 0.3)
    s.pad("m1", "m2", 27.0, 2.145, 0.32)
    for name, metal, x, y in (("IREF", "m3", 0.6, 1.0), ("VBN", "m2", centre[1], 0.4), ("VBNU", "m2", centre[4], 0.4),
                              ("VDDA", "m2", 23.0, 0.4), ("VSSA", "m2", 27.0, 0.4)):
        s.label(metal, name, x, y)
    return s


def csa(layout):
    """Charge amplifier: input device, cascode, local loops, follower, feedback and reset path."""
    s = Sheet(layout, "csa")
    right, top = 200.0, 130.0
    ring(s, 0, 0, right, top)
    d = {}
    cx = lambda dev, n: (d[dev]["columns"][n].left + d[dev]["columns"][n].right) / 2000
    col = lambda dev, n: d[dev]["columns"][n]
    bar = lambda dev, side="top": d[dev]["bars"][side]
    mid = lambda box: ((box.bottom + box.top) / 2000)

    def m1(x1, y1, x2, y2):
        s.box(MET1, x1, y1, x2, y2)

    def down(dev, columns, to):
        """Extend met1 columns down to a rail."""
        for n in columns:
            c = col(dev, n)
            m1(um(c.left), to, um(c.right), um(c.bottom) + 0.1)

    def up(dev, columns, to):
        for n in columns:
            c = col(dev, n)
            m1(um(c.left), um(c.top) - 0.1, um(c.right), to)

    def strap(dev, columns, y, x1, x2, width=0.8):
        """A met2 strap across a device at y, with a via on each listed column."""
        s.wire("m2", [(x1, y), (x2, y)], width)
        for n in columns:
            s.pad("m1", "m2", cx(dev, n), y, 0.32)

    # ---------------------------------------------------------------- placement
    # filter strips, lying: dummy, RXF1..RXF4, RYF, dummy
    s.turn = db.Trans(db.Trans.M45)
    filt = s.resistors(1.5, 6.0, [(0.35, 190)] * 7)
    # degeneration array, lying, node ends on the right: each width between dummies
    sizes = [(2.85, 60)] * 6 + [(0.69, 19.5)] * 4 + [(0.35, 20), (0.35, 20), (0.35, 17), (0.35, 66.7), (0.35, 66.7)]
    deg = s.resistors(34.0, 10.0, sizes, align="top")
    s.turn = db.Trans()

    # node-Y sink and its bias, cascode and its bias, VBY filter capacitor
    d["MYD"] = s.mos(8.0, 10.5, 16, 8, 4, "n")
    d["MCD"] = s.mos(43.0, 10.5, 8, 1, 5, "nlvt")
    d["MC"] = s.mos(51.5, 10.5, 16, 1, 5, "nlvt")
    d["MY"] = s.mos(60.0, 10.5, 16, 8, 8, "n")
    d["CYF"] = s.mos(128.5, 10.5, 20, 20, 1, "n")
    # VBX filter capacitors
    for n in range(3):
        d[f"CXF{n + 1}"] = s.mos(90.0 + 23.1 * n, 36.0, 20, 20, 1, "n")

    # bias-unit copies, 8/2 fingers, one orientation: MS1..MS4, MXD, MQ, MG, M7S
    x = 8.0
    units = (("MS1", 9), ("MS2", 9), ("MS3", 9), ("MS4", 9), ("MXD", 1), ("MQ", 2), ("MG", 2), ("M7S", 1))
    for name, nf in units:
        d[name] = s.mos(x, 68.5, 8, 2, nf, "n")
        x = round(x + nf * 2.29 + 0.29 + 1.5, 3)

    # input device: 36 fingers and a dummy at each end, gates contacted on both sides, in its own well
    py = 83.8
    d["M1"] = s.mos(2.8, py, 20, 0.5, 38, "plvt", top=True, bottom=True, fingers=range(1, 37), head=0.5)
    s.box(NWELL, 1.32, 81.82, 34.58, 106.27)
    for box in ((1.5, 82.0, 34.4, 82.29), (1.5, 105.8, 34.4, 106.09), (1.5, 82.29, 1.79, 105.8), (34.11, 82.29, 34.4, 105.8)):
        s.tap(*box, "n")
    # the dummies' gates, contacted above the top bar and tied to VDDP
    for n, outer in ((0, 0), (37, 38)):
        g = d["M1"]["gates"][n]
        s.box(POLY, g, py + 20, g + 0.5, py + 21.46)
        s.box(NPC, g + 0.065, py + 21.03, g + 0.435, py + 21.48)
        s.cuts(LICON, 170, 170, g + 0.165, py + 21.21, g + 0.335, py + 21.38)
        s.box(LI, g + 0.05, py + 21.21, g + 0.45, py + 21.38)
        s.cuts(MCON, 170, 190, g + 0.165, py + 21.21, g + 0.335, py + 21.38)
        c = col("M1", outer)
        m1(min(um(c.left), g), py + 21.15, max(um(c.right), g + 0.5), py + 21.44)
        m1(um(c.left), um(c.top) - 0.1, um(c.right), py + 21.44)

    # local loops on VDDP: M3, M6
    d["M3"] = s.mos(37.0, py, 20, 0.5, 5, "plvt", head=0.5)
    d["M6"] = s.mos(42.5, py, 20, 0.5, 2, "plvt", head=0.5)
    s.tap(45.3, py, 45.59, py + 20, "n")
    s.box(NWELL, 36.82, py - 0.18, 45.77, py + 21.0)
    # cascode in its own well (X)
    d["M2"] = s.mos(47.5, py, 20, 0.5, 2, "plvt", head=0.5)
    s.tap(50.0, py, 50.29, py + 20, "n")
    s.box(NWELL, 47.32, py - 0.18, 50.47, py + 21.0)
    # M4 in its own well (P)
    d["M4"] = s.mos(52.2, py, 20, 0.5, 1, "plvt", head=0.5)
    s.tap(53.9, py, 54.19, py + 20, "n")
    s.box(NWELL, 52.02, py - 0.18, 54.37, py + 21.0)
    # M7 family and M8 in one row on VDDP
    x = 56.2
    for name, nf in (("M7X", 1), ("M7B", 1), ("M7", 1), ("M7C", 1), ("M8", 10)):
        d[name] = s.mos(x, py, 4, 1, nf, "plvt")
        x = round(x + nf * 1.29 + 0.29 + 0.9, 3)
    s.tap(79.9, py, 80.19, py + 20, "n")
    s.tap(56.2, py + 5.2, 79.6, py + 5.49, "n")
    s.box(MET1, 79.6, py + 5.2, 79.9, py + 5.49)
    s.box(NSDM, 79.6, py + 5.075, 79.9, py + 5.615)
    s.box(NWELL, 56.02, py - 0.18, 80.37, py + 21.0)
    # follower M9 in its own well (OUT)
    d["M9"] = s.mos(82.7, py, 10, 0.35, 2, "plvt", head=0.5)
    s.tap(84.9, py, 85.19, py + 10, "n")
    s.box(NWELL, 82.52, py - 0.18, 85.37, py + 11.0)

    # MIM capacitors: CQ and CG over the VDDP well, CC beside the follower, Cf by the input
    # Each top plate is contacted along one edge: Magic counts met4 over the plate as wiring, on top of
    # the device's own value, and a met4 sheet over Cf read as 2.2 fF more feedback capacitance.
    cq_bottom, cq_top = s.mim(57.0, 92.8, 10, 10, strip=True)
    cg_bottom, cg_top = s.mim(69.5, 94.8, 7, 7, strip=True)
    cc_bottom, cc_top = s.mim(88.5, 88.0, 12.2, 12.2, strip=True)
    cf_bottom, cf_top = s.mim(5.0, 108.5, 4.25, 4.25, strip=True)

    # reset switch, its half-size dummy and their drivers on VDDA
    sy = 109.6
    d["SW"] = s.mos(12.0, sy, 0.84, 0.15, 1, "p", top=False, bottom=True)
    d["SD"] = s.mos(13.6, sy, 0.42, 0.15, 1, "p", top=False, bottom=True)
    d["DP2"] = s.mos(15.4, sy, 1.0, 0.15, 1, "p")
    d["DP1"] = s.mos(17.0, sy, 1.0, 0.15, 1, "p")
    s.tap(18.7, sy - 0.6, 18.99, sy + 0.8, "n")
    s.box(NWELL, 11.0, 107.55, 19.5, 113.8)
    d["DN1"] = s.mos(21.0, sy, 0.5, 0.15, 1, "n")
    d["DN2"] = s.mos(22.6, sy, 0.5, 0.15, 1, "n")
    s.tap(24.3, sy - 0.6, 24.59, sy + 1.6, "p")

    # reset strips, lying, in a well tied to IN: dummy, RR1..RR10, dummy
    s.turn = db.Trans(db.Trans.M45)
    rr = s.resistors(117.5, 6.0, [(0.35, 175)] * 12)
    s.turn = db.Trans()
    s.box(NWELL, 1.62, 115.2, 186.0, 128.3)
    s.tap(1.8, 117.5, 2.09, 127.0, "n")
    s.tap(185.0, 117.5, 185.29, 127.0, "n")

    # ---------------------------------------------------------------- wiring
    # VSSA: a tapped rail under row b, between the ring's sides
    # taps that meet another tap stop 0.3 um short of it and join it on met1, or their cuts would collide
    s.tap(0.6, 8.2, right - 0.6, 8.7, "p")
    m1(0.29, 8.2, right - 0.29, 8.7)
    s.box(PSDM, 0.29, 8.075, right - 0.29, 8.825)
    # substrate taps within 15 um of every n diffusion
    s.tap(0.6, 29.5, 127.59, 29.79, "p")
    m1(0.29, 29.5, 127.59, 29.79)
    s.box(PSDM, 0.29, 29.375, 127.715, 29.915)
    s.tap(127.3, 9.0, 127.59, 29.2, "p")
    m1(127.3, 8.7, 127.59, 29.5)
    s.box(PSDM, 127.175, 8.575, 127.715, 29.625)
    s.tap(150.0, 9.0, 150.29, 31.5, "p")
    m1(150.0, 8.7, 150.29, 31.5)
    s.box(PSDM, 149.875, 8.575, 150.415, 31.625)
    s.tap(0.6, 77.4, 118.0, 77.69, "p")
    m1(0.29, 77.4, 118.0, 77.69)
    s.box(PSDM, 0.29, 77.275, 118.125, 77.815)
    for y in (34.6, 57.3):
        s.tap(89.7, y, 157.0, y + 0.29, "p")
        for x in (95.0, 105.0, 115.0, 125.0, 135.0, 145.0, 155.0):
            s.pad("m1", "m3", x, y + 0.145)
    # filter strips: dummies, series joins, ends
    fc = lambda n, end: mid(filt[n][end])
    for end, x1, x2 in ((0, 4.5, 5.5), (1, 196.5, 197.5)):
        m1(x1, 0.1, x2, fc(0, end))
        m1(x1, fc(6, end), x2, 8.45)
    for a, b, end in ((1, 2, 1), (3, 4, 1), (2, 3, 0)):
        x = 4.8 if end == 0 else 197.0
        m1(x - 0.25, fc(a, end), x + 0.25, fc(b, end))
    m1(2.75, um(filt[1][0].bottom), 3.97, um(filt[1][0].top))
    s.pad("m1", "m3", 3.0, fc(1, 0))
    s.pad("m1", "m3", 4.5, fc(4, 0))
    m1(0.95, um(filt[5][0].bottom), 3.97, um(filt[5][0].top))
    s.pad("m1", "m3", 1.2, fc(5, 0))
    s.pad("m1", "m3", 197.0, fc(5, 1))

    # row b: VSSA down to the rail, diodes to their bars
    down("MYD", (0, 2, 4), 8.45)
    up("MYD", (1, 3), mid(bar("MYD")))
    down("MY", (0, 2, 4, 6, 8), 8.45)
    down("CYF", (0, 1), 8.45)
    up("MCD", (1, 3, 5), mid(bar("MCD")))
    # CD, YD, Y straps
    strap("MCD", (0, 2, 4), 12.4, 43.0, 49.74)
    strap("MC", (0, 2, 4), 12.4, 51.5, 126.61)
    for n in (1, 3, 5, 7):
        s.pad("m1", "m2", cx("MY", n), 12.4, 0.32)
    strap("MC", (1, 3, 5), 22.4, 51.5, 58.24)
    # VBC: MCD's bar to MC's bar, then up
    mcd, mc = bar("MCD"), bar("MC")
    s.wire("m1", [(um(mcd.right) - 0.1, mid(mcd)), (50.6, mid(mcd)), (50.6, mid(mc)), (um(mc.left) + 0.1, mid(mc))], 0.3)
    s.pad("m1", "m3", 50.6, 22.0)
    # VBYD: filter end to MYD's bar
    s.wire("m3", [(1.2, fc(5, 0)), (1.2, 79.6)], 0.3)
    s.pad("m1", "m3", 1.2, mid(bar("MYD")))
    m1(1.2, mid(bar("MYD")) - 0.145, um(bar("MYD").left) + 0.1, mid(bar("MYD")) + 0.145)
    # VBY: filter end to MY's and CYF's bars
    s.wire("m3", [(197.0, fc(5, 1)), (197.0, 28.5)], 0.3)
    s.pad("m2", "m3", 197.0, 28.5, 0.37)
    s.wire("m2", [(100.0, 28.5), (197.0, 28.5)], 0.3)
    m1(99.85, um(bar("MY").top) - 0.1, 100.15, 28.5)
    s.pad("m1", "m2", 100.0, 28.5, 0.32)
    m1(138.65, 28.5, 138.95, um(bar("CYF").bottom) + 0.1)
    s.pad("m1", "m2", 138.8, 28.5, 0.32)

    # VBX: filter end up the left side to the sinks' bars and across to the capacitors
    s.wire("m3", [(4.5, fc(4, 0)), (4.5, 76.915)], 0.3)
    s.pad("m1", "m3", 4.5, 76.915)
    m1(4.5, 76.77, um(bar("MS1").left) + 0.1, 77.06)
    s.pad("m2", "m3", 4.5, 53.0, 0.37)
    s.wire("m2", [(4.5, 53.0), (90.3, 53.0), (90.3, 56.415), (155.0, 56.415)], 0.3)
    for n in range(3):
        b = bar(f"CXF{n + 1}")
        for x in (um(b.left) + 2.0, um(b.right) - 2.0):
            s.pad("m1", "m2", x, 56.415, 0.32)
    # VBXD: filter end up the left side to channel 1
    s.wire("m3", [(3.0, fc(1, 0)), (3.0, 80.4)], 0.3)

    # capacitors' VSSA strap, tied down to the rail
    s.box(MET3, 88.95, 33.9, 158.1, 62.5)
    s.box(MET3, 157.6, 8.2, 158.1, 33.9)
    s.pad("m1", "m3", 157.85, 8.45)
    for n in range(3):
        for c in (0, 1):
            for y in (38.0, 42.0, 46.0, 50.0):
                s.pad("m1", "m3", cx(f"CXF{n + 1}", c), y)

    # degeneration array: VSSA ends to the ring, node ends out to drops, dummies to the strap
    for n, (left, right_head) in enumerate(deg):
        y = mid(left)
        h = min(0.4, (left.top - left.bottom) / 1000)
        m1(0.1, y - h / 2, um(left.left) + 0.1, y + h / 2)
        if n in (0, 5, 6, 9, 10, 14):
            m1(um(right_head.right) - 0.1, y - h / 2, 89.45, y + h / 2)
            s.pad("m1", "m3", 89.2, y)
    drops = {"XS1": (1, 80.0, 63.0), "XS2": (2, 81.0, 63.5), "XS3": (3, 82.0, 64.0), "XS4": (4, 83.0, 64.5),
             "QS": (7, 84.0, 65.0), "GS": (8, 85.0, 65.5), "M7S": (11, 86.0, 66.0), "XD": (13, 87.0, 66.5)}
    for n, x, track in drops.values():
        head = deg[n][1]
        y = mid(head)
        h = min(0.4, (head.top - head.bottom) / 1000)
        m1(um(head.right) - 0.1, y - h / 2, x + 0.25, y + h / 2)
        s.pad("m1", "m3", x, y)
        s.wire("m3", [(x, y), (x, track)], 0.3)
        s.pad("m2", "m3", x, track, 0.37)
    # CD: MCD's sources straight to RCD's node end
    s.pad("m2", "m3", 44.0, 12.4, 0.37)
    s.wire("m3", [(44.0, 12.4), (44.0, mid(deg[12][1]))], 0.3)
    s.pad("m2", "m3", 44.0, mid(deg[12][1]), 0.37)
    s.wire("m2", [(44.0, mid(deg[12][1])), (77.7, mid(deg[12][1]))], 0.3)
    s.pad("m1", "m2", 77.7, mid(deg[12][1]), 0.32)

    # bias units: sources down to combs and tracks, drains up
    combs = {"MS1": "XS1", "MS2": "XS2", "MS3": "XS3", "MS4": "XS4", "MXD": "XD", "MQ": "QS", "MG": "GS", "M7S": "M7S"}
    for name, nf in units:
        sources = list(range(0, nf + 1, 2))
        down(name, sources, 67.3)
        m1(um(col(name, sources[0]).left), 67.3, um(col(name, sources[-1]).right), 67.7)
        x = cx(name, 0)
        track = drops[combs[name]][2]
        m1(x - 0.115, track, x + 0.115, 67.5)
        s.pad("m1", "m2", x, track, 0.32)
        s.wire("m2", [(x, track), (drops[combs[name]][1], track)], 0.3)
    # X: the sinks' drains
    s.wire("m2", [(8.0, 74.4), (96.1, 74.4)], 0.8)
    for name in ("MS1", "MS2", "MS3", "MS4"):
        for n in (1, 3, 5, 7, 9):
            s.pad("m1", "m2", cx(name, n), 74.4, 0.32)
    # gate lines: VBX across MS1..MS4, VBN across MQ, MG, M7S
    for a, b in (("MS1", "MS2"), ("MS2", "MS3"), ("MS3", "MS4"), ("MQ", "MG"), ("MG", "M7S")):
        m1(um(bar(a).right) - 0.1, 76.77, um(bar(b).left) + 0.1, 77.06)
    m1(um(bar("M7S").right) - 0.1, 76.77, 118.6, 77.06)
    s.pad("m1", "m2", 118.45, 76.915, 0.32)
    s.wire("m2", [(118.45, 76.915), (right, 76.915)], 0.3)
    up("MXD", (1,), 76.915)
    m1(um(bar("MXD").right) - 0.1, 76.77, um(col("MXD", 1).right), 77.06)
    # drains up into channel 1
    for name, track in (("MXD", 80.4), ("MQ", 78.0), ("MG", 78.8), ("M7S", 79.6)):
        x = cx(name, 1)
        s.pad("m1", "m3", x, 74.6)
        s.wire("m3", [(x, 74.6), (x, track)], 0.3)
        s.pad("m2", "m3", x, track, 0.37)

    # channel 1: Q, G4, VBYD and VBP, VBXD, VBC and VSSA
    chan = {"Q": (78.0, 53.135, cx("MQ", 1)), "G4": (78.8, 46.5, cx("MG", 1)),
            "VBYD": (79.6, 1.2, cx("M7B", 1)), "VBP": (79.6, 63.19, cx("M7S", 1)),
            "VBXD": (80.4, 3.0, cx("MXD", 1)), "VBC": (81.2, 50.6, cx("M7C", 1)), "VSSA": (81.2, cx("M9", 1), right - 0.16)}
    for y, x1, x2 in chan.values():
        s.wire("m2", [(x1, y), (x2, y)], 0.3)
    for x, y in ((1.2, 79.6), (3.0, 80.4), (cx("M7X", 1), 80.4), (cx("M7B", 1), 79.6), (63.19, 79.6),
                 (50.6, 81.2), (cx("M7C", 1), 81.2), (53.135, 78.0), (46.5, 78.8)):
        s.pad("m2", "m3", x, y, 0.37)
    s.wire("m3", [(50.6, 22.0), (50.6, 81.2)], 0.3)
    for name, y in (("M7X", 80.4), ("M7B", 79.6), ("M7C", 81.2)):
        x = cx(name, 1)
        s.wire("m3", [(x, y), (x, py + 2.0)], 0.3)
        s.pad("m1", "m3", x, py + 2.0)
    s.pad("m1", "m2", right - 0.16, 81.2, 0.32)

    # VDDP: a met1 comb under the VDDP wells, M1's ring, straps across M1, the pin
    m1(34.11, 82.6, 80.19, 83.0)
    down("M3", (0, 2, 4), 82.8)
    down("M6", (0, 2), 82.8)
    for name in ("M7X", "M7B", "M7", "M7C"):
        down(name, (0,), 82.8)
    down("M8", (0, 2, 4, 6, 8, 10), 82.8)
    for x in (45.3, 79.9):
        m1(x, 82.8, x + 0.29, py + 0.1)
    s.pad("m1", "m2", 79.0, 82.8, 0.32)
    s.wire("m2", [(79.0, 82.8), (right, 82.8)], 0.3)
    for y in (90.0, 99.0):
        strap("M1", list(range(1, 38, 2)) + [0, 38], y, 1.5, 34.4)
        s.pad("m1", "m2", 1.645, y, 0.32)
        s.pad("m1", "m2", 34.255, y, 0.32)

    # X: M1's drains, down to the sinks, across to M2 and M3's gate
    strap("M1", range(2, 37, 2), 85.5, 2.8, 50.3)
    strap("M1", range(2, 37, 2), 94.5, 2.8, 33.1)
    for n in (0, 2):
        s.pad("m1", "m2", cx("M2", n), 85.5, 0.32)
    s.pad("m1", "m2", 50.145, 85.5, 0.32)
    for x in (10.0, 20.0, 30.0):
        s.pad("m2", "m3", x, 85.5)
        s.wire("m3", [(x, 85.5), (x, 74.4)], 0.4)
        s.pad("m2", "m3", x, 74.4)
    gate = lambda name: mid(bar(name))
    s.pad("m2", "m3", 36.0, 85.5)
    s.wire("m3", [(36.0, 85.5), (36.0, gate("M3"))], 0.3)
    s.pad("m1", "m3", 36.0, gate("M3"))
    m1(36.0, gate("M3") - 0.145, um(bar("M3").left) + 0.1, gate("M3") + 0.145)

    # P: M3's drains, M4's source and well, M6's gate
    strap("M3", (1, 3, 5), 91.5, 37.0, 54.2)
    s.pad("m1", "m2", cx("M4", 0), 91.5, 0.32)
    s.pad("m1", "m2", 54.045, 91.5, 0.32)
    s.pad("m2", "m3", 41.87, 91.5)
    s.wire("m3", [(41.87, 91.5), (41.87, gate("M6"))], 0.3)
    s.pad("m1", "m3", 41.87, gate("M6"))
    m1(41.87, gate("M6") - 0.145, um(bar("M6").left) + 0.1, gate("M6") + 0.145)

    # G4: M6's drain, M4's gate, CG's top plate
    strap("M6", (1,), 94.5, 42.5, 46.5)
    s.pad("m2", "m3", 46.5, 94.5)
    s.wire("m3", [(46.5, 78.8), (46.5, 105.3)], 0.3)
    s.pad("m2", "m3", 46.5, 105.3)
    s.wire("m2", [(46.5, 105.3), (69.8, 105.3)], 0.4)
    x4 = (um(bar("M4").left) + um(bar("M4").right)) / 2
    s.pad("m1", "m2", x4, 105.3, 0.32)
    m1(x4 - 0.15, gate("M4"), x4 + 0.15, 105.3)
    s.pad("m2", "m4", 69.8, 105.3)
    s.wire("m4", [(69.8, 105.3), (69.8, um(cg_top.top) - 0.3)], 0.33)

    # Q: M4's drain, M2's gate, CQ's top plate
    strap("M4", (1,), 100.5, 47.5, 54.55)
    s.wire("m3", [(53.135, 78.0), (53.135, 100.5)], 0.3)
    s.pad("m2", "m3", 53.135, 100.5)
    x2 = (um(bar("M2").left) + um(bar("M2").right)) / 2
    s.pad("m2", "m3", x2, 100.5)
    s.wire("m3", [(x2, 100.5), (x2, gate("M2"))], 0.3)
    s.pad("m1", "m3", x2, gate("M2"))
    s.pad("m2", "m4", 54.3, 100.5)
    s.wire("m4", [(54.3, 100.5), (um(cq_top.left) + 0.3, 100.5)], 0.5)

    # Y: MC's drains, M2's drain, M9's gate, CC's top plate
    s.pad("m2", "m3", 55.2, 22.4)
    s.wire("m3", [(55.2, 22.4), (55.2, 97.5)], 0.3)
    s.pad("m2", "m3", 55.2, 97.5)
    strap("M2", (1,), 97.5, 47.5, 86.5)
    x9 = (um(bar("M9").left) + um(bar("M9").right)) / 2
    s.pad("m1", "m2", x9, 97.5, 0.32)
    m1(x9 - 0.15, gate("M9"), x9 + 0.15, 97.5)
    s.pad("m2", "m4", 86.5, 97.5)
    s.wire("m4", [(86.5, 97.5), (um(cc_top.left) + 0.3, 97.5)], 0.5)

    # VBP: the M7 family's gates, M7's drain
    names = ("M7X", "M7B", "M7", "M7C", "M8")
    for a, b in zip(names, names[1:]):
        m1(um(bar(a).right) - 0.1, um(bar(a).bottom), um(bar(b).left) + 0.1, um(bar(a).top))
    up("M7", (1,), gate("M7"))
    s.wire("m3", [(63.19, 79.6), (63.19, gate("M7"))], 0.3)
    s.pad("m1", "m3", 63.19, gate("M7"))

    # OUT: M8's drains, M9's sources and well, the pin
    strap("M8", (1, 3, 5, 7, 9), 86.0, 66.12, right)
    for n in (0, 2):
        s.pad("m1", "m2", cx("M9", n), 86.0, 0.32)
    s.pad("m1", "m2", 85.045, 86.0, 0.32)
    # M9's drain to VSSA
    c = col("M9", 1)
    m1(um(c.left), 81.04, um(c.right), um(c.bottom) + 0.1)
    m1(um(c.left) - 0.045, 81.04, um(c.right) + 0.045, 81.36)
    s.pad("m1", "m2", cx("M9", 1), 81.2, 0.32)

    # CQ and CG bottom plates to VDDP, CC's to VSSA
    # each plate widens whole downwards before anything joins it
    s.box(MET3, um(cq_bottom.left), 88.9, um(cq_bottom.right), um(cq_bottom.bottom))
    s.box(MET3, um(cg_bottom.left), 88.9, um(cg_bottom.right), um(cg_bottom.bottom))
    s.box(MET3, um(cq_bottom.right), 88.9, 78.5, 90.0)
    s.box(MET3, 78.0, 82.8, 78.5, 90.0)
    s.pad("m1", "m3", 78.25, 82.8)
    s.box(MET3, um(cc_bottom.left), 86.8, um(cc_bottom.right), um(cc_bottom.bottom))
    s.wire("m3", [(94.5, 86.8), (94.5, 81.2)], 0.5)
    s.pad("m2", "m3", 94.5, 81.2)

    # input: M1's gate bars, Cf's top plate, RR1 and the reset strips' well
    # the input runs on met4 at x = 2.6, clear of Cf's bottom plate and of every swinging wire
    for side in ("top", "bottom"):
        s.pad("m1", "m4", 4.35, mid(bar("M1", side)))
        s.wire("m4", [(2.6, mid(bar("M1", side))), (4.35, mid(bar("M1", side)))], 0.5)
    s.wire("m4", [(2.6, mid(bar("M1", "bottom"))), (2.6, mid(rr[1][0]))], 0.5)
    s.wire("m4", [(2.6, 110.25), (um(cf_top.left) + 0.3, 110.25)], 0.5)
    s.wire("m4", [(0.0, 94.0), (2.6, 94.0)], 0.5)
    m1(1.8, um(rr[1][0].bottom), 3.97, um(rr[1][0].top))
    s.pad("m1", "m4", 2.6, mid(rr[1][0]))
    # reset strips: series joins, dummies to the well's taps, S
    for a, b, end in ((1, 2, 1), (3, 4, 1), (5, 6, 1), (7, 8, 1), (9, 10, 1), (2, 3, 0), (4, 5, 0), (6, 7, 0), (8, 9, 0)):
        x = 4.8 if end == 0 else 182.0
        m1(x - 0.25, mid(rr[a][end]), x + 0.25, mid(rr[b][end]))
    for n in (0, 11):
        m1(1.8, um(rr[n][0].bottom), 3.97, um(rr[n][0].top))
        m1(183.0, um(rr[n][1].bottom), 185.29, um(rr[n][1].top))
    m1(3.2, um(rr[10][0].bottom), 3.97, um(rr[10][0].top))
    s.pad("m1", "m2", 3.4, mid(rr[10][0]), 0.32)
    s.wire("m2", [(3.4, mid(rr[10][0])), (3.4, 114.9), (14.0, 114.9)], 0.3)
    # switch and dummy: S up, FB to Cf's bottom plate
    up("SW", (1,), 115.06)
    up("SD", (0, 1), 115.06)
    m1(cx("SW", 1) - 0.115, 114.74, cx("SD", 1) + 0.115, 115.06)
    s.pad("m1", "m2", 13.9, 114.9, 0.32)
    # Cf's bottom plate widens whole to the right and up: a tab near the capacitor breaks capm.11
    s.box(MET3, um(cf_bottom.right), um(cf_bottom.bottom), 11.15, um(cf_bottom.top))
    s.pad("m1", "m3", 10.9, 110.0)
    m1(10.9, 109.88, cx("SW", 0), 110.12)
    s.pad("m2", "m3", 10.9, 112.6, 0.37)
    s.wire("m2", [(0.0, 112.6), (10.9, 112.6)], 0.3)

    # drivers: SWG and DG trunks under the devices, VDDA and VSSA combs, RST out
    down("DP1", (1,), 108.9)
    down("DN1", (1,), 108.9)
    down("DP2", (1,), 108.3)
    down("DN2", (1,), 108.3)
    down("DP1", (0,), 107.7)
    down("DP2", (0,), 107.7)
    down("DN1", (0,), 107.1)
    down("DN2", (0,), 107.1)
    for name, y in (("DP1", 108.9), ("DN1", 108.9), ("DP2", 108.3), ("DN2", 108.3)):
        s.pad("m1", "m2", cx(name, 1), y, 0.32)
    s.wire("m2", [(12.2, 108.9), (25.0, 108.9)], 0.3)
    s.wire("m2", [(13.8, 108.3), (23.3, 108.3)], 0.3)
    xs = (um(bar("SW", "bottom").left) + um(bar("SW", "bottom").right)) / 2
    s.pad("m1", "m2", xs, 108.9, 0.32)
    m1(xs - 0.15, 108.9, xs + 0.15, mid(bar("SW", "bottom")))
    xd = (um(bar("SD", "bottom").left) + um(bar("SD", "bottom").right)) / 2
    s.pad("m1", "m2", xd, 108.3, 0.32)
    m1(xd - 0.15, 108.3, xd + 0.15, mid(bar("SD", "bottom")))
    m1(cx("DP2", 0) - 0.115, 107.55, 18.99, 107.85)
    m1(18.7, 107.55, 18.99, sy - 0.5)
    s.pad("m1", "m2", 18.845, 107.7, 0.32)
    s.wire("m2", [(18.845, 107.7), (18.845, 106.5), (right, 106.5)], 0.3)
    m1(cx("DN1", 0) - 0.115, 106.95, 24.59, 107.25)
    m1(24.3, 106.95, 24.59, sy - 0.5)
    s.pad("m1", "m2", 24.445, 107.1, 0.32)
    s.wire("m2", [(24.445, 107.1), (right - 0.16, 107.1)], 0.3)
    s.pad("m1", "m2", right - 0.16, 107.1, 0.32)
    # SWG to the gates of DP2 and DN2 (top bars) through met3
    for name in ("DP2", "DN2"):
        x = (um(bar(name).left) + um(bar(name).right)) / 2
        m1(x - 0.15, mid(bar(name)), x + 0.15, 112.5)
        s.pad("m1", "m2", x, 112.5, 0.32)
    s.wire("m2", [(cx("DP2", 0), 112.5), (25.0, 112.5)], 0.3)
    s.pad("m2", "m3", 25.0, 112.5)
    s.pad("m2", "m3", 25.0, 108.9)
    s.wire("m3", [(25.0, 108.9), (25.0, 112.5)], 0.5)
    # RST: DP1's and DN1's gates, out to the right edge
    b1, b2 = bar("DP1"), bar("DN1")
    m1(um(b1.left), mid(b1) - 0.145, um(b2.right), mid(b1) + 0.145)
    m1(um(b2.left), mid(b2), um(b2.right), mid(b1))
    # it leaves downwards on met3 and runs right low, far from the reset string's well (IN)
    s.pad("m1", "m3", 19.5, mid(b1))
    s.wire("m3", [(19.5, mid(b1)), (19.5, 107.7)], 0.3)
    s.pad("m2", "m3", 19.5, 107.7, 0.37)
    s.wire("m2", [(19.5, 107.7), (right, 107.7)], 0.3)

    # pins, in the schematic's order
    for name, metal, x, y in (("IN", "m4", 0.3, 94.0), ("OUT", "m2", right - 0.3, 86.0), ("FB", "m2", 0.3, 112.6),
                              ("RST", "m2", right - 0.3, 107.7), ("VBN", "m2", right - 0.3, 76.915),
                              ("VDDP", "m2", right - 0.3, 82.8), ("VDDA", "m2", right - 0.3, 106.5),
                              ("VSSA", "m1", 100.0, 0.145)):
        s.label(metal, name, x, y)
    return s, d


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (bias, csa):
        layout = db.Layout()
        layout.dbu = 0.001
        sheet = draw(layout)
        sheet = sheet[0] if isinstance(sheet, tuple) else sheet
        layout.write(str(folder / f"{sheet.cell.name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
