# ----------------------------------------------------------------------------
# core.py                    klayout.db drawing of dievra_core
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

from blocks import (FEED_TRACKS, SHIFTER_WIDTH, capsw, feed, shifter,  # noqa: E402
                    shifter_rails, stage)
from devices import Drawing, snap  # noqa: E402
from netlist import read_subckts, sizes  # noqa: E402
from predriver import predriver  # noqa: E402

OUT = ROOT / "build" / "layout" / "dievra_core.gds"

# ----------------------------------------------------------------------------
# Sizes from ip/
# ----------------------------------------------------------------------------

SUBCKTS = read_subckts(*(ROOT / "ip" / f"dievra_{name}.sp"
                         for name in ("core", "predriver", "segment", "capsw", "capsw_stack",
                                      "shifter", "reference")))
CORE = sizes(SUBCKTS, "dievra_core")
SEGMENT = {seg: sizes(SUBCKTS, "dievra_segment",
                      {"nf1": CORE[f"Xseg_{seg}"]["nf1"], "nf2": CORE[f"Xseg_{seg}"]["nf2"]})
           for seg in ("a", "b")}
SHIFTER = {k: (v["w"], v["l"]) for k, v in sizes(SUBCKTS, "dievra_shifter").items()}
CAPSW = {name: sizes(SUBCKTS, CORE[name]["model"],
                     {"side": CORE[name]["side"], "nfs": CORE[name]["nfs"]})
         for name in ("Xdb0", "Xdb1", "Xdb2", "Xpb0", "Xpb1")}
PREDRIVER = sizes(SUBCKTS, "dievra_predriver")
REFERENCE = sizes(SUBCKTS, "dievra_reference")

# ----------------------------------------------------------------------------
# Floorplan, um
# ----------------------------------------------------------------------------

SX, SY = 125.0, 120.0
CHANNEL = 38.0
SHIFTERS = ["Xls_sa", "Xls_sb", "Xls_d0", "Xls_d1", "Xls_d2", "Xls_p0", "Xls_p1"]
LINES = {"en_sa": SX - 30, "en_sa_b": SX - 31, "en_sb": SX - 32, "en_sb_b": SX - 33,
         "vbn": SX - 34, "vcas": SX - 35, "vdd_pa": SX - 36.5}
SPINE = (40.5, 48.5)
BANK_Y = 56.0
BANK_X = SX + 135.0


# ----------------------------------------------------------------------------
# Series resistance of the power and RF paths, from the drawn geometry
# ----------------------------------------------------------------------------

