# ----------------------------------------------------------------------------
# devices.py                 SKY130 device shapes for the core layout
# ----------------------------------------------------------------------------

import math

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "polyres": (66, 13),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "m1":     (68, 20),
    "via1":   (68, 44),
    "m2":     (69, 20),
    "via2":   (69, 44),
    "m3":     (70, 20),
    "via3":   (70, 44),
    "m4":     (71, 20),
    "via4":   (71, 44),
    "m5":     (72, 20),
    "hvi":    (75, 20),
    "rpm":    (86, 20),
    "capm":   (89, 44),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "hvntm":  (125, 20),
}

LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5),
         "m4": (71, 5), "m5": (72, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16),
       "m4": (71, 16), "m5": (72, 16)}

METALS = ["li", "m1", "m2", "m3", "m4", "m5"]

# Cut size, spacing, lower and upper enclosure
CUTS = {
    "licon": (0.17, 0.17, 0.0, 0.0),
    "mcon": (0.17, 0.19, 0.05, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
    "via4": (0.80, 0.80, 0.19, 0.40),
}
CUT_BETWEEN = {("li", "m1"): "mcon", ("m1", "m2"): "via1", ("m2", "m3"): "via2",
               ("m3", "m4"): "via3", ("m4", "m5"): "via4"}


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


class Drawing:
    """A cell with helpers that draw on the kit's layers in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.ox = 0.0
        self.oy = 0.0

    def at(self, x, y):
        self.ox, self.oy = x, y
        return self

    # ------------------------------------------------------------------------
    # Plain shapes
    # ------------------------------------------------------------------------

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1 + self.ox), snap(x2 + self.ox)))
        y1, y2 = sorted((snap(y1 + self.oy), snap(y2 + self.oy)))
        if x2 - x1 <= 0 or y2 - y1 <= 0:
            return None
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))
        return (snap(x1 - self.ox), snap(y1 - self.oy), snap(x2 - self.ox), snap(y2 - self.oy))

    def label(self, metal, x, y, text, pin=True):
        x, y = x + self.ox, y + self.oy
        layer = self.layout.layer(*LABEL[metal])
        self.cell.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        if pin:
            size = 0.1
            pin_layer = self.layout.layer(*PIN[metal])
            self.cell.shapes(pin_layer).insert(
                db.DBox(snap(x - size), snap(y - size), snap(x + size), snap(y + size)))

    def wire(self, layer, points, width):
        """Manhattan wire through points, each leg a rectangle."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError("wire legs must be straight")
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half,
                     max(xa, xb) + half, max(ya, yb) + half)

    # ------------------------------------------------------------------------
    # Cuts
    # ------------------------------------------------------------------------

    def cut_array(self, cut, x1, y1, x2, y2, pitch=None):
        """Cuts of one kind filling a box, centred, at least one."""
        size, space, _, _ = CUTS[cut]
        pitch = pitch or size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
        for i in range(nx):
            for j in range(ny):
                x = snap(x0 + i * pitch)
                y = snap(y0 + j * pitch)
                self.box(cut, x, y, x + size, y + size)
        return nx * ny

    def via(self, lower, upper, x1, y1, x2, y2, pitch=None):
        """Stack of cuts from lower to upper metal over a box, with pads.

        The box is the area of the cuts; every metal in the stack gets a pad
        that encloses them.
        """
        order = METALS.index(lower), METALS.index(upper)
        for k in range(order[0], order[1]):
            low, high = METALS[k], METALS[k + 1]
            cut = CUT_BETWEEN[(low, high)]
            size, space, enc_low, enc_high = CUTS[cut]
            cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
            bx1, bx2 = min(x1, cx - size / 2), max(x2, cx + size / 2)
            by1, by2 = min(y1, cy - size / 2), max(y2, cy + size / 2)
            self.cut_array(cut, bx1, by1, bx2, by2, pitch if cut != "via4" else None)
            self.box(low, bx1 - enc_low, by1 - enc_low, bx2 + enc_low, by2 + enc_low)
            self.box(high, bx1 - enc_high, by1 - enc_high, bx2 + enc_high, by2 + enc_high)

    def via_pad(self, lower, upper, x, y, nx=1, ny=1):
        """Via stack centred on (x, y) with nx by ny cuts of the widest kind."""
        size, space = 0.2, 0.2
        if lower == "li" and upper == "m1":
            size, space = 0.17, 0.19
        if upper == "m5":
            size, space = 0.8, 0.8
        wx = nx * size + (nx - 1) * space
        wy = ny * size + (ny - 1) * space
        self.via(lower, upper, x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2)

    # ------------------------------------------------------------------------
    # Taps
    # ------------------------------------------------------------------------

    def tap(self, x1, y1, x2, y2, kind="p", metal="m1"):
        """Substrate (p) or well (n) tap with licon, li and a metal strip."""
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm" if kind == "p" else "nsdm",
                 x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.cut_array("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, pitch=0.34)
        self.box("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
        if metal != "li":
            self.cut_array("mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, pitch=0.36)
            self.box("m1", x1 + 0.0, y1 + 0.0, x2 - 0.0, y2 - 0.0)

    # ------------------------------------------------------------------------
    # MOS transistors
    # ------------------------------------------------------------------------

    def mos(self, x0, y0, kind, w, l, sides, bar_gap=0.40):
        """Multi-finger MOS with its diffusion's lower left at (x0, y0).

        kind is n, p, nhv or phv. sides holds one letter per finger: T joins
        the finger to the gate bar above the diffusion, B to the bar below.
        Every source or drain strip gets li and a first-metal strip over the
        diffusion. Wells and the thick-oxide marker of a group of devices are
        drawn by the caller, except for the hvntm of an nhv device.
        """
        nf = len(sides)
        sd = 0.33
        pitch = sd + l
        length = nf * pitch + sd
        x1, y1, x2, y2 = x0, y0, x0 + length, y0 + w
        self.box("diff", x1, y1, x2, y2)
        implant = "nsdm" if kind in ("n", "nhv") else "psdm"
        self.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        if kind == "nhv":
            self.box("hvntm", x1 - 0.185, y1 - 0.185, x2 + 0.185, y2 + 0.185)

        # source and drain strips
        strips = []
        licons = max(1, int((w - 0.12 + 0.17) / 0.34 + 1e-6))
        span = licons * 0.17 + (licons - 1) * 0.17
        ly1 = y0 + (w - span) / 2
        for i in range(nf + 1):
            cx = x0 + sd / 2 + i * pitch
            strips.append(snap(cx))
            for j in range(licons):
                self.box("licon", cx - 0.085, ly1 + j * 0.34, cx + 0.085, ly1 + j * 0.34 + 0.17)
            li_y1, li_y2 = ly1 - 0.08, ly1 + span + 0.08
            if w < 0.5:
                li_y1, li_y2 = ly1, ly1 + span
            self.box("li", cx - 0.085, li_y1, cx + 0.085, li_y2)
            self.cut_array("mcon", cx - 0.085, ly1, cx + 0.085, ly1 + span, pitch=0.36)
            self.box("m1", cx - 0.145, ly1 - 0.06, cx + 0.145, ly1 + span + 0.06)

        # gate fingers and bars
        bar_h = 0.43
        top_bar = (y2 + bar_gap, y2 + bar_gap + bar_h)
        bottom_bar = (y1 - bar_gap - bar_h, y1 - bar_gap)
        bars = {}
        for side, (by1, by2) in (("T", top_bar), ("B", bottom_bar)):
            fingers = [i for i, s in enumerate(sides) if s == side]
            if not fingers:
                continue
            centres = [x0 + sd + i * pitch + l / 2 for i in fingers]
            for cx in centres:
                if side == "T":
                    self.box("poly", cx - l / 2, y1 - 0.13, cx + l / 2, by2)
                else:
                    self.box("poly", cx - l / 2, by1, cx + l / 2, y2 + 0.13)
            bx1 = min(centres) - max(l / 2, 0.165)
            bx2 = max(centres) + max(l / 2, 0.165)
            self.box("poly", bx1, by1, bx2, by2)
            cy = (by1 + by2) / 2
            last = None
            for cx in centres:
                if last is not None and cx - last < 0.34:
                    continue
                self.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
                self.box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
                last = cx
            self.box("npc", bx1 - 0.1, cy - 0.185, bx2 + 0.1, cy + 0.185)
            self.box("li", bx1, cy - 0.165, bx2, cy + 0.165)
            self.box("m1", bx1, cy - 0.2, bx2, cy + 0.2)
            bars[side] = (snap(bx1), snap(cy - 0.2), snap(bx2), snap(cy + 0.2))
        return {"strips": strips, "diff": (x1, y1, x2, y2), "bars": bars,
                "pitch": pitch}

    def single(self, x0, y0, kind, w, l, nf=1, side="T"):
        return self.mos(x0, y0, kind, w / nf, l, side * nf)

    # ------------------------------------------------------------------------
    # Passives
    # ------------------------------------------------------------------------

    def mim(self, x0, y0, w, l, via_pitch=1.0):
        """cap_mim_m3_1: capm box at (x0, y0), metal3 bottom, metal4 top."""
        w, l = snap(w, 0.01), snap(l, 0.01)
        self.box("capm", x0, y0, x0 + w, y0 + l)
        bottom = self.box("m3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
        top = self.box("m4", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
        self.cut_array("via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, pitch=via_pitch)
        return {"capm": (x0, y0, x0 + w, y0 + l), "top": top, "bottom": bottom}

    def res_hpo(self, x0, y0, w, l):
        """res_high_po body of w by l, vertical, lower left of the body at (x0, y0).

        Each head is 2.08 um of poly with 0.19 by 2.0 um contact slots, as
        the kit's own cells draw it. Returns the first-metal pads of both ends.
        """
        head = 2.08
        self.box("poly", x0, y0 - head, x0 + w, y0 + l + head)
        self.box("polyres", x0, y0, x0 + w, y0 + l)
        margin = max(0.2, (1.27 - w) / 2)
        self.box("rpm", x0 - margin, y0 - head - 0.2, x0 + w + margin, y0 + l + head + 0.2)
        self.box("psdm", x0 - margin, y0 - head - 0.2, x0 + w + margin, y0 + l + head + 0.2)
        self.box("npc", x0 - 0.095, y0 - head - 0.095, x0 + w + 0.095, y0 + l + head + 0.095)
        slots = max(1, int((w - 0.16 + 0.35) / 0.54 + 1e-6))
        span = slots * 0.19 + (slots - 1) * 0.35
        sx = x0 + (w - span) / 2
        pads = []
        for ys, ye in ((y0 - 2.0, y0), (y0 + l, y0 + l + 2.0)):
            for k in range(slots):
                self.box("licon", sx + k * 0.54, ys, sx + k * 0.54 + 0.19, ye)
            end = ys - 0.08 if ys < y0 else ye + 0.08
            inner = ye + 0.08 if ys < y0 else ys - 0.08
            self.box("li", x0, min(end, inner), x0 + w, max(end, inner))
            mx1, mx2 = x0 + 0.04, x0 + w - 0.04
            if w < 0.5:
                mx1, mx2 = x0 + w / 2 - 0.125, x0 + w / 2 + 0.125
            self.cut_array("mcon", mx1 + 0.04, ys + 0.01, mx2 - 0.04, ye - 0.01, pitch=0.36)
            pads.append(self.box("m1", mx1, ys - 0.05, mx2, ye + 0.05))
        return pads
