# ----------------------------------------------------------------------------
# blocks.py                  leaf blocks of the drawn core
# ----------------------------------------------------------------------------

import math

from devices import snap

# ----------------------------------------------------------------------------
# Level shifter, 21 by 34 um
# ----------------------------------------------------------------------------

SHIFTER_WIDTH = 21.0


def shifter_rails(size):
    """Rail heights of the shifter: vdd_pa, vdd and the top edge."""
    tallest = max(size["XMb4"][0] / max(1, round(size["XMb4"][0] / 10.0)),
                  size["XMb2"][0], size["XMp1"][0], size["XMi2"][0])
    rail = snap(20.0 + tallest + 1.6, 0.5)
    return rail, rail + 2.0, rail + 3.5


def shifter(d, ox, oy, size):
    """dievra_shifter at (ox, oy). size maps device names to widths."""
    d.at(ox, oy)
    ntop, pbot = 12.0, 20.0
    rail_pa, rail_dd, height = shifter_rails(size)
    tracks = {"in": 14.0, "in_b": 15.0, "nb": 16.0, "na": 17.0, "out_b": 18.0}
    cols = {"i": 1.4, "2": 7.0, "3": 10.0, "4": 13.0, "5": 16.0}

    def nfet(c, kind, w, l, fingers=1):
        x0 = c - 0.33 - l / 2
        m = d.mos(x0, ntop - w / fingers, kind, w / fingers, l, "T" * fingers)
        for x in m["strips"][0::2]:
            d.box("m1", x - 0.145, 0.5, x + 0.145, ntop - w / fingers + 0.3)
        return m

    def pfet(c, kind, w, l, fingers=1):
        x0 = c - 0.33 - l / 2
        m = d.mos(x0, pbot, kind, w / fingers, l, "B" * fingers, bar_gap=0.40)
        rail = rail_dd if kind == "p" else rail_pa
        for x in m["strips"][0::2]:
            d.box("m1", x - 0.145, pbot + w / fingers - 0.3, x + 0.145, rail + 0.5)
        return m

    def gate_up(m, c, side, x, y_to):
        bx1, by1, bx2, by2 = m["bars"][side]
        d.box("m1", x - 0.2, by1, bx2, by2)
        d.box("m1", x - 0.15, min(by1, y_to), x + 0.15, max(by2, y_to))

    def drain_link(mn, mp, x, track=None, top=False):
        yn = (mn["diff"][1] + mn["diff"][3]) / 2
        yp = (mp["diff"][1] + mp["diff"][3]) / 2
        d.via("m1", "m2", x - 0.075, yn - 0.075, x + 0.075, yn + 0.075)
        d.via("m1", "m2", x - 0.075, yp - 0.075, x + 0.075, yp + 0.075)
        d.box("m2", x - 0.16, yn, x + 0.16, height if top else yp)
        if track is not None:
            d.via("m2", "m3", x - 0.1, tracks[track] - 0.1, x + 0.1, tracks[track] + 0.1)

    def stack(x, y):
        d.via("m1", "m3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # thin input inverter, vdd well
    ci = cols["i"]
    mi1 = nfet(ci, "n", size["XMi1"][0], size["XMi1"][1])
    mi2 = pfet(ci, "p", size["XMi2"][0], size["XMi2"][1])
    gate_up(mi1, ci, "T", ci - 0.4, mi2["bars"]["B"][3])
    gate_up(mi2, ci, "B", ci - 0.4, mi1["bars"]["T"][1])
    stack(ci - 0.4, tracks["in"])
    drain_link(mi1, mi2, ci + 0.24, "in_b")
    d.box("nwell", 0.3, pbot - 0.5, 2.6, 24.0)
    d.tap(1.0, 22.9, 1.8, 23.4, "n")
    d.via("m1", "m3", 1.165 - 0.1, rail_dd + 0.4, 1.165 + 0.1, rail_dd + 0.6)

    # cross-coupled pair and drivers, vdd_pa domain
    c2, c3, c4, c5 = cols["2"], cols["3"], cols["4"], cols["5"]
    mn1 = nfet(c2, "nhv", *size["XMn1"])
    mp1 = pfet(c2, "phv", *size["XMp1"])
    gate_up(mn1, c2, "T", c2 - 0.4, tracks["in"])
    stack(c2 - 0.4, tracks["in"])
    gate_up(mp1, c2, "B", c2 - 0.9, tracks["na"])
    stack(c2 - 0.9, tracks["na"])
    drain_link(mn1, mp1, c2 + 0.415, "nb")

    mn2 = nfet(c3, "nhv", *size["XMn2"])
    mp2 = pfet(c3, "phv", *size["XMp2"])
    gate_up(mn2, c3, "T", c3 - 0.4, tracks["in_b"])
    stack(c3 - 0.4, tracks["in_b"])
    gate_up(mp2, c3, "B", c3 - 0.9, tracks["nb"])
    stack(c3 - 0.9, tracks["nb"])
    drain_link(mn2, mp2, c3 + 0.415, "na")

    mb1 = nfet(c4, "nhv", *size["XMb1"])
    mb2 = pfet(c4, "phv", *size["XMb2"])
    gate_up(mb1, c4, "T", c4 - 0.4, mb2["bars"]["B"][3])
    gate_up(mb2, c4, "B", c4 - 0.4, mb1["bars"]["T"][1])
    stack(c4 - 0.4, tracks["na"])
    drain_link(mb1, mb2, c4 + 0.415, "out_b", top=True)

    mb3 = nfet(c5, "nhv", *size["XMb3"])
    fingers = max(1, int(round(size["XMb4"][0] / 10.0)))
    mb4 = pfet(c5, "phv", size["XMb4"][0], size["XMb4"][1], fingers)
    gate_up(mb3, c5, "T", c5 - 0.4, mb4["bars"]["B"][3])
    gate_up(mb4, c5, "B", c5 - 0.4, mb3["bars"]["T"][1])
    stack(c5 - 0.4, tracks["out_b"])
    drain_link(mb3, mb4, c5 + 0.415, None, top=True)

    # tracks
    def track(name, x1, x2):
        y = tracks[name]
        d.box("m3", x1 - 0.2, y - 0.15, x2 + 0.2, y + 0.15)

    track("in", 0.3, c2 - 0.4)
    track("in_b", ci + 0.24, c3 - 0.4)
    track("nb", c2 + 0.415, c3 - 0.9)
    track("na", c2 - 0.9, c4 - 0.4)
    track("out_b", c4 + 0.415, c5 - 0.4)

    # wells, marker, taps and rails
    d.box("nwell", 5.0, pbot - 0.5, 18.5, rail_pa + 1.5)
    d.box("hvi", 4.5, 0.0, 18.8, height)
    d.tap(0.5, 0.25, 3.5, 0.75, "p")
    d.tap(5.5, 0.25, 18.0, 0.75, "p")
    d.tap(5.5, rail_pa + 0.1, 18.0, rail_pa + 0.9, "n")
    d.box("m1", 0.0, 0.0, SHIFTER_WIDTH, 1.0)
    d.box("m1", 5.0, rail_pa, 18.3, rail_pa + 1.0)
    for x in (6.0, 8.6, 11.4, 14.6, 17.6):
        d.via("m1", "m3", x - 0.1, rail_pa + 0.4, x + 0.1, rail_pa + 0.6)
    d.box("m3", 0.0, rail_pa, SHIFTER_WIDTH, rail_pa + 1.0)
    d.box("m3", 0.0, rail_dd, SHIFTER_WIDTH, rail_dd + 1.0)
    d.at(0, 0)
    return {"in": (ox + 0.5, oy + tracks["in"]), "height": height,
            "vdd_pa": oy + rail_pa + 0.5, "vdd": oy + rail_dd + 0.5,
            "out": (ox + c5 + 0.415, oy + height),
            "out_b": (ox + c4 + 0.415, oy + height)}


# ----------------------------------------------------------------------------
# Strip vias in dense finger rows
# ----------------------------------------------------------------------------

def strip_via(d, x, y1, y2, upper="m3"):
    """Column of cuts on a 0.29 um source or drain strip, up to m2 or m3.

    The enclosures are the narrow ones (0.055 and 0.04 across the strip),
    so that strips 0.48 um apart keep their spacing.
    """
    n1 = max(1, int((y2 - y1 - 0.15) / 0.32 + 1e-6) + 1)
    c1 = (y1 + y2) / 2 - ((n1 - 1) * 0.32 + 0.15) / 2
    for k in range(n1):
        d.box("via1", x - 0.075, c1 + k * 0.32, x + 0.075, c1 + k * 0.32 + 0.15)
    half = 0.13 if upper == "m2" else 0.14
    d.box("m2", x - half, c1 - 0.085, x + half, c1 + (n1 - 1) * 0.32 + 0.235)
    if upper == "m3":
        n2 = max(1, int((y2 - y1 - 0.2) / 0.4 + 1e-6) + 1)
        c2 = (y1 + y2) / 2 - ((n2 - 1) * 0.4 + 0.2) / 2
        for k in range(n2):
            d.box("via2", x - 0.1, c2 + k * 0.4, x + 0.1, c2 + k * 0.4 + 0.2)
        d.box("m2", x - 0.14, c2 - 0.085, x + 0.14, c2 + (n2 - 1) * 0.4 + 0.285)
        d.box("m3", x - 0.165, c2 - 0.065, x + 0.165, c2 + (n2 - 1) * 0.4 + 0.265)


# ----------------------------------------------------------------------------
# Switched MIM section of a bank
# ----------------------------------------------------------------------------

CAPSW_ROW = 14.0
CAPSW_FINGERS = 34


def capsw(d, ox, oy, side, nfs, ms_l, rb_l, rm_l=None):
    """dievra_capsw at (ox, oy): switch rows at the bottom, the MIM above.

    With rm_l it draws dievra_capsw_stack: a second MIM above the first and
    the middle node's resistor above Rb.
    """
    d.at(ox, oy)
    nfs = int(round(nfs))
    rows = max(1, math.ceil(nfs / CAPSW_FINGERS))
    counts = [nfs // rows + (1 if r < nfs % rows else 0) for r in range(rows)]
    x0 = 4.5
    pitch = 0.33 + ms_l
    x_end = max(x0 + max(counts) * pitch + 0.33, x0 + side + 1.0)

    # switch rows
    bars = []
    for r, k in enumerate(counts):
        rb = 1.0 + r * CAPSW_ROW
        m = d.mos(x0, rb + 2.0, "nhv", 10.0, ms_l, "T" * k)
        for i, x in enumerate(m["strips"]):
            if i % 2 == 0:
                d.box("m1", x - 0.145, rb + 1.0, x + 0.145, rb + 2.3)
                strip_via(d, x, rb + 2.4, rb + 11.6, "m2")
                d.box("m2", x - 0.13, rb + 1.0, x + 0.13, rb + 2.6)
            else:
                strip_via(d, x, rb + 2.4, rb + 11.6, "m3")
        bx1, by1, bx2, by2 = m["bars"]["T"]
        d.box("m1", 2.9, by1, bx2, by2)
        d.via("m1", "m2", 3.125, (by1 + by2) / 2 - 0.075, 3.275, (by1 + by2) / 2 + 0.075)
        bars.append((by1 + by2) / 2)
        # row bus reaches down to 0.4 um above the gate bar of the row below
        low = rb - 0.8 if r else rb
        d.box("m1", 3.6, low, x_end + 3.3, rb + 1.5)
        d.box("m2", 4.0, low, x_end + 3.3, rb + 1.5)
        d.cut_array("via1", 4.2, low + 0.2, x_end + 0.6, rb + 1.3, pitch=0.4)
        d.tap(3.6, rb + 0.2, 4.0, rb + 11.8, "p")
        row_end = m["diff"][2]
        if x_end - row_end > 3.0:
            d.tap(row_end + 0.6, rb + 0.2, row_end + 1.0, rb + 11.8, "p")
            d.box("m1", row_end + 0.6, rb, row_end + 1.0, rb + 11.8)
    top_row = 1.0 + rows * CAPSW_ROW

    # gate trunk, vss trunk and substrate tap
    d.box("m2", 3.0, 0.0, 3.4, bars[-1] + 0.2)
    # vss trunk stacked from m1 to m5 over its whole height
    trunk_top = top_row - CAPSW_ROW + 1.5
    d.box("m1", x_end + 0.8, 1.0, x_end + 3.3, trunk_top)
    # the stack to m5 below the trunk is drawn by the caller, so the cuts
    # here start above it
    if trunk_top > 4.0:
        d.via("m1", "m4", x_end + 0.9, 3.0, x_end + 3.2, trunk_top - 0.1)
        d.via("m4", "m5", x_end + 1.25, 3.0, x_end + 2.85, trunk_top - 0.1)
        for metal in ("m2", "m3", "m4"):
            d.box(metal, x_end + 0.8, 1.0, x_end + 3.3, trunk_top)
    d.tap(x_end + 1.3, 1.2, x_end + 2.8, top_row - CAPSW_ROW + 1.3, "p")
    d.box("hvi", 2.5, 0.3, x_end + 3.8, top_row - 0.3)

    # bias resistor, bp to en_pa_b
    lower, upper = d.res_hpo(0.5, 3.0, 0.35, rb_l)
    rx = 0.675
    d.via("m1", "m2", rx - 0.075, lower[1] + 0.3, rx + 0.075, lower[1] + 0.45)
    d.box("m2", rx - 0.16, 0.0, rx + 0.16, lower[1] + 0.535)
    d.via("m1", "m3", rx - 0.1, upper[3] - 0.6, rx + 0.1, upper[3] - 0.4)
    d.box("m3", rx - 0.2, upper[3] - 0.8, 2.4, upper[3] - 0.2)

    # MIM and bottom plate
    cy = top_row + 2.0
    cap = d.mim(x0, cy, side, side)
    plate_top = max(cy + side + 0.2, upper[3] - 0.2)
    d.box("m3", 2.0, 1.0, max(x_end + 0.3, x0 + side + 0.2), plate_top)
    height = plate_top

    if rm_l:
        # upper MIM on its own middle-node plate
        ym = cy + side + 1.5
        cy_upper = ym + 2.6
        cap = d.mim(x0, cy_upper, side, side)
        d.box("m3", 0.3, ym, x0 + side + 0.2, cy_upper + side + 0.2)

        # lower MIM's top plate down onto the middle plate, clear of the upper capm
        d.box("m4", x0 + 0.8, cy + side - 1.0, x0 + side - 0.8, ym + 1.6)
        d.cut_array("via3", x0 + 1.0, ym + 0.3, x0 + side - 1.0, ym + 1.3, pitch=0.4)

        # middle-node resistor above Rb, its lower end on Rb's upper end
        rm_y = upper[3] + 0.03 + 1.0 + 0.4 + 2.08
        rm_lower, rm_upper = d.res_hpo(0.5, rm_y, 0.35, rm_l)
        d.box("m1", rx - 0.125, upper[3] - 0.1, rx + 0.125, rm_lower[1] + 0.1)
        d.via("m1", "m3", rx - 0.1, rm_upper[3] - 0.6, rx + 0.1, rm_upper[3] - 0.4)
        d.box("m3", 0.3, ym, 1.05, rm_upper[3] - 0.2)
        height = max(cy_upper + side + 0.2, rm_upper[3])

    d.at(0, 0)
    t = cap["top"]
    return {"en_pa": (ox + 3.2, oy), "en_pa_b": (ox + rx, oy),
            "vss": (ox + x_end + 0.8, oy + 1.0, ox + x_end + 3.3, oy + top_row - CAPSW_ROW + 1.5),
            "top": (ox + t[0], oy + t[1], ox + t[2], oy + t[3]),
            "width": x_end + 3.8, "height": height}


# ----------------------------------------------------------------------------
# Output stage: M1 of both segments interleaved, M2 rows, straps
# ----------------------------------------------------------------------------

def interleave(pairs_a, pairs_b, groups=8):
    """Order of finger pairs, A and B in alternating groups along the row.

    A source strip shared by an A pair and a B pair carries two fingers'
    current in the high range and one in the low range, so with the pairs
    spread evenly A ran hotter when B was off and the current ratio rose on
    the wired core. Groups leave 15 such strips of 106.
    """
    def split(pairs):
        return [pairs * (k + 1) // groups - pairs * k // groups for k in range(groups)]

    order = []
    for size_a, size_b in zip(split(pairs_a), split(pairs_b)):
        order += ["A"] * size_a + ["B"] * size_b
    return order


def reference(d, length, w1, l1, ref):
    """The mirror's unit fingers of M1 past the row's end at x = length.

    A grounded dummy finger continues M1's diffusion, so that M1's last finger
    keeps a neighbour at its pitch. The reference follows on a diffusion of
    its own as drain, source, drain, so that its source strip carries two
    fingers' current like an interior source strip of M1, and that strip has
    M1's cuts up to m3 and into the m4 vss plate. The gate bar is the
    reference's own, on top, where segment A's gate bar has ended; gate and
    drains rise on m2 to their labels, away from the drain strap and the
    segments' gate straps. Returns the label points and the x where the
    reference's diffusion ends, in the stage's coordinates.
    """
    nf, w, l = int(ref[0]), ref[1], ref[2]
    if nf != 2 or abs(w - w1) > 1e-6 or abs(l - l1) > 1e-6:
        raise ValueError(f"the reference must be two fingers of M1's {w1} by {l1} um, not {ref}")

    # dummy: one finger on M1's diffusion; its far strip and its gate reach
    # the substrate tap's vss on m1, since m3 there would come too close to
    # M1's last source strip
    dummy = d.mos(length - 0.33, 0.0, "n", w1, l1, "T")
    xs = dummy["strips"][1]
    bx1, by1, bx2, by2 = dummy["bars"]["T"]
    d.box("m1", bx1, by1, xs + 0.145, w1 + 1.6)
    d.box("m1", xs - 0.145, w1 / 2, xs + 0.145, by2)

    # reference: drain, source, drain on its own diffusion, 0.27 um on, under
    # one n implant with the dummy
    x0 = snap(dummy["diff"][2] + 0.27)
    m = d.mos(x0, 0.0, "n", w1, l1, "T" * nf)
    d.box("nsdm", dummy["diff"][2], -0.125, x0, w1 + 0.125)
    d1, s, d2 = m["strips"]
    strip_via(d, s, 0.3, w1 - 0.3, "m3")
    for k in range(3):
        y = w1 / 2 - 0.7 + k * 0.5
        d.box("via3", s - 0.1, y, s + 0.1, y + 0.2)
    d.box("m3", s - 0.19, 0.21, s + 0.19, w1 - 0.21)

    # drains up to m2, joined above the gate bar, to the rep_d label
    join = (w1 + 1.0, w1 + 1.3)
    for x in (d1, d2):
        strip_via(d, x, 0.3, w1 - 0.3, "m2")
        d.box("m2", x - 0.13, 0.3, x + 0.13, join[1])
    d.box("m2", d1 - 0.13, join[0], d2 + 0.13, join[1])
    label_y = w1 + 6.0
    d.box("m2", s - 0.13, join[0], s + 0.13, label_y + 0.3)

    # gate bar out to the right, up on m2 to the rep_g label
    bx1, by1, bx2, by2 = m["bars"]["T"]
    xg = snap(d2 + 0.575)
    cy = (by1 + by2) / 2
    d.box("m1", bx1, by1, xg + 0.16, by2)
    d.via("m1", "m2", xg - 0.075, cy - 0.075, xg + 0.075, cy + 0.075)
    d.box("m2", xg - 0.16, cy - 0.16, xg + 0.16, label_y + 0.3)
    return {"rep_d": (s, label_y), "rep_g": (xg, label_y), "end": m["diff"][2]}


def stage(d, ox, oy, m1_a, m1_b, m2_a, m2_b, strap_x, ref):
    """Both segments' M1 and M2 with the origin at M1's diffusion corner.

    m1_a and so on are (fingers, finger width, length). Segment A's M2 sits
    above M1 and segment B's below. strap_x is the local x of the drain strap.
    ref is (fingers, finger width, length) of the mirror reference, drawn at
    the end of M1's row.
    """
    d.at(ox, oy)
    na, nb = int(m1_a[0]), int(m1_b[0])
    sides, nets = [], []
    if nb % 2:
        sides.append("B")
        nets.append("dB")
    nets.append("S")
    for seg in interleave(na // 2, nb // 2):
        side = "T" if seg == "A" else "B"
        sides += [side, side]
        nets += ["d" + seg, "S"]
    if na % 2:
        sides.append("T")
        nets.append("dA")
    w1, l1 = m1_a[1], m1_a[2]
    m1 = d.mos(0.0, 0.0, "n", w1, l1, "".join(sides))
    length = m1["diff"][2]

    # M1 strips: sources up to the m4 plate, drains up to the cascode bars
    bar_a, bar_b = (w1 + 2.4, w1 + 3.7), (-3.75, -2.45)
    for x, net in zip(m1["strips"], nets):
        if net == "S":
            strip_via(d, x, 0.3, w1 - 0.3, "m3")
            for k in range(3):
                y = w1 / 2 - 0.7 + k * 0.5
                d.box("via3", x - 0.1, y, x + 0.1, y + 0.2)
            d.box("m3", x - 0.19, 0.21, x + 0.19, w1 - 0.21)
        elif net == "dA":
            strip_via(d, x, 0.3, w1 - 0.3, "m2")
            d.box("m2", x - 0.13, 0.3, x + 0.13, bar_a[1])
        else:
            strip_via(d, x, 0.3, w1 - 0.3, "m2")
            d.box("m2", x - 0.13, bar_b[0], x + 0.13, w1 - 0.3)

    # mirror reference at the end of the row
    pins = reference(d, length, w1, l1, ref)

    # substrate taps along M1 and the reference, joined to vss past the
    # reference, clear of its gate and drain risers
    for y1, y2 in ((w1 + 1.5, w1 + 2.1), (-2.1, -1.5)):
        d.tap(0.2, y1, pins["end"] + 1.5, y2, "p")
        d.box("m1", 0.2, y1, pins["end"] + 2.6, y2)
        d.via("m1", "m4", pins["end"] + 1.7, y1 + 0.1, pins["end"] + 2.3, y2 - 0.1)

    # M2 rows
    rows, buses = {}, {}
    for seg, (nf2, w2, l2) in (("A", m2_a), ("B", m2_b)):
        nf2 = int(nf2)
        x0 = snap((length - (nf2 * (0.33 + l2) + 0.33)) / 2)
        if seg == "A":
            y0 = w1 + 4.0
            m2 = d.mos(x0, y0, "nhv", w2, l2, "T" * nf2)
            bus = (y0 + w2 + 2.0, y0 + w2 + 5.5)
        else:
            y0 = -4.0 - w2
            m2 = d.mos(x0, y0, "nhv", w2, l2, "B" * nf2)
            bus = (y0 - 5.5, y0 - 2.0)
        for i, x in enumerate(m2["strips"]):
            if i % 2:
                # sources stay on m1 and reach the cascode bar below the row
                if seg == "A":
                    d.box("m1", x - 0.145, bar_a[0], x + 0.145, y0 + 1.0)
                else:
                    d.box("m1", x - 0.145, y0 + w2 - 1.0, x + 0.145, bar_b[1])
                continue
            # drain strip runs over the whole bus with a column of via2
            if seg == "A":
                strip_via(d, x, y0 + w2 - 2.3, y0 + w2 - 0.3, "m2")
                d.box("m2", x - 0.13, y0 + w2 - 2.3, x + 0.13, bus[0] + 0.4)
            else:
                strip_via(d, x, y0 + 0.3, y0 + 2.3, "m2")
                d.box("m2", x - 0.13, bus[1] - 0.4, x + 0.13, y0 + 2.3)
            d.box("m2", x - 0.14, bus[0] + 0.3, x + 0.14, bus[1] - 0.3)
            for k in range(int((bus[1] - bus[0] - 1.0) / 0.4) + 1):
                d.box("via2", x - 0.1, bus[0] + 0.4 + k * 0.4, x + 0.1, bus[0] + 0.6 + k * 0.4)

        # drain bus on m3 and m4, to the m5 strap
        d.box("m3", x0, bus[0], strap_x + 5.0, bus[1])
        d.box("m4", x0, bus[0], strap_x + 5.0, bus[1])
        d.cut_array("via3", x0 + 0.3, bus[0] + 0.3, strap_x - 5.0, bus[1] - 0.3, pitch=0.8)
        d.via("m3", "m4", strap_x - 4.6, bus[0] + 0.3, strap_x + 4.6, bus[1] - 0.3, pitch=0.5)
        d.via("m4", "m5", strap_x - 4.6, bus[0] + 0.4, strap_x + 4.6, bus[1] - 0.4)
        d.box("hvi", -0.5, min(y0, bus[0]) - 1.0 if seg == "B" else y0 - 1.0,
              length + 0.5, y0 + w2 + 1.5 if seg == "A" else y0 + w2 + 1.0)
        rows[seg] = m2
        buses[seg] = bus

    # cascode nodes: m1 and m2 bars between M1 and each M2 row
    for y1, y2 in (bar_a, bar_b):
        d.box("m1", 0.0, y1, length, y2)
        d.box("m2", 0.0, y1, length, y2)
        d.cut_array("via1", 0.1, y1 + 0.1, length - 0.1, y2 - 0.1, pitch=0.4)

    # vss plate over M1 and the drain strap
    # the plate keeps to the M1 row, clear of the gate straps, and stops
    # short of the drain strap on both sides of it
    d.box("m4", 0.0, 0.2, length + 0.5, w1 - 0.2)
    d.box("m4", length + 0.5, -2.6, strap_x - 6.5, w1 + 2.6)
    d.box("m4", strap_x + 6.5, -2.6, strap_x + 12.0, w1 + 2.6)
    ya, yb = w1 + 4.0 + m2_a[1] + 2.0, -4.0 - m2_b[1] - 2.0
    d.box("m5", strap_x - 5.0, yb - 3.5, strap_x + 5.0, ya + 3.5)

    # gate bars out to the left
    gates = {}
    for name, bar, x in (("g1_A", m1["bars"]["T"], -2.0), ("g1_B", m1["bars"]["B"], -3.0),
                         ("g2_A", rows["A"]["bars"]["T"], -4.0), ("g2_B", rows["B"]["bars"]["B"], -5.0)):
        bx1, by1, bx2, by2 = bar
        d.box("m1", x - 0.2, by1, bx1 + 0.3, by2)
        cy = (by1 + by2) / 2
        d.via("m1", "m2", x - 0.075, cy - 0.075, x + 0.075, cy + 0.075)
        gates[name] = (ox + x, oy + cy)

    # m3 straps over the gate bars, tied down at every fourth source
    sources = {"1": [x for x, net in zip(m1["strips"], nets) if net == "S"],
               "A": rows["A"]["strips"][1::4], "B": rows["B"]["strips"][1::4]}
    straps = {}
    for name, bar, xs, y1, y2 in (
            ("g1_A", m1["bars"]["T"], sources["1"][0::4], w1 + 0.3, w1 + 1.0),
            ("g1_B", m1["bars"]["B"], sources["1"][2::4], -1.0, -0.3),
            ("g2_A", rows["A"]["bars"]["T"], sources["A"], None, None),
            ("g2_B", rows["B"]["bars"]["B"], sources["B"], None, None)):
        bx1, by1, bx2, by2 = bar
        cy = (by1 + by2) / 2
        if y1 is None:
            y1, y2 = cy - 0.3, cy + 0.3
        d.box("m3", bx1, y1, bx2, y2)
        for x in xs:
            if bx1 + 0.2 < x < bx2 - 0.2:
                d.via("m1", "m3", x - 0.1, cy - 0.1, x + 0.1, cy + 0.1)
        straps[name] = (ox + bx1, oy + y1, ox + bx2, oy + y2)
    d.at(0, 0)
    return {"gates": gates, "length": length,
            "rep_g": (ox + pins["rep_g"][0], oy + pins["rep_g"][1]),
            "rep_d": (ox + pins["rep_d"][0], oy + pins["rep_d"][1]),
            "vss_plate": (ox + length + 3.0, oy - 2.6, ox + strap_x + 12.0, oy + w1 + 2.6),
            "drain": (ox + strap_x - 5.0, oy + yb - 3.5, ox + strap_x + 5.0, oy + ya + 3.5),
            "top": oy + ya + 3.5, "bottom": oy + yb - 3.5,
            "bus_b": buses["B"], "bus_x": x0, "straps": straps}


# ----------------------------------------------------------------------------
# Gate feed of one segment: Sn, Rg, Pd1, Sp, Pd2
# ----------------------------------------------------------------------------

FEED_TRACKS = {"en": 14.0, "en_b": 15.0, "g1": 16.0, "g2": 17.0, "vbn": 18.0, "vcas": 19.0}


def feed(d, ox, oy, size):
    """Switches and Rg of one segment; returns the x of each track's end."""
    d.at(ox, oy)
    t = FEED_TRACKS
    sn_w, sn_l, sn_nf = size["XSn"]["w"], size["XSn"]["l"], int(size["XSn"].get("nf", 1))
    sn = d.mos(0.5, 12.0 - sn_w / sn_nf, "nhv", sn_w / sn_nf, sn_l, "T" * sn_nf)
    pd1 = d.mos(4.5, 12.0 - size["XPd1"]["w"], "nhv", size["XPd1"]["w"], size["XPd1"]["l"], "T")
    pd2 = d.mos(7.5, 12.0 - size["XPd2"]["w"], "nhv", size["XPd2"]["w"], size["XPd2"]["l"], "T")
    sp = d.mos(11.5, 12.0 - size["XSp"]["w"], "phv", size["XSp"]["w"], size["XSp"]["l"], "T")
    d.box("nwell", 10.8, -1.6, 13.4, 12.5)
    d.box("hvi", -0.3, -2.0, 14.0, 13.5)
    d.tap(0.0, 0.0, 9.0, 0.6, "p")
    d.tap(11.3, -1.0, 12.9, -0.4, "n")

    def up(x, y_from, track):
        d.via("m1", "m2", x - 0.075, y_from - 0.075, x + 0.075, y_from + 0.075)
        d.box("m2", x - 0.13, y_from, x + 0.13, t[track])
        d.via("m2", "m3", x - 0.1, t[track] - 0.1, x + 0.1, t[track] + 0.1)

    # pull-down sources to the tap
    for m in (pd1, pd2):
        x = m["strips"][0]
        d.box("m1", x - 0.145, 0.3, x + 0.145, m["diff"][1] + 0.3)

    # gates
    bar = sn["bars"]["T"]
    up((bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2, "en")
    ybar = (pd1["bars"]["T"][1] + pd1["bars"]["T"][3]) / 2
    d.box("m1", pd1["bars"]["T"][0], ybar - 0.2, sp["bars"]["T"][2], ybar + 0.2)
    up(10.0, ybar, "en_b")

    # drains and sources
    ymid = lambda m: (m["diff"][1] + m["diff"][3]) / 2
    up(pd1["strips"][1], ymid(pd1), "g1")
    up(pd2["strips"][1], ymid(pd2), "g2")
    up(sp["strips"][0], ymid(sp), "vcas")
    up(sp["strips"][1], ymid(sp), "g2")
    for x in sn["strips"][0::2]:
        up(x, ymid(sn), "vbn")

    # Rg from vbn_sw to g1
    lower, upper = d.res_hpo(15.5, 4.0, 0.35, size["XRg"]["l"])
    x_sw = sn["strips"][1]
    d.via("m1", "m2", x_sw - 0.075, ymid(sn) - 0.075, x_sw + 0.075, ymid(sn) + 0.075)
    d.box("m2", x_sw - 0.13, 1.5, x_sw + 0.13, ymid(sn))
    d.via("m2", "m3", x_sw - 0.1, 1.4, x_sw + 0.1, 1.6)
    d.box("m3", x_sw, 1.35, 15.675 + 0.165, 1.65)
    d.box("m3", 15.675 - 0.165, 1.35, 15.675 + 0.165, 3.0)
    d.via("m1", "m3", 15.575, 2.8, 15.775, 3.0)
    d.via("m1", "m3", 15.575, upper[3] - 0.6, 15.775, upper[3] - 0.4)
    d.box("m3", 15.675 - 0.165, upper[3] - 0.6, 15.675 + 0.165, t["g1"])

    # vdd_pa tap and vss tap out
    d.via("m1", "m3", 12.0, -0.8, 12.2, -0.6)
    d.box("m1", 0.0, 0.0, 18.5, 0.6)
    d.at(0, 0)
    return {"tracks": {k: oy + v for k, v in t.items()},
            "left": {"en": ox + 1.5, "en_b": ox + 10.0, "vbn": ox + sn["strips"][-1],
                     "vcas": ox + sp["strips"][0]},
            "right": {"g1": ox + pd1["strips"][1], "g2": ox + pd2["strips"][1]},
            "vdd_pa": (ox + 12.1, oy - 0.7), "vss": (ox + 18.0, oy + 0.3)}