# Sheet resistance in ohm per square and cut resistance in ohm, nominal, from
# the kit's technology LEF
SHEET = {"m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.0285}
CUT = {"via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}


def strap(metal, length, width, spread=0.0):
    """A strap of length, plus a part over which it collects current evenly.

    Current picked up evenly along spread sees a third of that part's
    resistance.
    """
    return SHEET[metal] * (length + spread / 3.0) / width


def cuts(kind, nx, ny=1):
    return CUT[kind] / max(1, nx * ny)


def parallel(*values):
    return 1.0 / sum(1.0 / v for v in values)


def path_resistances(st, strap_x, m1a, m1b, banks, vss_x):
    """Print the drain, source, bank-return and Cblk path resistances."""
    result = {}
    length = st["length"]

    # drain: M2 drain strips, m3 and m4 bus, vias, m5 strap to the drain label
    halves = []
    for seg in ("a", "b"):
        nf2, w2 = SEGMENT[seg]["XM2"]["nf"], SEGMENT[seg]["XM2"]["w"] / SEGMENT[seg]["XM2"]["nf"]
        row = nf2 * (0.33 + SEGMENT[seg]["XM2"]["l"]) + 0.33
        strips = math.ceil((nf2 + 1) / 2)
        per_strip = strap("m2", w2 / 2 + 2.3, 0.26) + cuts("via2", 7) + cuts("via1", int(w2 / 0.32))
        bus = strap("m3", strap_x - (length + row) / 2, 7.0, row)
        vias = cuts("via3", 19, 6) + cuts("via4", 6, 2)
        riser = strap("m5", w2 + 6.0, 10.0)
        halves.append(per_strip / strips + bus + vias + riser)
    result["drain: M2 drains to the drain pin"] = parallel(*halves)

    # source: M1 source strips, m4 plate, m5 sheet to the vss label
    n_source = (m1a[0] + m1b[0]) / 2 + 1
    strips = (cuts("via1", 4) + cuts("via2", 3) + cuts("via3", 3)) / n_source
    plate = cuts("via4", int((length + 1.0) / 1.6) + 1)
    sheet = strap("m5", SY + m1a[1] - SPINE[1], strap_x - 7.0) + strap("m5", 15.0, BANK_Y - 1.0 - SPINE[0])
    result["source: M1 sources to the vss pin"] = strips + plate + sheet

    # bank return: switch sources, row buses, trunk, stack, m5 to the vss label
    for name in ("Xpb0", "Xpb1", "Xdb0", "Xdb1", "Xdb2"):
        b = banks[name]
        nfs = int(round(CORE[name]["nfs"]))
        rows = math.ceil(nfs / 34)
        row = (nfs / rows) * (0.33 + CAPSW[name]["XMs"]["l"]) + 0.33
        trunk_w = b["vss"][2] - b["vss"][0]
        per_row = [strap("m1", 0.0, 3.0, row) + strap("m1", 14.0 * k, trunk_w, 0.0) / 2
                   + (strap("m1", 1.3, 0.29) / (nfs / rows / 2 + 1)) for k in range(rows)]
        stack = cuts("via1", 7, 4) + cuts("via2", 8, 10) + cuts("via3", 8, 10) + cuts("via4", 2, 3)
        out = (strap("m5", BANK_Y + 1.0 - SPINE[1], trunk_w + 1.6)
               + strap("m5", abs(b["vss"][0] - vss_x), BANK_Y - 1.0 - SPINE[0]))
        result[f"bank return: {name[1:]} switch sources to the vss pin"] = parallel(*per_row) + stack + out

    # Cblk: dtune connectors and the bottom plate out to the coil pin
    side = CORE["XCblk"]["w"]
    result["Cblk: dtune pin to the top plate (m4 plate, from its centre)"] = strap("m4", 0.0, side, side / 2)
    result["Cblk: bottom plate to the coil pin (m3 plate and strip)"] = (
        strap("m3", 0.0, side, side) + strap("m3", 3.0, 10.0))
    result["drain bank: each section's top plate to Cblk (m4 connector)"] = strap("m4", 7.0, 3.0)

    print("Path resistances from the drawn geometry, nominal sheet values:")
    for key, value in result.items():
        print(f"  {key:64s} {value:7.3f} ohm")
    return result


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dievra_core")
    d = Drawing(layout, top)
    labels = []

    # ------------------------------------------------------------------------
    # Level shifters and the channel above them
    # ------------------------------------------------------------------------

    shifted = {}
    for k, name in enumerate(SHIFTERS):
        pins = shifter(d, k * SHIFTER_WIDTH, 0.0, SHIFTER)
        shifted[name] = pins
        labels.append(("m3", pins["in"], CORE[name]["nodes"][0]))
    rail_pa, rail_dd, height = shifter_rails(SHIFTER)
    row_end = len(SHIFTERS) * SHIFTER_WIDTH
    labels.append(("m3", (row_end - 1.0, rail_pa + 0.5), "vdd_pa"))

    # each enable gets one channel track, in shifter order
    tracks = {}
    for k, name in enumerate(SHIFTERS):
        out, out_b = CORE[name]["nodes"][1:3]
        for j, (net, pin) in enumerate(((out, "out"), (out_b, "out_b"))):
            y = CHANNEL + 2 * k + j
            x, y0 = shifted[name][pin]
            d.box("m2", x - 0.16, y0 - 0.5, x + 0.16, y + 0.2)
            d.via("m2", "m3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            tracks[net] = (x, y)

    def to_consumer(net, x, y_to):
        x0, y = tracks[net]
        d.box("m3", min(x0, x) - 0.2, y - 0.15, max(x0, x) + 0.2, y + 0.15)
        d.via("m2", "m3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        d.box("m2", x - 0.16, y, x + 0.16, y_to)

    # ------------------------------------------------------------------------
    # Output stage, gate feeds and their MIMs
    # ------------------------------------------------------------------------

    def dev(seg, name):
        s = SEGMENT[seg][name]
        return (s.get("nf", 1), s["w"] / s.get("nf", 1), s["l"])

    m1a, m1b = dev("a", "XM1"), dev("b", "XM1")
    length = (m1a[0] + m1b[0]) * (0.33 + m1a[2]) + 0.33
    strap_x = snap(length + 11.0)
    # the mirror reference's unit fingers, one instance each, as in M1's row
    fingers = list(REFERENCE.values())
    if any(f["w"] != fingers[0]["w"] or f["l"] != fingers[0]["l"] or f.get("nf", 1) != 1 for f in fingers):
        raise SystemExit("ip/dievra_reference.sp: the fingers differ in size")
    ref = (len(fingers), fingers[0]["w"], fingers[0]["l"])
    st = stage(d, SX, SY, m1a, m1b, dev("a", "XM2"), dev("b", "XM2"), strap_x, ref)
    labels.append(("m5", ((st["drain"][0] + st["drain"][2]) / 2, SY), "drain"))
    labels.append(("m2", st["rep_g"], "rep_g"))
    labels.append(("m2", st["rep_d"], "rep_d"))

    g = st["gates"]
    feeds = {"a": feed(d, SX - 25.0, SY, SEGMENT["a"]),
             "b": feed(d, SX - 25.0, SY - 34.0, SEGMENT["b"])}
    for seg, gx1, gx2 in (("a", g["g1_A"][0], g["g2_A"][0]), ("b", g["g1_B"][0], g["g2_B"][0])):
        f = feeds[seg]
        yt = f["tracks"]
        d.box("m3", f["right"]["g1"] - 0.2, yt["g1"] - 0.15, gx1 + 0.2, yt["g1"] + 0.15)
        d.via("m2", "m3", gx1 - 0.1, yt["g1"] - 0.1, gx1 + 0.1, yt["g1"] + 0.1)
        d.box("m3", f["right"]["g2"] - 0.2, yt["g2"] - 0.15, gx2 + 0.2, yt["g2"] + 0.15)
        d.via("m2", "m3", gx2 - 0.1, yt["g2"] - 0.1, gx2 + 0.1, yt["g2"] + 0.1)
        en = {"a": ("en_sa", "en_sa_b"), "b": ("en_sb", "en_sb_b")}[seg]
        for key, net in (("en", en[0]), ("en_b", en[1]), ("vbn", "vbn"), ("vcas", "vcas")):
            lx = LINES[net]
            d.box("m3", lx - 0.2, yt[key] - 0.15, f["left"][key] + 0.2, yt[key] + 0.15)
            d.via("m2", "m3", lx - 0.1, yt[key] - 0.1, lx + 0.1, yt[key] + 0.1)
        xp, yp = f["vdd_pa"]
        lx = LINES["vdd_pa"]
        d.box("m3", lx - 0.2, yp - 0.15, xp + 0.2, yp + 0.15)
        d.via("m2", "m3", lx - 0.1, yp - 0.1, lx + 0.1, yp + 0.1)
        xs, ys = f["vss"]
        d.via("m1", "m4", SX - 7.3, ys - 0.2, SX - 6.7, ys + 0.2)
        d.box("m1", xs - 0.5, ys - 0.3, SX - 6.7, ys + 0.3)
        d.box("m4", SX - 7.5, min(ys, SY) - 0.4, SX - 6.5, max(ys, SY) + 0.4)
    d.box("m4", SX - 8.0, SY - 2.6, SX, SY + 4.6)

    # enable and bias lines, from the channel up to the feeds
    top_line = feeds["a"]["tracks"]["vcas"] + 0.2
    for net, lx in LINES.items():
        if net in tracks:
            to_consumer(net, lx, top_line)
        elif net == "vdd_pa":
            d.box("m2", lx - 0.3, rail_pa + 0.2, lx + 0.3, top_line)
            d.via("m2", "m3", lx - 0.1, rail_pa + 0.4, lx + 0.1, rail_pa + 0.6)
        else:
            d.box("m2", lx - 0.16, feeds["b"]["tracks"][net] - 0.2, lx + 0.16, top_line)
            labels.append(("m2", (lx, feeds["b"]["tracks"][net] + 2.0), net))

    # coupling and cascode-gate MIMs: A above the stage, B below
    rfd, bridges = {}, {}
    w1 = m1a[1]
    for seg, sign in (("a", 1), ("b", -1)):
        cc = SEGMENT[seg]["XCc"]["w"]
        cg = SEGMENT[seg]["XCg"]["w"]
        y_cc = SY + 23.0 if sign > 0 else SY - 23.0 - snap(cc, 0.01)
        y_cg = SY + 23.0 if sign > 0 else SY - 23.0 - snap(cg, 0.01)
        c1 = d.mim(SX, y_cc, cc, cc)
        c2 = d.mim(SX + 43.0, y_cg, cg, cg)
        g1 = g["g1_A"] if sign > 0 else g["g1_B"]
        g2 = g["g2_A"] if sign > 0 else g["g2_B"]

        # g1 and g2 reach their feed tracks on m2; the MIMs join the straps
        yt = feeds[seg]["tracks"]
        d.box("m2", g1[0] - 0.16, min(g1[1], yt["g1"]), g1[0] + 0.16, max(g1[1], yt["g1"]))
        d.box("m2", g2[0] - 0.16, min(g2[1], yt["g2"]), g2[0] + 0.16, max(g2[1], yt["g2"]))

        # Cc top plate down to the g1 strap on an m4 strip, left of the M2 rows
        strap1 = st["straps"]["g1_A" if sign > 0 else "g1_B"]
        inner = strap1[1] if sign > 0 else strap1[3]
        pad = (inner, inner + sign * 2.8)
        d.box("m3", SX + 0.5, min(pad), SX + 3.4, max(pad))

        # the strap starts at its segment's first finger, which in grouped
        # rows can lie past the pad, so the pad runs along the strap to it
        if strap1[0] > SX + 2.4:
            d.box("m3", SX + 0.5, strap1[1], strap1[0] + 1.0, strap1[3])
        m4_start = SY + (w1 + 0.4 if sign > 0 else -0.4)
        m4_end = y_cc + 1.2 if sign > 0 else y_cc + cc - 1.2
        d.box("m4", SX + 0.5, min(m4_start, m4_end), SX + 3.4, max(m4_start, m4_end))
        d.cut_array("via3", SX + 0.8, min(m4_start, pad[1]) + 0.1, SX + 3.1,
                    max(m4_start, pad[1]) - 0.1, pitch=0.4)

        # Cg top plate to the g2 strap on m5 bridges across the drain bus
        strap2 = st["straps"]["g2_A" if sign > 0 else "g2_B"]
        ys = (strap2[1] + strap2[3]) / 2
        yl = SY + 21.6 if sign > 0 else SY - 21.6
        plate = c2["top"]
        x_lo = max(strap2[0], plate[0]) + 1.5
        x_hi = min(strap2[2], plate[2]) - 1.5
        count = max(2, int((x_hi - x_lo) / 20.0) + 1)
        bridges[seg] = []
        for k in range(count):
            xb = snap(x_lo + k * (x_hi - x_lo) / (count - 1))
            d.via("m3", "m5", xb - 0.4, ys - 0.4, xb + 0.4, ys + 0.4)
            d.via("m4", "m5", xb - 0.4, yl - 0.4, xb + 0.4, yl + 0.4)
            d.box("m5", xb - 0.8, min(ys, yl) - 0.8, xb + 0.8, max(ys, yl) + 0.8)
            edge = plate[1] + 1.0 if sign > 0 else plate[3] - 1.0
            d.box("m4", xb - 0.59, yl - sign * 0.59, xb + 0.59, edge)
            bridges[seg].append(xb)
        bridges[seg + "_y"] = (min(ys, yl) - 0.8, max(ys, yl) + 0.8)

        # Cg bottom plate to vss through the stage's vss plate
        yv = y_cg + cg / 2
        d.box("m3", SX + 43.0 + cg, yv - 2.0, SX + strap_x + 10.0, yv + 2.0)
        d.via("m3", "m4", SX + strap_x + 7.0, yv - 1.6, SX + strap_x + 9.6, yv + 1.6)
        d.box("m4", SX + strap_x + 6.8, min(yv, SY) - 2.0, SX + strap_x + 10.0, max(yv, SY) + 2.0)

        # Cc bottom plate is rfd, out to the left on m3 then m4
        yr = y_cc + cc - 3.0 if sign > 0 else y_cc + 3.0
        d.box("m3", SX - 1.0, yr - 1.0, SX, yr + 1.0)
        d.box("m3", SX - 1.0, yr - 1.0, SX - 0.5, yr + 1.0)
        d.via("m3", "m4", SX - 10.0, yr - 0.6, SX - 8.8, yr + 0.6)
        d.box("m3", SX - 10.2, yr - 1.0, SX, yr + 1.0)
        rfd[seg] = (SX - 9.4, yr)
    rfd_x = SX - 9.4
    d.box("m4", rfd_x - 1.0, rfd["b"][1] - 1.0, rfd_x + 1.0, rfd["a"][1] + 1.0)

    # ------------------------------------------------------------------------
    # Banks, Cblk and Rdc
    # ------------------------------------------------------------------------

    x = BANK_X
    banks = {}
    for name in ("Xdb0", "Xdb1", "Xdb2", "Xpb0", "Xpb1"):
        s = CORE[name]
        c = CAPSW[name]
        rm_l = c["XRm"]["l"] if "XRm" in c else None
        pins = capsw(d, x, BANK_Y, s["side"], s["nfs"], c["XMs"]["l"], c["XRb"]["l"], rm_l)
        banks[name] = pins
        en, en_b = s["nodes"][1:3]
        to_consumer(en, pins["en_pa"][0], pins["en_pa"][1] + 0.5)
        to_consumer(en_b, pins["en_pa_b"][0], pins["en_pa_b"][1] + 0.5)
        vx1, vy1, vx2, vy2 = pins["vss"]
        d.via("m2", "m5", vx1 + 0.4, vy1 - 1.6, vx2 + 1.2, vy1 + 1.4)
        d.box("m5", vx1, SPINE[0], vx2 + 1.6, max(vy1 + 1.8, vy2))
        x += pins["width"] + 3.0
        if name == "Xdb2":
            x += 4.0

    # Cblk over the drain bank, tops joined on m4
    drain_banks = [banks[n] for n in ("Xdb0", "Xdb1", "Xdb2")]
    cb_y = max(b["top"][3] for b in drain_banks) + 6.0
    cb_w = CORE["XCblk"]["w"]
    cblk = d.mim(BANK_X, cb_y, cb_w, CORE["XCblk"]["l"])
    for b in drain_banks:
        cx = (b["top"][0] + b["top"][2]) / 2
        d.box("m4", cx - 1.5, b["top"][3] - 1.0, cx + 1.5, cb_y + 1.0)
    labels.append(("m4", (BANK_X + cb_w / 2, cb_y + cb_w / 2), "dtune"))
    d.box("m3", BANK_X - 0.2, cb_y + cb_w, BANK_X + 10.0, cb_y + cb_w + 3.0)
    labels.append(("m3", (BANK_X + 5.0, cb_y + cb_w + 2.0), "coil"))

    # port bank tops joined on m4 above them
    port_banks = [banks[n] for n in ("Xpb0", "Xpb1")]
    ry = max(b["top"][3] for b in port_banks) + 3.0
    for b in port_banks:
        cx = (b["top"][0] + b["top"][2]) / 2
        d.box("m4", cx - 1.5, b["top"][3] - 1.0, cx + 1.5, ry + 1.0)
    px1 = min(b["top"][0] for b in port_banks)
    px2 = x + 2.0
    d.box("m4", px1, ry - 1.0, px2, ry + 1.0)
    labels.append(("m4", (px1 + 2.0, ry), "rf_out"))

    # Rdc from rf_out to vss, right of the port bank
    rx = x + 0.5
    ry0 = BANK_Y + 6.0
    lower, upper = d.res_hpo(rx, ry0, 0.35, CORE["XRdc"]["l"])
    d.via("m1", "m4", rx + 0.075, upper[3] - 1.4, rx + 0.275, upper[3] - 0.4)
    d.box("m4", rx - 0.2, upper[3] - 0.8, rx + 0.55, ry)
    d.via("m1", "m5", rx - 0.5, lower[1] - 2.6, rx + 0.85, lower[1] - 1.4)
    d.box("m1", rx + 0.05, lower[1] - 2.6, rx + 0.3, lower[1] + 0.5)
    d.box("m5", rx - 0.6, SPINE[0], rx + 1.0, lower[1] - 1.2)
    d.box("m5", banks["Xpb1"]["vss"][2], SPINE[0], rx + 1.0, max(lower[1] - 1.0, BANK_Y + 2.8))
    d.tap(rx - 0.5, ry0 - 6.0 + 0.2, rx + 0.85, ry0 - 6.0 + 0.8, "p")

    # ------------------------------------------------------------------------
    # Pre-driver
    # ------------------------------------------------------------------------

    pre = predriver(d, 4.0, SPINE[1] + 8.0, PREDRIVER)
    d.box("m4", pre["out"][0], rfd["a"][1] - 1.0, rfd_x + 1.0, rfd["a"][1] + 1.0)
    d.box("m4", pre["out"][0] - 1.0, pre["out"][1] - 1.0, pre["out"][0] + 1.0, rfd["a"][1] + 1.0)
    for net in ("rf_in", "ipd", "bias_en", "vdd"):
        labels.append((pre[net][0], pre[net][1], net))
    labels.append(("m3", (row_end - 2.0, rail_dd + 0.5), "vdd"))
    xs, ys = pre["vss"]
    d.box("m5", xs - 1.0, SPINE[0], xs + 1.0, ys)

    # pre-driver source rail widened and stacked to m5 along its length; the
    # gap at x 20 to 28 keeps the m4 pads off the vdd riser
    rail = ys - 0.3
    d.box("m1", xs - 63.5, rail - 1.2, xs + 1.0, rail + 0.6)
    for x0 in (2.0, 6.0, 10.0, 14.0, 18.0, 28.0, 32.0, 36.0, 40.0, 44.0, 48.0, 52.0, 56.0):
        d.via("m1", "m5", x0, rail - 1.1, x0 + 2.4, rail + 0.4)
    d.box("m5", 1.0, SPINE[0], xs + 1.5, rail + 0.9)

    # ------------------------------------------------------------------------
    # vss spine on m5, over the channel
    # ------------------------------------------------------------------------

    right = max(x, px2 + 4.0)
    d.box("m5", 0.0, SPINE[0], right, SPINE[1])
    d.box("m5", 0.0, SPINE[1], right, BANK_Y - 1.0)

    # m4 under the spine, open at the vdd riser and clear of Cg of segment B
    riser = pre["vdd_rail"][0]
    for x1, x2 in ((0.0, riser - 2.5), (riser + 2.5, right)):
        d.box("m4", x1, SPINE[0], x2, BANK_Y - 3.4)
        d.cut_array("via4", x1 + 0.4, SPINE[0] + 0.4, x2 - 0.4, BANK_Y - 3.8, pitch=1.6)

    # M1 source plate to the spine on an m5 sheet over segment B
    d.cut_array("via4", SX + 0.4, SY + 0.19, SX + st["length"] + 2.2, SY + w1 - 0.19, pitch=1.6)
    # the sheet has a slot over segment B's drain bus, crossed by three
    # ribs, and a hole around each g2 bridge
    sheet = db.Region(db.DBox(SX, SPINE[0], SX + strap_x - 7.0, SY + w1).to_itype(layout.dbu))
    bus = (SY + st["bus_b"][0] - 1.5, SY + st["bus_b"][1] + 1.5)
    cuts = [(SX + st["bus_x"] - 2.0, bus[0], SX + strap_x, bus[1])]
    for xb in bridges["b"]:
        cuts.append((xb - 2.4, bridges["b_y"][0] - 1.6, xb + 2.4, bridges["b_y"][1] + 1.6))
    for box in cuts:
        sheet -= db.Region(db.DBox(*box).to_itype(layout.dbu))
    for xr in (SX + st["bus_x"] + 6.0, (bridges["b"][0] + bridges["b"][-1]) / 2, SX + strap_x - 20.0):
        sheet += db.Region(db.DBox(xr - 3.0, bus[0] - 0.1, xr + 3.0, bus[1] + 0.1).to_itype(layout.dbu))
    top.shapes(d.index["m5"]).insert(sheet.merged())
    d.via("m1", "m5", row_end - 3.0, 0.1, row_end - 0.4, 0.9)
    d.box("m1", 0.0, 0.0, row_end, 1.0)
    d.box("m5", row_end - 3.0, 0.0, row_end, SPINE[1])
    vp = st["vss_plate"]
    d.via("m4", "m5", vp[2] - 4.0, vp[1] + 0.3, vp[2] - 0.5, vp[3] - 0.3)
    d.box("m5", vp[2] - 4.0, SPINE[0], vp[2] - 0.5, vp[3])
    vss_x = SX + (strap_x - 7.0) / 2
    labels.append(("m5", (vss_x, (SPINE[0] + SPINE[1]) / 2), "vss"))
    vx, vy = pre["vdd_rail"]
    d.box("m4", vx - 1.0, rail_dd, vx + 1.0, vy + 1.4)
    d.cut_array("via3", vx - 0.9, rail_dd + 0.2, vx + 0.9, rail_dd + 0.8, pitch=0.5)

    # ------------------------------------------------------------------------
    # Port labels, on metal in the top cell
    # ------------------------------------------------------------------------

    for metal, (lx, ly), text in labels:
        d.box(metal, lx - 0.15, ly - 0.15, lx + 0.15, ly + 0.15)
        d.label(metal, lx, ly, text)

    path_resistances(st, strap_x, m1a, m1b, banks, vss_x)

    out = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else OUT
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    bbox = top.dbbox()
    print(f"dievra_core: {bbox.width():.1f} x {bbox.height():.1f} um, "
          f"{bbox.width() * bbox.height() / 1e6:.4f} mm2, written to {out}")


if __name__ == "__main__":
    main()
