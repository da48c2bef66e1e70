import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "met1pin": (68, 16),
}

CONTACT = 0.17
COLUMN = 0.29
TRACK = 0.5

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("malsen_ota")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

# x of each net's met1 trunk left of the rows, and the y span that it must reach
trunk_x = {}
trunk_span = {}


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def centred(start, stop, size, pitch, margin):
    count = max(1, int((stop - start - 2 * margin - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - ((count - 1) * pitch + size) / 2
    return [round(first + k * pitch, 3) for k in range(count)]


def via1(x, y):
    box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def track(net, y, x_end):
    # met2 track from the net's trunk to the end of its row
    x0 = trunk_x[net] - 0.25
    box("met2", x0, y - TRACK / 2, x_end, y + TRACK / 2)
    via1(trunk_x[net], y)
    low, high = trunk_span.get(net, (y, y))
    trunk_span[net] = (min(low, y), max(high, y))


def at_least(low, high, length):
    # a span grown about its middle to a minimum length
    if high - low >= length:
        return low, high
    middle = (low + high) / 2
    return middle - length / 2, middle + length / 2


def contact_column(x0, y0, y1):
    # licons, li and mcons up a 0.29 wide diff column, returning the met1 span they need
    licons = centred(y0, y1, CONTACT, 0.34, 0.06)
    for y in licons:
        box("licon", x0 + 0.06, y, x0 + 0.23, y + CONTACT)
    li_low, li_high = at_least(licons[0] - 0.08, licons[-1] + CONTACT + 0.08, 0.35)
    box("li", x0 + 0.06, li_low, x0 + 0.23, li_high)
    mcons = centred(li_low, li_high, CONTACT, 0.36, 0.0)
    for y in mcons:
        box("mcon", x0 + 0.06, y, x0 + 0.23, y + CONTACT)
    return at_least(mcons[0] - 0.06, mcons[-1] + CONTACT + 0.06, 0.35)


def contact_strip(x0, y0, x1, y1):
    # licons, li and mcons along a tap or a gate bar, returning the met1 span they need
    xs = centred(x0, x1, CONTACT, 0.34, 0.08)
    ym = (y0 + y1) / 2
    for x in xs:
        box("licon", x, ym - 0.085, x + CONTACT, ym + 0.085)
    li_x0, li_x1 = xs[0] - 0.08, xs[-1] + CONTACT + 0.08
    box("li", li_x0, ym - 0.165, li_x1, ym + 0.165)
    ms = centred(li_x0, li_x1, CONTACT, 0.36, 0.0)
    for x in ms:
        box("mcon", x, ym - 0.085, x + CONTACT, ym + 0.085)
    return ms[0] - 0.06, ms[-1] + CONTACT + 0.06


def mos_row(kind, x0, y0, w, l, columns, gates, tracks, gate_tracks=(), ties=()):
    """One diffusion of fingers between contacted columns.

    columns holds the net of each column and gates the (net, side) of each finger. Gates
    of one net on one side share a poly bar there. tracks maps a column net to the y of
    its met2 track, gate_tracks lists (side, net, y) for bars that reach a track, and
    ties lists (column, side) for columns joined on met1 to the bar of their own net.
    """
    pitch = l + COLUMN
    x1 = x0 + (len(columns) - 1) * pitch + COLUMN
    box("diff", x0, y0, x1, y0 + w)
    implant = "psdm" if kind.startswith("p") else "nsdm"
    box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    if kind.endswith("lvt"):
        box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + w + 0.18)

    # fingers grouped into runs of one net on each side
    groups = []
    for side in ("top", "bottom"):
        run = None
        for finger, (net, finger_side) in enumerate(gates):
            if finger_side != side:
                continue
            if run and run[1] == net:
                run[3] = finger
            else:
                run = [side, net, finger, finger]
                groups.append(run)

    bar_y = {"top": (y0 + w + 0.35, y0 + w + 0.65), "bottom": (y0 - 0.65, y0 - 0.35)}
    for finger, (net, side) in enumerate(gates):
        gx = x0 + COLUMN + finger * pitch
        low = y0 - (0.65 if side == "bottom" else 0.13)
        high = y0 + w + (0.65 if side == "top" else 0.13)
        box("poly", gx, low, gx + l, high)

    bars = {}
    for side, net, first, last in groups:
        bx0 = x0 + COLUMN + first * pitch
        bx1 = x0 + COLUMN + last * pitch + l
        if bx1 - bx0 < 0.5:
            middle = (bx0 + bx1) / 2
            bx0, bx1 = middle - 0.25, middle + 0.25
        by0, by1 = bar_y[side]
        box("poly", bx0, by0, bx1, by1)
        box("npc", bx0 - 0.02, by0 - 0.035, bx1 + 0.02, by1 + 0.035)
        m0, m1 = contact_strip(bx0, by0, bx1, by1)
        ym = (by0 + by1) / 2
        for column, tie_side in ties:
            if tie_side == side and columns[column] == net and first <= column <= last + 1:
                m0 = min(m0, x0 + column * pitch + 0.015)
                m1 = max(m1, x0 + column * pitch + 0.275)
        if m1 - m0 < 0.5:
            middle = (m0 + m1) / 2
            m0, m1 = middle - 0.25, middle + 0.25
        box("met1", m0, ym - 0.16, m1, ym + 0.16)
        bars[(side, first)] = (m0, m1, ym)
        for want_side, want_net, y in gate_tracks:
            if want_side == side and want_net == net:
                xm = (m0 + m1) / 2
                if abs(y - ym) > 0.01:
                    box("met1", xm - 0.15, min(y, ym) - 0.2, xm + 0.15, max(y, ym) + 0.2)
                via1(xm, y)

    # source and drain columns
    for k, net in enumerate(columns):
        cx = x0 + k * pitch
        low, high = contact_column(cx, y0, y0 + w)
        if net in tracks:
            y = tracks[net]
            low, high = min(low, y - 0.2), max(high, y + 0.2)
            via1(cx + 0.145, y)
        if (k, "top") in ties:
            high = bar_y["top"][0] + 0.15
        if (k, "bottom") in ties:
            low = bar_y["bottom"][1] - 0.15
        box("met1", cx + 0.015, low, cx + 0.275, high)
    return x1, bars


def tap_strip(kind, x0, x1, y, net):
    # tap, contacts and a met2 strip to the supply trunk
    height = 0.41
    box("tap", x0, y, x1, y + height)
    implant = "nsdm" if kind == "n" else "psdm"
    box(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + height + 0.125)
    m0, m1 = contact_strip(x0, y, x1, y + height)
    ym = y + height / 2
    box("met1", m0, ym - 0.16, m1, ym + 0.16)
    for x in centred(m0, m1, 0.15, 1.0, 0.1):
        via1(x + 0.075, ym)
    track(net, ym, m1)


def label(net, x, y):
    box("met1pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(index["met1pin"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


# channel trunks, out farthest from the rows
nets = ["out", "n1", "avss", "avdd", "d1", "tail", "ib", "en_b", "en"]
for k, net in enumerate(nets):
    trunk_x[net] = -9.5 + k * 1.0

# nmos power-down switches and the inverter nmos
y = 0.0
tap_strip("p", 0.0, 24.0, y, "avss")
y = 5.0
width_inverter = 0.5
end, _ = mos_row("n", 0.0, y + 1.0 - width_inverter, width_inverter, 0.15, ["en", "avss"],
                 [("en_b", "top")], {"en": y - 0.8, "avss": y - 1.8}, [("top", "en_b", y + 1.5)])
end, _ = mos_row("n", 2.0, y, 1.0, 0.15, ["n1", "avss", "out"], [("en_b", "top")] * 2,
                 {"n1": y - 2.8, "out": y - 3.8, "avss": y - 1.8},
                 [("top", "en_b", y + 1.5)])
for net, ty in (("en", y - 0.8), ("avss", y - 1.8), ("n1", y - 2.8), ("out", y - 3.8)):
    track(net, ty, end)
track("en_b", y + 1.5, end)

# mirror load, interdigitated with a dummy at each end
# every dummy has its gate on its own diffusion net, not on the well. Both of its sides
# are one net, so it carries no current either way, and LVS drops a device only when
# drain, gate and source share a net.
y = 8.0
mirror = ["d1", "d1", "avss", "n1", "avss", "d1", "d1"]
mirror_gates = [("d1", "bottom")] + [("d1", "top")] * 4 + [("d1", "bottom")]
end, _ = mos_row("nlvt", 0.0, y, 6.0, 3.0, mirror, mirror_gates,
                 {"d1": y + 1.0, "avss": y + 3.0, "n1": y + 5.0},
                 ties=((1, "top"), (5, "top"), (0, "bottom"), (6, "bottom")))
for net, ty in (("d1", y + 1.0), ("avss", y + 3.0), ("n1", y + 5.0)):
    track(net, ty, end)

tap_strip("p", 0.0, 24.0, 15.6, "avss")

# second stage nmos
y = 17.5
columns = ["avss", "out"] * 4 + ["avss"]
end, _ = mos_row("nlvt", 0.0, y, 8.0, 1.0, columns, [("n1", "top")] * 8,
                 {"avss": y + 1.5, "out": y + 5.0}, [("top", "n1", y + 8.5)])
n1_gate_y = y + 8.5
for net, ty in (("avss", y + 1.5), ("out", y + 5.0)):
    track(net, ty, end)

tap_strip("p", 0.0, 24.0, 27.0, "avss")

# n-well from here up, every pmos on avdd
nwell_bottom = 28.5

tap_strip("n", 0.0, 52.0, 29.5, "avdd")

# input pair, A A B B B B A A A A B B B B A A between dummies
y = 31.5
order = "AABBBBAAAABBBBAA"
pair = ["tail", "tail"]
pair_gates = [("tail", "bottom")]
for k, device in enumerate(order):
    drain = "d1" if device == "A" else "n1"
    pair.append(drain if k % 2 == 0 else "tail")
    pair_gates.append(("inn", "top") if device == "A" else ("inp", "bottom"))
pair.append("tail")
pair_gates.append(("tail", "bottom"))
end, bars = mos_row("plvt", 0.0, y, 9.0, 2.5, pair, pair_gates,
                    {"tail": y + 1.5, "d1": y + 4.5, "n1": y + 7.5},
                    ties=((0, "bottom"), (len(pair) - 1, "bottom")))
for net, ty in (("tail", y + 1.5), ("d1", y + 4.5), ("n1", y + 7.5)):
    track(net, ty, end)
for (side, first), (m0, m1, ym) in bars.items():
    if first == 1:
        label("inn", (m0 + m1) / 2, ym)
    if first == 3:
        label("inp", (m0 + m1) / 2, ym)

tap_strip("n", 0.0, 52.0, 42.0, "avdd")

# second-stage load, two rows of 14 fingers
for y in (43.5, 47.0):
    columns = ["avdd", "out"] * 7 + ["avdd"]
    end, _ = mos_row("p", 0.0, y, 2.0, 2.0, columns, [("ib", "top")] * 14,
                     {"avdd": y + 0.5, "out": y + 1.5}, [("top", "ib", y + 2.5)])
    for net, ty in (("avdd", y + 0.5), ("out", y + 1.5), ("ib", y + 2.5)):
        track(net, ty, end)

tap_strip("n", 0.0, 52.0, 50.6, "avdd")

# bias diode and tail source, the same finger as the load
y = 52.0
diode_columns = ["ib", "avdd"] * 3
end, _ = mos_row("p", 0.0, y, 2.0, 2.0, diode_columns, [("ib", "top")] * 5,
                 {"avdd": y + 0.5}, [("top", "ib", y + 2.5)],
                 ties=((0, "top"), (2, "top"), (4, "top")))
tail_columns = ["avdd", "tail"] * 3 + ["avdd"]
end, _ = mos_row("p", end + 1.0, y, 2.0, 2.0, tail_columns, [("ib", "top")] * 6,
                 {"avdd": y + 0.5, "tail": y + 1.5}, [("top", "ib", y + 2.5)])
for net, ty in (("avdd", y + 0.5), ("tail", y + 1.5), ("ib", y + 2.5)):
    track(net, ty, end)

# pmos power-down switch and the inverter pmos
y = 58.5
end, _ = mos_row("p", 0.0, y, 1.0, 0.15, ["en", "avdd"], [("en_b", "top")],
                 {"en": y - 0.8, "avdd": y - 1.8}, [("top", "en_b", y + 1.5)])
end, _ = mos_row("p", 2.0, y, 1.0, 0.15, ["ib", "avdd"], [("en", "top")],
                 {"ib": y - 2.8, "avdd": y - 1.8}, [("top", "en", y + 2.5)])
for net, ty in (("en", y - 0.8), ("avdd", y - 1.8), ("ib", y - 2.8), ("en_b", y + 1.5),
                ("en", y + 2.5)):
    track(net, ty, end)

tap_strip("n", 0.0, 24.0, 62.0, "avdd")
box("nwell", -0.4, nwell_bottom, 52.6, 63.0)

# rz beside the second stage, one res_high_po body between two contacted heads
rz_length = 5.7
head = 2.08
rz_x0, rz_y = 12.0, 23.5
rz_x1 = rz_x0 + 2 * head + rz_length
box("poly", rz_x0, rz_y - 0.5, rz_x1, rz_y + 0.5)
box("polyres", rz_x0 + head, rz_y - 0.5, rz_x1 - head, rz_y + 0.5)
for layer, margin in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.095)):
    box(layer, rz_x0 - margin, rz_y - 0.5 - margin, rz_x1 + margin, rz_y + 0.5 + margin)
head_centre = {}
for name, start in (("n1", rz_x0 + 0.08), ("nz", rz_x1 - head)):
    box("licon", start, rz_y - 0.095, start + 2.0, rz_y + 0.095)
    box("li", start, rz_y - 0.175, start + 2.0, rz_y + 0.175)
    mcons = centred(start, start + 2.0, CONTACT, 0.36, 0.2)
    for x in mcons:
        box("mcon", x, rz_y - 0.085, x + CONTACT, rz_y + 0.085)
    box("met1", mcons[0] - 0.06, rz_y - 0.16, mcons[-1] + CONTACT + 0.06, rz_y + 0.16)
    head_centre[name] = start + 1.0

# n1 head up to the gate track of the second stage
x = head_centre["n1"]
box("met1", x - 0.15, rz_y, x + 0.15, n1_gate_y + 0.25)
via1(x, n1_gate_y)
track("n1", n1_gate_y, x + 0.3)

# cc, one cap_mim_m3_1 with its met3 bottom plate on out and its capm top plate on nz
side = 27.2
cap_x0, cap_y0 = 25.0, 0.5
cap_x1, cap_y1 = cap_x0 + side, cap_y0 + side
box("capm", cap_x0, cap_y0, cap_x1, cap_y1)
box("met3", cap_x0 - 0.5, cap_y0 - 0.5, cap_x1 + 0.5, cap_y1 + 0.5)
box("met4", cap_x0 + 0.3, cap_y0 + 0.3, cap_x1 - 0.3, cap_y1 - 0.3)
for x in centred(cap_x0, cap_x1, 0.2, 1.0, 0.5):
    for y in centred(cap_y0, cap_y1, 0.2, 1.0, 0.5):
        box("via3", x, y, x + 0.2, y + 0.2)

# bottom plate to the out trunk on met3, which nothing else uses under the rows
out_y = 3.0
x = trunk_x["out"]
box("met3", x - 0.4, out_y - 0.3, cap_x0 - 0.5, out_y + 0.3)
box("via2", x - 0.1, out_y - 0.1, x + 0.1, out_y + 0.1)
box("met2", x - 0.25, out_y - 0.25, x + 0.25, out_y + 0.85)
via1(x, out_y + 0.6)

# nz head up to the top plate, with the via stack 1.2 um or more clear of the bottom plate
x = head_centre["nz"]
via1(x - 0.45, rz_y)
box("met2", x - 0.7, rz_y - 0.25, x + 0.15, rz_y + 0.25)
box("via2", x - 0.2, rz_y - 0.1, x, rz_y + 0.1)
box("met3", x - 0.4, rz_y - 0.3, x + 0.7, rz_y + 0.3)
box("via3", x + 0.2, rz_y - 0.1, x + 0.4, rz_y + 0.1)
box("met4", x - 0.2, rz_y - 0.3, cap_x0 + 1.0, rz_y + 0.3)

# trunks and ports
for net, (low, high) in trunk_span.items():
    x = trunk_x[net]
    box("met1", x - 0.2, low - 0.25, x + 0.2, high + 0.25)
for net in ("avdd", "avss", "out", "ib", "en_b"):
    low, high = trunk_span[net]
    label(net, trunk_x[net], (low + high) / 2)

os.makedirs(os.path.dirname(sys.argv[1]), exist_ok=True)
layout.write(sys.argv[1])
