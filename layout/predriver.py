# ----------------------------------------------------------------------------
# predriver.py               pre-driver block of the drawn core
# ----------------------------------------------------------------------------

from blocks import strip_via


def predriver(d, ox, oy, size):
    """dievra_predriver at (ox, oy): M1 row, Mh row, Md beside Ml, Rf, Cin."""
    d.at(ox, oy)

    def fingers(name):
        s = size[name]
        nf = int(s.get("nf", 1))
        return nf, s["w"] / nf, s["l"]

    # gain stage M1, sources to the tap strip, drains up to the out bus
    nf, w, l = fingers("XM1")
    m1 = d.mos(0.0, 2.0, "n", w, l, "T" * nf)
    for i, x in enumerate(m1["strips"]):
        if i % 2 == 0:
            d.box("m1", x - 0.145, 0.3, x + 0.145, 2.3)
        else:
            strip_via(d, x, 2.3, 2.0 + w - 0.3, "m2")
            d.box("m2", x - 0.13, 2.3, x + 0.13, 9.0)
            d.box("m2", x - 0.14, 8.5, x + 0.14, 9.0)
            d.box("via2", x - 0.1, 8.65, x + 0.1, 8.85)
    d.tap(-2.5, 0.0, 58.5, 0.6, "p")
    d.box("m1", -3.0, 0.0, 61.5, 0.6)
    out_bus = (8.0, 9.5)
    d.box("m3", 0.0, out_bus[0], 41.5, out_bus[1])

    # header Mh, gate bar below, sources to the vdd bus
    y_h = 14.0
    nf, w, l = fingers("XMh")
    mh = d.mos(0.0, y_h, "p", w, l, "B" * nf)
    vdd_bus = (11.0, 12.4)
    for i, x in enumerate(mh["strips"]):
        if i % 2 == 0:
            strip_via(d, x, y_h + 0.3, y_h + w - 0.3, "m2")
            d.box("m2", x - 0.13, vdd_bus[0] + 0.3, x + 0.13, y_h + w - 0.3)
            d.box("m2", x - 0.14, vdd_bus[0] + 0.3, x + 0.14, vdd_bus[0] + 0.9)
            d.box("via2", x - 0.1, vdd_bus[0] + 0.5, x + 0.1, vdd_bus[0] + 0.7)
        else:
            d.box("m1", x - 0.145, y_h + w - 0.3, x + 0.145, 21.0)
    d.box("m3", -2.0, vdd_bus[0], 39.5, vdd_bus[1])

    # Md beside Ml: one row, strip 0 is ipd, odd strips vdd_sw, even out
    y_l = 24.0
    nl, wl, ll = fingers("XMl")
    md = size["XMd"]
    if abs(md["w"] / int(md.get("nf", 1)) - wl) > 1e-6:
        raise SystemExit("predriver: Md and Ml need one finger width to share a row")
    row = d.mos(0.0, y_l, "p", wl, ll, "T" * (nl + int(md.get("nf", 1))))
    for i, x in enumerate(row["strips"]):
        if i == 0:
            d.box("m1", x - 0.145, y_l + wl - 0.3, x + 0.145, row["bars"]["T"][3])
        elif i % 2:
            d.box("m1", x - 0.145, 22.0, x + 0.145, y_l + 0.3)
        else:
            strip_via(d, x, y_l + 0.3, y_l + wl - 0.3, "m2")
            d.box("m2", x - 0.13, y_l + 0.3, x + 0.13, 32.0)
            d.box("m2", x - 0.14, 31.5, x + 0.14, 32.0)
            d.box("via2", x - 0.1, 31.65, x + 0.1, 31.85)
    d.box("m1", 0.0, 20.5, max(mh["diff"][2], row["diff"][2]), 22.5)
    d.box("m3", 0.0, 31.0, 41.5, 32.5)

    # out: both buses joined on m4, riser to the segments
    d.box("m4", 40.0, out_bus[0] + 0.1, 41.5, 32.4)
    d.cut_array("via3", 40.2, out_bus[0] + 0.2, 41.3, out_bus[1] - 0.2, pitch=0.5)
    d.cut_array("via3", 40.2, 31.2, 41.3, 32.3, pitch=0.5)
    d.box("m4", 40.0, out_bus[0] + 0.1, 53.0, out_bus[1] - 0.1)
    d.box("m4", 51.0, out_bus[0] + 0.1, 53.0, out_bus[1] - 0.1)

    # well, well tap and vdd
    d.box("nwell", -3.0, 12.0, 42.0, 31.0)
    d.tap(-2.0, 14.0, -1.4, 29.0, "n")
    d.tap(-1.4, 20.0, 39.0, 20.6, "n", metal="li")
    d.box("li", -1.9, 20.04, -1.0, 20.56)
    d.box("m3", -2.0, vdd_bus[0], -1.4, 29.0)
    for y in (15.0, 20.0, 25.0, 28.0):
        d.via("m1", "m3", -1.8, y - 0.1, -1.6, y + 0.1)

    # g: M1 gate bar to Rf and to the Cin bottom plate, the bar strapped on m3
    bx1, by1, bx2, by2 = m1["bars"]["T"]
    gy = (by1 + by2) / 2
    d.box("m1", -5.6, by1, bx2 + 0.8, by2)
    d.via("m1", "m2", -5.4, gy - 0.075, -3.4, gy + 0.075)
    d.box("m3", -5.5, gy - 0.5, bx2, gy + 0.5)
    for x in m1["strips"][0::2]:
        d.via("m1", "m3", x - 0.075, gy - 0.075, x + 0.075, gy + 0.075)
    d.via("m1", "m2", bx2 + 0.5, gy - 0.075, bx2 + 0.65, gy + 0.075)
    lower, upper = d.res_hpo(44.5, 9.0, size["XRf"]["w"], size["XRf"]["l"])
    d.box("m2", bx2 + 0.42, gy - 0.15, 47.66, gy + 0.15)
    d.box("m2", 47.34, gy - 0.15, 47.66, 8.2)
    d.via("m1", "m2", 47.425, 7.8, 47.575, 7.95)
    d.via("m1", "m3", 46.0, 12.5, 46.2, 12.7)
    d.box("m3", 40.0, 12.35, 46.2, 12.85)
    d.cut_array("via3", 40.4, 12.4, 41.1, 12.8, pitch=0.4)

    # Cin: rf_in on top, g below
    cin = d.mim(0.0, 40.0, size["XCin"]["w"], size["XCin"]["l"])
    # riser from the bar to the Cin bottom plate on m2 and m3
    d.box("m2", -5.4, gy - 0.16, -3.4, 45.5)
    d.box("m3", -5.5, gy - 0.5, -2.6, 46.0)
    d.cut_array("via2", -5.3, gy - 0.05, -3.5, 45.3, pitch=0.4)
    d.box("m3", -5.5, 41.0, 0.0, 46.0)

    # enable inverter, right of Rf, in its own vdd well
    c = 57.0
    mi1 = d.mos(c - 0.405, 2.0, "n", size["XMi1"]["w"], size["XMi1"]["l"], "T")
    mi2 = d.mos(c - 0.405, 14.0, "p", size["XMi2"]["w"], size["XMi2"]["l"], "B")
    for m in (mi1, mi2):
        for side in m["bars"]:
            b = m["bars"][side]
            d.box("m1", b[0], b[1], c + 0.75, b[3])
    d.box("m1", c + 0.45, mi1["bars"]["T"][1], c + 0.75, mi2["bars"]["B"][3])
    yn = (mi1["diff"][1] + mi1["diff"][3]) / 2
    yp = (mi2["diff"][1] + mi2["diff"][3]) / 2
    xd = mi1["strips"][1]
    d.via("m1", "m2", xd - 0.075, yn - 0.075, xd + 0.075, yn + 0.075)
    d.via("m1", "m2", xd - 0.075, yp - 0.075, xd + 0.075, yp + 0.075)
    d.box("m2", xd - 0.16, yn, xd + 0.16, yp)
    ybar = (mh["bars"]["B"][1] + mh["bars"]["B"][3]) / 2
    d.via("m2", "m3", xd - 0.1, ybar - 0.1, xd + 0.1, ybar + 0.1)
    hb = mh["bars"]["B"]
    d.box("m1", hb[2] - 0.5, hb[1], 39.5, hb[3])
    d.via("m1", "m3", 39.2, ybar - 0.1, 39.4, ybar + 0.1)
    d.box("m3", 39.1, ybar - 0.15, xd + 0.2, ybar + 0.15)
    xs = mi1["strips"][0]
    d.box("m1", xs - 0.145, 0.3, xs + 0.145, 2.3)
    d.box("m1", xs - 0.145, 14.0 + size["XMi2"]["w"] - 0.3, xs + 0.145, 19.5)
    d.tap(xs - 0.4, 19.0, xs + 0.8, 19.5, "n")
    d.box("nwell", 55.5, 12.5, 59.5, 20.2)
    d.via("m1", "m3", xs - 0.1, 19.15, xs + 0.1, 19.35)
    d.box("m3", -2.0, 19.1, xs + 0.2, 19.4)

    # vdd to the shifter rail, on m4
    d.cut_array("via3", 19.6, vdd_bus[0] + 0.2, 21.4, vdd_bus[1] - 0.2, pitch=0.5)
    d.via("m1", "m5", 59.8, -0.4, 61.2, 1.0)
    d.at(0, 0)
    return {"out": (ox + 52.0, oy + out_bus[1]),
            "rf_in": ("m4", (ox + size["XCin"]["w"] / 2, oy + 40.0 + size["XCin"]["l"] / 2)),
            "ipd": ("m1", (ox + (row["bars"]["T"][0] + row["bars"]["T"][2]) / 2, oy + (row["bars"]["T"][1] + row["bars"]["T"][3]) / 2)),
            "bias_en": ("m1", (ox + c + 0.6, oy + 8.0)),
            "vdd": ("m3", (ox + 10.0, oy + (vdd_bus[0] + vdd_bus[1]) / 2)),
            "vss": (ox + 60.5, oy + 0.3),
            "vdd_rail": (ox + 20.5, oy + vdd_bus[0])}
