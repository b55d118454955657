import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# WIDE-LINE SPACING RULES (width above, run above, space)
METALS = {
    "metal1": ((8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    "metal2": ((10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "metal3": ((30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "metal4": ((50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "metal5": ((67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "topmetal2": ((134, 0), [(5.0, 50.0, 5.0)]),
}

LABEL_METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
LABEL_DATATYPES = (0, 2, 25)

LUB_MAX_UM = 20.0
MARGIN_WINDOW_UM = 1.0
DISK_POINTS = 256
GDS_HEADER = b"\x00\x06\x00\x02"


def fail(message):
    print(f"rules.py: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, top_name):
    if not Path(path).is_file():
        fail(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            fail(f"not a GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        fail(f"no cell {top_name} in {path}")
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# LU.B
# N+ is Activ that receives the n+ implant, which is wherever neither pSD nor nSD:block lies.
# ThickGateOx leaves the implant type alone, so thick-oxide N+ is held to the same distance.

def disk(radius):
    # Inscribed polygon shrunk by one unit, so the reach never exceeds the true radius.
    radius = max(radius - 1, 1)
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
        for k in range(DISK_POINTS)])


def beyond(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disk(radius))


def worst_distance(nplus, ties, guess):
    if nplus.is_empty():
        return 0
    if ties.is_empty():
        return math.inf
    low, high = 0, None
    middle = guess
    while high is None or high - low > 1:
        far = beyond(nplus, ties, middle)
        if far.is_empty():
            high = middle
        else:
            low = middle
            nplus = far
        # Only the parts still out of reach can set the worst distance, and only the ties
        # within the upper bound of them can reach them.
        if high is not None:
            ties = ties.interacting(nplus.sized(high))
        middle = 2 * low if high is None else (low + high) // 2
    return high


def latchup(layout, top):
    dbu = layout.dbu
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    nwell = flat(layout, top, NWELL)
    nplus = activ - psd - flat(layout, top, NSD_BLOCK) - nwell

    # A tie under PWell:block reaches no p-well, so it is not counted.
    ties = ((activ & psd) - nwell - flat(layout, top, PWELL_BLOCK)).overlapping(flat(layout, top, CONT))

    limit = round(LUB_MAX_UM / dbu)
    far = beyond(nplus, ties, limit)
    return nplus, {
        "lub_worst_um": worst_distance(nplus, ties, limit) * dbu,
        "lub_violations": nplus.overlapping(far).count(),
        "nplus_areas": nplus.count(),
        "substrate_ties": ties.count(),
    }


# WIDE-LINE SPACING

def wide_space_pairs(metal, width, run, space, dbu):
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    return metal.separation_check(
        wide, round(space / dbu),
        min_projection=round(run / dbu) + 1,
        zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)


def spacing(layout, top):
    dbu = layout.dbu
    figures = {"spacing_violations": 0}
    margin = MARGIN_WINDOW_UM
    metal_found = False
    for name, (layer, rules) in METALS.items():
        metal = flat(layout, top, layer)
        metal_found |= not metal.is_empty()
        markers = db.Region()
        for width, run, space in rules:
            markers += wide_space_pairs(metal, width, run, space, dbu).polygons(1)
            near = wide_space_pairs(metal, width, run, space + MARGIN_WINDOW_UM, dbu)
            for pair in near.each():
                margin = min(margin, pair.distance() * dbu - space)
        count = markers.merged().count()
        figures[f"spacing_violations_{name}"] = count
        figures["spacing_violations"] += count
    figures["spacing_margin_um"] = margin
    return metal_found, figures


# PORT LABELS
# A port counts as labelled when a text of its name sits on a drawn shape of the metal
# that carries the text.

def subckt_ports(path, top_name):
    if not Path(path).is_file():
        fail(f"no such file: {path}")
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == top_name:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                fail(f"subcircuit {top_name} in {path} has no ports")
            return ports
    fail(f"no subcircuit {top_name} in {path}")


def labelled_nets(layout, top):
    nets = set()
    for number, datatype in LABEL_METALS:
        metal = flat(layout, top, (number, datatype))
        if metal.is_empty():
            continue
        for text_type in LABEL_DATATYPES:
            index = layout.find_layer(number, text_type)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                point = shape.text.trans.disp
                spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                if not metal.interacting(spot).is_empty():
                    nets.add(shape.text.string)
    return nets


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on a drawn SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("--top", default="zardi_core")
    parser.add_argument("--netlist", help="netlist whose subcircuit gives the ports to find labelled")
    args = parser.parse_args()

    layout, top = load(args.gds, args.top)
    top.flatten(True)
    nplus, figures = latchup(layout, top)
    metal_found, spacing_figures = spacing(layout, top)
    if nplus.is_empty() and not metal_found:
        fail(f"{args.top} holds no N+ area and no metal, so there is nothing to measure")

    figures.update(spacing_figures)
    if args.netlist:
        ports = subckt_ports(args.netlist, args.top)
        missing = [port for port in ports if port not in labelled_nets(layout, top)]
        figures["ports"] = len(ports)
        figures["unlabelled_ports"] = len(missing)
        for port in missing:
            print(f"rules.py: port {port} has no label on metal", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {round(value, 3) if isinstance(value, float) else value}")


if __name__ == "__main__":
    main()
