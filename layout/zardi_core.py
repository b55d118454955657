import pya

C_UNIT = 16.4  # integration capacitor unit side, um
CAP_PITCH = C_UNIT + 2.0  # row pitch of the array

GRID = 0.005
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
          "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
          "tv2": (133, 0), "tm2": (134, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIAS = {"m1": ("v1", 0.19), "m2": ("v2", 0.19), "m3": ("v3", 0.19), "m4": ("v4", 0.19),
        "m5": ("tv1", 0.42), "tm1": ("tv2", 0.9)}
PAD = {"m1": 0.4, "m2": 0.4, "m3": 0.4, "m4": 0.4, "m5": 0.8, "tm1": 2.0, "tm2": 2.0}
SPACE = {"m2": 0.3, "m3": 0.3, "m4": 0.3, "m5": 0.6, "tm1": 1.7, "tm2": 2.0}

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("zardi_core")
L = {name: ly.layer(*number) for name, number in LAYERS.items()}
mirror = False   # draw the left half as the mirror image of the right
drawn = {layer: [] for layer in SPACE}
tracks = []      # (net, layer, y, x1, x2) of every horizontal wire


def g(value):
    return round(value / GRID) * GRID


def flip_x(x):
    return -x if mirror else x


def box(layer, x1, y1, x2, y2):
    x1, x2 = flip_x(x1), flip_x(x2)
    top.shapes(L[layer]).insert(pya.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def metal(layer, net, x1, y1, x2, y2):
    """A metal shape of a net; a shape of another net too close to it stops the script."""
    box(layer, x1, y1, x2, y2)
    if layer in drawn:
        x1, x2 = sorted((flip_x(x1), flip_x(x2)))
        shape = pya.DBox(x1, min(y1, y2), x2, max(y1, y2))
        for other, old in drawn[layer]:
            if other != net and shape.enlarged(SPACE[layer] - 0.001, SPACE[layer] - 0.001).overlaps(old):
                raise RuntimeError(f"{net} and {other} meet on {layer} at {shape}")
        drawn[layer].append((net, shape))


def label(layer, net, x, y):
    top.shapes(ly.layer(LAYERS[layer][0], 25)).insert(pya.DText(net, g(flip_x(x)), g(y)))


placed_via1 = []


def via(layer, x, y):
    name, size = VIAS[layer]
    if layer == "m1":
        placed_via1.append((g(flip_x(x)), g(y)))
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(net, x, y, low, high):
    for layer in METALS[METALS.index(low):METALS.index(high) + 1]:
        half = PAD[layer] / 2
        metal(layer, net, x - half, y - half, x + half, y + half)
        if layer != high:
            via(layer, x, y)


def hwire(layer, net, y, x1, x2, width=0.3):
    metal(layer, net, x1, y - width / 2, x2, y + width / 2)
    lo, hi = sorted((flip_x(x1), flip_x(x2)))
    tracks.append((net, layer, g(y), lo, hi))


def vwire(layer, net, x, y1, y2, width=0.3):
    metal(layer, net, x - width / 2, y1, x + width / 2, y2)


def drop(net, x, low=-1e9, high=1e9):
    """An M3 line at x joining every M2 track and M4 rail of the net that it crosses."""
    real = flip_x(x)
    ys = [(y, layer) for n, layer, y, lo, hi in tracks
          if n == net and layer in ("m2", "m4") and lo + 0.2 <= real <= hi - 0.2 and low <= y <= high]
    if len(ys) < 2:
        raise RuntimeError(f"drop {net} at {x} meets {len(ys)} wires")
    for y, layer in ys:
        via("m2" if layer == "m2" else "m3", x, y)
    vwire("m3", net, x, min(ys)[0] - 0.2, max(ys)[0] + 0.2)


def place(kind, params, x, y, rotation=0, turned=False, cell=None):
    cell = cell or ly.create_cell(kind, "SG13_dev", params)
    local = pya.DCplxTrans(1, rotation, turned, x, y)
    real = pya.DCplxTrans(1, 180, True, 0, 0) * local if mirror else local
    top.insert(pya.DCellInstArray(cell.cell_index(), real))
    return cell, local


def parts(cell, local, layer):
    region = pya.Region(cell.begin_shapes_rec(L[layer]))
    return [local * polygon.bbox().to_dtype(ly.dbu) for polygon in region.each_merged()]


# DEVICE ROWS
def row(x, y, units, sd, gates, span=None, tap=None, well=False, gap=0.8):
    """Units left to right with active bottoms at y; S and D tracks below, gate tracks above.
    A unit is (kind, w, l, ng, s, g, d) with an optional flag that mirrors it in place."""
    placed, left = [], x
    for unit in units:
        kind, w, l, ng, s, gate, d = unit[:7]
        turned = len(unit) > 7 and unit[7]
        cell = ly.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
        width = pya.Region(cell.begin_shapes_rec(L["activ"])).bbox().to_dtype(ly.dbu).width()
        cell, local = place(kind, None, left + width if turned else left, y, 180 if turned else 0, turned, cell)
        act = parts(cell, local, "activ")
        act = pya.DBox(min(b.left for b in act), min(b.bottom for b in act), max(b.right for b in act), max(b.top for b in act))
        local_stripes = sorted(pya.Region(cell.begin_shapes_rec(L["m1"])).each_merged(), key=lambda p: p.bbox().left)
        stripes = [local * p.bbox().to_dtype(ly.dbu) for p in local_stripes if p.bbox().height() * ly.dbu > act.height() * 0.9]
        fingers = parts(cell, local, "poly")
        placed.append((act, stripes, min(b.left for b in fingers), max(b.right for b in fingers), s, gate, d))
        left += width + gap
    x1, x2 = span if span else (x - 0.3, left - gap + 0.3)
    levels_y = [g(y - 0.55 - 0.7 * i) for i in range(len(sd))]
    top_y = max(p[0].top for p in placed)
    gates_y = [g(top_y + 0.9 + 0.7 * i) for i in range(len(gates))]

    def segments(level):
        return [(level, x1, x2)] if isinstance(level, str) else level

    def level_of(levels, ys, net, at):
        for level, level_y in zip(levels, ys):
            for n, a, b in segments(level):
                if n == net and a + 0.2 <= at <= b - 0.2:
                    return level_y
        raise RuntimeError(f"no track for {net} at {at}")

    for levels, ys in ((sd, levels_y), (gates, gates_y)):
        for level, level_y in zip(levels, ys):
            for n, a, b in segments(level):
                hwire("m2", n, level_y, a, b)

    for act, stripes, p1, p2, s, gate, d in placed:
        bar = act.top + 0.15
        box("poly", p1, bar, p2, bar + 0.35)
        count = int((p2 - p1 - 0.14 + 0.2) / 0.36)
        start = g((p1 + p2) / 2 - (count * 0.36 - 0.2) / 2)
        for i in range(count):
            box("cont", start + 0.36 * i, bar + 0.105, start + 0.36 * i + 0.16, bar + 0.265)
        dummy = s == gate == d
        box("m1", act.left if dummy else p1, bar + 0.055, act.right if dummy else p2, bar + 0.315)
        for i, stripe in enumerate(stripes):
            net = s if i % 2 == 0 else d
            cx = g(stripe.center().x)
            yl = level_of(sd, levels_y, net, cx)
            box("m1", stripe.left, yl - 0.155, stripe.right, bar + 0.315 if dummy else act.bottom)
            box("m1", cx - 0.105, yl - 0.155, cx + 0.105, yl + 0.155)
            via("m1", cx, yl)
        if not dummy:
            cx = g((p1 + p2) / 2)
            yg = level_of(gates, gates_y, gate, cx)
            box("m1", cx - 0.13, bar + 0.055, cx + 0.13, yg + 0.155)
            via("m1", cx, yg)

    bottom = levels_y[-1]
    if tap:
        box("activ", x1, bottom - 0.25, x2, bottom + 0.25)
        if tap == "p":
            box("psd", x1 - 0.03, bottom - 0.28, x2 + 0.03, bottom + 0.28)
        count = int((x2 - x1 - 0.2) / 0.36)
        for i in range(count):
            cx = x1 + 0.12 + 0.36 * i
            box("cont", cx, bottom - 0.08, cx + 0.16, bottom + 0.08)
        box("m1", x1, bottom - 0.2, x2, bottom + 0.2)
        for i in range(int((x2 - x1) / 2)):
            cx = g(x1 + 1 + 2 * i)
            if all(abs(vx - flip_x(cx)) > 0.6 or abs(vy - bottom) > 0.01 for vx, vy in placed_via1):
                via("m1", cx, bottom)
    if well:
        box("nwell", x1 - 0.4, bottom - 0.65, x2 + 0.4, top_y + 0.65)
    return {"bottom": bottom - 0.3, "top": (gates_y[-1] if gates else top_y) + 0.2, "sd": levels_y, "gates": gates_y}


def above(previous, levels, gap=1.0):
    """Active bottom of a row whose track field clears the previous row by gap."""
    return g(previous["top"] + gap + 0.55 + 0.7 * (levels - 1) + 0.3)


def ring(x1, y1, x2, y2, width=0.6):
    """P+ guard ring tied to vss."""
    for a, b, c, d in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                       (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        box("activ", a, b, c, d)
        box("psd", a - 0.03, b - 0.03, c + 0.03, d + 0.03)
        box("m1", a + 0.05, b + 0.05, c - 0.05, d - 0.05)
    for yc in (y1 + width / 2, y2 - width / 2):
        for i in range(int((x2 - x1 - 0.4) / 0.4)):
            cx = x1 + 0.22 + 0.4 * i
            box("cont", cx, yc - 0.08, cx + 0.16, yc + 0.08)
    for xc in (x1 + width / 2, x2 - width / 2):
        for i in range(int((y2 - y1 - 2 * width - 0.4) / 0.4)):
            cy = y1 + width + 0.22 + 0.4 * i
            box("cont", xc - 0.08, cy, xc + 0.08, cy + 0.16)


def nmos(w, l, ng, s, gate, d, turned=False):
    return ("nmos", w, l, ng, s, gate, d, turned)


def pmos(w, l, ng, s, gate, d, turned=False):
    return ("pmos", w, l, ng, s, gate, d, turned)


# BIAS RAILS AT THE BOTTOM EDGE
X_EDGE = 70.0
BAND = ["vss", "vdd", "vbn", "vbp", "vbpc", "vicm", "vcmo", "vrn", "vrp", "dump", "vcmfb"]
for k, net in enumerate(BAND):
    hwire("m4", net, -2.0 - 0.8 * k, -X_EDGE, X_EDGE)
    if net != "dump":
        label("m4", net, -X_EDGE + 0.5, -2.0 - 0.8 * k)

# CENTRE: INPUT SHORT AND DEGENERATION
# The charge dummies flank the short, each on its own input.
hold = row(-3.29, 3.0, [nmos("10u", "0.13u", 2, "inp", "holdb", "inp"), nmos("20u", "0.13u", 4, "inp", "hold", "inn"),
                        nmos("10u", "0.13u", 2, "inn", "holdb", "inn", True)],
           ["inp", "inn", "vss"], ["hold", "holdb"], span=(-12.0, 12.0), tap="p")
label("m2", "inp", -2.0, hold["sd"][0])
label("m2", "inn", 2.0, hold["sd"][1])
label("m2", "hold", 0.0, hold["gates"][0])
label("m2", "holdb", 0.0, hold["gates"][1])

cell, local = place("rppd", {"w": "1u", "l": "6u", "b": 0}, 3.0, hold["bottom"] - 2.2, 90)
heads = sorted(parts(cell, local, "m1"), key=lambda b: b.left)
rdeg_y = g(heads[0].center().y)
for head, net, xd in ((heads[0], "sa", -5.0), (heads[1], "sb", 5.0)):
    via("m1", g(head.center().x), rdeg_y)
    hwire("m2", net, rdeg_y, min(xd, head.center().x) - 0.3, max(xd, head.center().x) + 0.3)

# CENTRE: SPLIT TAILS
# Fifteen fingers a side, so the units are three a side in two mirrored rows. Each side's
# centroid is on the centre line, and the two sides' centroids are a third of a row apart.
tail_a = nmos("40u", "2u", 5, "vss", "vbn", "sa")
tail_b = nmos("40u", "2u", 5, "vss", "vbn", "sb")
tail_dummy = nmos("40u", "2u", 5, "vss", "vss", "vss")
y = above(hold, 3)
t0 = row(-32.1, y, [tail_dummy, tail_a, tail_b, tail_a, tail_dummy], ["sa", "sb", "vss"], ["vbn"], tap="p")
t1 = row(-32.1, above(t0, 3), [tail_dummy, tail_b, tail_a, tail_b, tail_dummy], ["sb", "sa", "vss"], ["vbn"], tap="p")

# CENTRE: INPUT PAIR
in_a = nmos("50u", "0.7u", 5, "sa", "inp", "xa")
in_b = nmos("50u", "0.7u", 5, "sb", "inn", "xb")
in_dummy = nmos("50u", "0.7u", 5, "vss", "vss", "vss")
# The second row of each quad takes its tracks in the opposite order, so both sides see the same wiring.
i0 = row(-19.1, above(t1, 5), [in_dummy, in_a, in_b, in_b, in_a, in_dummy], ["xa", "xb", "sa", "sb", "vss"], ["inp", "inn"], tap="p")
i1 = row(-19.1, above(i0, 5), [in_dummy, in_b, in_a, in_a, in_b, in_dummy], ["xb", "xa", "sb", "sa", "vss"], ["inn", "inp"], tap="p")

# CENTRE: NMOS CASCODES AND RESET NMOS
n_row = row(-11.83, above(i1, 4),
            [nmos("55u", "0.35u", 11, "xa", "gna", "outn", True), nmos("40u", "0.13u", 8, "outp", "rst", "outn"),
             nmos("55u", "0.35u", 11, "xb", "gnb", "outp")],
            [[("outn", -14.0, 2.6)], [("outp", -2.6, 14.0)], [("xa", -12.13, -0.4), ("xb", 0.4, 12.13)], "vss"],
            [[("gna", -14.0, -2.6), ("rst", -2.2, 2.2), ("gnb", 2.6, 14.0)]], span=(-14.0, 14.0), gap=1.31, tap="p")
label("m2", "rst", 0.0, n_row["gates"][0])
label("m2", "xa", -6.0, n_row["sd"][2])
label("m2", "xb", 6.0, n_row["sd"][2])

# CENTRE: PMOS CASCODES AND RESET PMOS
p_row = row(-21.86, above(n_row, 4, 2.5),
            [pmos("110u", "0.35u", 22, "ya", "gpa", "outn", True), pmos("80u", "0.13u", 16, "outp", "rstb", "outn"),
             pmos("110u", "0.35u", 22, "yb", "gpb", "outp")],
            [[("outp", -4.6, 22.16)], [("outn", -22.16, 4.6)], [("ya", -22.16, -0.4), ("yb", 0.4, 22.16)], "vdd"],
            [[("gpa", -22.16, -4.6), ("rstb", -4.2, 4.2), ("gpb", 4.6, 22.16)]], gap=1.27, tap="n", well=True)
label("m2", "rstb", 0.0, p_row["gates"][0])
label("m2", "ya", -12.0, p_row["sd"][2])
label("m2", "yb", 12.0, p_row["sd"][2])

# CENTRE: PMOS SOURCES
src_a = pmos("30.8u", "1.2u", 4, "vdd_a", "vsrc", "ya")
src_b = pmos("30.8u", "1.2u", 4, "vdd_b", "vsrc", "yb")
src_dummy = pmos("30.8u", "1.2u", 4, "vdd", "vdd", "vdd")
s0 = row(-21.86, above(p_row, 5), [src_dummy, src_a, src_b, src_b, src_a, src_dummy], ["ya", "yb", "vdd_a", "vdd_b", "vdd"], ["vsrc"],
         tap="n", well=True)
s1 = row(-21.86, above(s0, 5), [src_dummy, src_b, src_a, src_a, src_b, src_dummy], ["yb", "ya", "vdd_b", "vdd_a", "vdd"], ["vsrc"],
         tap="n", well=True)
box("nwell", -22.56, p_row["bottom"] - 0.4, 22.56, s1["top"])
label("m2", "vsrc", 0.0, s1["gates"][0])
label("m2", "vdd_a", -3.0, s0["sd"][2])
label("m2", "vdd_b", 3.0, s0["sd"][3])

# CENTRE: VERTICAL JOINS
drop("inp", -3.0, hold["bottom"], i1["top"])
drop("inn", 3.0, hold["bottom"], i1["top"])
drop("sa", -5.0, rdeg_y - 1, i1["top"])
drop("sb", 5.0, rdeg_y - 1, i1["top"])
drop("xa", -7.0, i0["bottom"], n_row["top"])
drop("xb", 7.0, i0["bottom"], n_row["top"])
for x in (-9.0, 9.0):
    drop("vbn", x, -100, t1["top"])
for x in (-11.0, 11.0):
    drop("vss", x, -100, n_row["top"])
drop("ya", -8.0, p_row["bottom"], s1["top"])
drop("yb", 8.0, p_row["bottom"], s1["top"])
drop("vdd_a", -12.0, s0["bottom"], s1["top"])
drop("vdd_b", 12.0, s0["bottom"], s1["top"])
drop("vsrc", -14.0, s0["bottom"], s1["top"])
for x in (-16.0, 16.0):
    drop("vdd", x, -100, s1["top"])

# OUTPUTS: CASCODE DRAINS UP TO TOPMETAL2
XS = 35.0
out_y = g(p_row["top"] + 2.0)
gn_y, gp_y = g(n_row["top"] + 0.8), g(p_row["top"] + 0.8)
for net, x, sign in (("outn", -10.0, -1), ("outp", 10.0, 1)):
    drop(net, x, n_row["bottom"], p_row["top"])
    vwire("m3", net, x, p_row["sd"][-1], out_y)
    stack(net, x, out_y, "m3", "tm2")
    hwire("tm2", net, out_y, x - 1.0 * sign, (XS + 10.4) * sign, 2.0)
    label("tm2", net, 15.0 * sign, out_y)
for net, x, sign in (("gna", -12.5, -1), ("gnb", 12.5, 1)):
    hwire("m4", net, gn_y, x - 0.3 * sign, (XS + 26.6) * sign)
    drop(net, x, n_row["bottom"], gn_y)
for net, x, sign in (("gpa", -15.0, -1), ("gpb", 15.0, 1)):
    hwire("m4", net, gp_y, x - 0.3 * sign, (XS + 15.1) * sign)
    drop(net, x, p_row["bottom"], gp_y)

# SIDES: CMFB HALF AND AUX AMPLIFIERS, DRAWN FOR THE RIGHT AND MIRRORED
SLOTS = {"vss": 0, "vdd": 1, "vbn": 2, "vbp": 3, "vbpc": 4, "vicm": 5, "vcmo": 6, "vrn": 7, "vrp": 8, "dump": 9, "vcmfb": 10}
SPAN = (XS - 0.3, XS + 21.0)


def slot(net):
    return XS + 0.6 + 0.8 * SLOTS[net]


def local_slot(j):
    return XS + 10.0 + 0.8 * j


def side(n):
    # boostn
    bn0 = row(XS + 4.0, 3.0, [nmos("1u", "2u", 1, "vss", n["dn1"], n["dn1"]), nmos("1u", "2u", 1, "vss", n["dn2"], n["dn2"]),
                              nmos("1u", "2u", 1, "vss", n["dn1"], n["up"]), nmos("1u", "2u", 1, "vss", n["dn2"], n["gn"])],
              [n["dn1"], n["dn2"], n["up"], n["gn"], "vss"], [n["dn1"], n["dn2"]], span=SPAN, tap="p")
    bn1 = row(XS + 4.0, above(bn0, 3), [pmos("10u", "1u", 1, n["tail"], n["auxx"], n["dn1"]),
                                        pmos("10u", "1u", 1, n["tail"], "vrn", n["dn2"])],
              [n["dn1"], n["dn2"], n["tail"]], [n["auxx"], "vrn"], span=SPAN, tap="n", well=True)
    bn2 = row(XS + 4.0, above(bn1, 4, 2.5), [pmos("4u", "1u", 1, "vdd", "vbp", n["tail"]), pmos("2u", "2u", 1, "vdd", n["up"], n["up"]),
                                             pmos("2u", "2u", 1, "vdd", n["up"], n["gn"])],
              [n["tail"], n["up"], n["gn"], "vdd"], ["vbp", n["up"]], span=SPAN, tap="n", well=True)
    label("m2", n["auxx"], XS + 12.0, bn1["gates"][0])
    ring(XS - 1.6, bn0["bottom"] - 1.6, XS + 22.6, bn2["top"] + 1.6)

    # The compensation capacitor covers its own amplifier, with the vss bottom plate as a shield.
    cell, local = place("cmim", {"w": "16u", "l": "16u"}, XS + 5.6, bn0["bottom"] + 12.0)
    plate = parts(cell, local, "tm1")[0]
    bottom_plate = parts(cell, local, "m5")[0]
    xg, yg = XS + 26.2, bn2["sd"][2]
    metal("tm1", n["gn"], plate.right - 2.0, yg - 1.0, xg + 1.0, yg + 1.0)
    stack(n["gn"], xg, yg, "m3", "tm1")
    hwire("m4", n["gn"], yg, local_slot(3) - 0.3, xg + 0.3)
    vwire("m3", n["gn"], xg, yg, gn_y + 0.2)
    via("m3", xg, gn_y)
    metal("m5", "vss", bottom_plate.left, bottom_plate.bottom - 3.0, bottom_plate.left + 1.0, bottom_plate.bottom)
    stack("vss", bottom_plate.left + 0.5, bottom_plate.bottom - 2.5, "m4", "m5")
    hwire("m4", "vss", bottom_plate.bottom - 2.5, slot("vss") - 0.3, bottom_plate.left + 0.8)
    for j, net in enumerate(("dn1", "dn2", "up", "gn", "tail")):
        drop(n[net], local_slot(j), bn0["bottom"], bn2["top"])

    # boostp
    bp0 = row(XS + 4.0, above(bn2, 6, 4.0),
              [nmos("6.4u", "2u", 1, "vss", "vbn", n["ptail"]), nmos("10u", "1u", 1, n["ptail"], n["auxy"], n["fin"]),
               nmos("10u", "1u", 1, n["ptail"], "vrp", n["fref"]), nmos("1u", "2u", 1, "vss", n["mir"], n["mir"]),
               nmos("1u", "2u", 1, "vss", n["mir"], n["gp"])],
              [n["fin"], n["fref"], n["ptail"], n["mir"], n["gp"], "vss"], ["vbn", n["auxy"], "vrp", n["mir"]],
              span=SPAN, gap=0.6, tap="p")
    bp1 = row(XS + 4.0, above(bp0, 5, 2.0),
              [pmos("4u", "1u", 1, "vdd", "vbp", n["fref"]), pmos("4u", "1u", 1, "vdd", "vbp", n["fin"]),
               pmos("4u", "0.5u", 1, n["fref"], "vbpc", n["mir"]), pmos("4u", "0.5u", 1, n["fin"], "vbpc", n["gp"])],
              [n["fref"], n["fin"], n["mir"], n["gp"], "vdd"], ["vbp", "vbpc"], span=SPAN, tap="n", well=True)
    label("m2", n["auxy"], XS + 12.0, bp0["gates"][1])
    ring(XS - 1.6, bp0["bottom"] - 1.6, XS + 22.6, bp1["top"] + 1.6)
    for j, net in enumerate(("fin", "fref", "mir")):
        drop(n[net], local_slot(j), bp0["bottom"], bp1["top"])
    drop(n["gp"], local_slot(4), bp0["bottom"], gp_y + 0.5)

    # CMFB half
    # The sense device sits at the inner end, next to the outputs.
    c0 = row(XS + 4.0, above(bp1, 7, 3.0),
             [nmos("10u", "1u", 2, n["s2"], "vcmo", "vcmfb"), nmos("10u", "1u", 2, n["s1"], n["out"], "dump"),
              nmos("8u", "0.35u", 1, n["t2"], "vicm", n["s2"]), nmos("8u", "0.35u", 1, n["t1"], "vicm", n["s1"]),
              nmos("8u", "2u", 1, "vss", "vbn", n["t2"]), nmos("8u", "2u", 1, "vss", "vbn", n["t1"])],
             ["dump", "vcmfb", [(n["s1"], XS - 0.3, XS + 31.5)], [(n["s2"], XS - 0.3, XS + 31.5)], n["t1"], n["t2"], "vss"],
             ["vbn", "vicm", "vcmo", [(n["out"], XS + 8.7, XS + 10.0)]],
             span=(XS - 0.3, XS + 26.0), gap=0.6, tap="p")
    c1 = row(XS + 4.0, above(c0, 3, 2.0), [pmos("16.5u", "1.2u", 2, "vdd", n["load"], n["mid"]),
                                          pmos("40u", "0.5u", 4, n["mid"], "vbpc", n["load"])],
             [n["load"], n["mid"], "vdd"], [n["load"], "vbpc"], span=SPAN, tap="n", well=True)
    drop(n["load"], local_slot(3), c1["bottom"], c1["top"])
    via("m2", XS + 9.4, c0["gates"][3])
    vwire("m3", n["out"], XS + 9.4, c0["gates"][3] - 0.2, out_y)
    stack(n["out"], XS + 9.4, out_y, "m3", "tm2")

    # LVS counts each bend as 2 w + ps of length, so the ten stripes are cut to keep 400 um.
    stripe = g((400.0 - 9 * (2 * 0.5 + 0.18)) / 10)
    cell, local = place("rppd", {"w": "0.5u", "l": f"{stripe:.3f}u", "b": 9, "ps": "0.18u"}, XS + 24.5, c0["sd"][2] + 0.28)
    heads = sorted(parts(cell, local, "m1"), key=lambda b: b.left)
    for head, level in zip(heads, c0["sd"][2:4]):
        xr = g(head.center().x)
        box("m1", xr - 0.13, level - 0.155, xr + 0.13, head.top)
        via("m1", xr, level)

    for net in SLOTS:
        drop(net, slot(net), -100, c1["top"] + 2.0)
    return c1["top"]


right = {"out": "outp", "gn": "gnb", "gp": "gpb", "auxx": "aux_xb", "auxy": "aux_yb", "load": "dump", "mid": "cdump"}
left = {"out": "outn", "gn": "gna", "gp": "gpa", "auxx": "aux_xa", "auxy": "aux_ya", "load": "vcmfb", "mid": "cd"}
for nets, tag in ((right, "2"), (left, "1")):
    for net in ("dn1", "dn2", "up", "tail", "t1", "t2", "s1", "s2", "ptail", "fin", "fref", "mir"):
        nets[net] = f"{net}_{tag}"
    mirror = nets is left
    side_top = side(nets)
mirror = False

# INTEGRATION CAPACITORS
# The core is NN PP over PP NN, so the mirror image swaps outp and outn and the centroids meet.
# Each pair is bridged on TopMetal1. All feeds climb from below, row 1 through the wide gap inside
# its own pair and row 2 through the gap of the pair below it, beside that pair's feed.
PAIR_GAP = 9.0
gaps = [2.0, PAIR_GAP, 2.0, PAIR_GAP, 2.0]
cap_y = g(max(s1["top"], side_top) + 8.0)
columns = [g(-(sum(gaps) + 5 * C_UNIT) / 2 + c * C_UNIT + sum(gaps[:c])) for c in range(6)]
rows = [g(cap_y + (r + 0.5) * CAP_PITCH) for r in range(4)]
metal("m5", "vss", columns[0] - C_UNIT / 2 - 4.0, cap_y - 4.0, columns[-1] + C_UNIT / 2 + 4.0, cap_y + 4 * CAP_PITCH + 4.0)
for c, xc in enumerate(columns):
    for r, yc in enumerate(rows):
        place("cmim", {"w": f"{C_UNIT}u", "l": f"{C_UNIT}u"}, g(xc - C_UNIT / 2), g(yc - C_UNIT / 2))
        if 1 <= c <= 4 and 1 <= r <= 2:
            continue
        # dummy: top plate to the bottom plates through a tab beyond the outer edge
        dx = -1 if c == 0 else 1 if c == 5 else 0
        dy = 0 if dx else (-1 if r == 0 else 1)
        reach = C_UNIT / 2 + 2.0
        tx, ty = g(xc + dx * reach), g(yc + dy * reach)
        if dx:
            metal("tm1", "vss", min(xc, tx) - 0.82, yc - 0.82, max(xc, tx) + 0.82, yc + 0.82)
        else:
            metal("tm1", "vss", xc - 0.82, min(yc, ty) - 0.82, xc + 0.82, max(yc, ty) + 0.82)
        via("m5", tx, ty)

x_gap = g((columns[1] + columns[2]) / 2)
x_outer, x_inner = x_gap - 3.5, x_gap + 3.5
y_n, y_p = g(cap_y - 12.0), g(cap_y - 5.0)
for r, net, x in ((1, "outn", x_outer), (1, "outp", -x_outer), (2, "outp", x_inner), (2, "outn", -x_inner)):
    first = columns[1] if x < 0 else columns[3]
    metal("tm1", net, first + C_UNIT / 2 - 1.0, rows[r] - 1.2, first + C_UNIT + PAIR_GAP - C_UNIT / 2 + 1.0, rows[r] + 1.2)
    via("tm1", x, rows[r])
for net, sign in (("outn", 1), ("outp", -1)):
    vwire("tm2", net, sign * x_outer, out_y - 1.0, rows[1] + 1.0, 2.0)
    vwire("tm2", net, -sign * x_inner, (y_n if net == "outn" else y_p) - 1.0, rows[2] + 1.0, 2.0)
hwire("tm2", "outn", y_n, x_outer - 1.0, -x_inner + 1.0, 2.0)

# outp passes under the outn feed on TopMetal1
hwire("tm2", "outp", y_p, x_inner - 1.0, -x_inner - 3.0, 2.0)
hwire("tm2", "outp", y_p, -x_inner + 3.0, -x_outer + 1.0, 2.0)
metal("tm1", "outp", -x_inner - 5.0, y_p - 1.0, -x_inner + 5.0, y_p + 1.0)
via("tm1", -x_inner - 4.0, y_p)
via("tm1", -x_inner + 4.0, y_p)

# bottom plates to vss down the side columns
for sign in (1, -1):
    mirror = sign < 0
    hwire("m4", "vss", cap_y - 2.0, slot("vss") - 0.3, columns[-1] + C_UNIT / 2 + 2.0, 1.0)
    for i in range(6):
        via("m4", columns[-1] + C_UNIT / 2 - 2.0 * i, cap_y - 2.0)
    drop("vss", slot("vss"), -100, cap_y)
mirror = False

ly.write(out)
