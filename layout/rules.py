import math
import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "pSD", "Cont", "Metal1", "Metal2")

LU_B_UM = 20.0
DISC_POINTS = 128

# metal, neighbour search (um), rules as (name, space, wider than, run above)
METALS = [
    ("Metal1", 2.0, [("M1.e", 0.22, 0.3, 1.0), ("M1.f", 0.6, 10.0, 10.0)]),
    ("Metal2", 2.0, [("M2.e", 0.24, 0.39, 1.0), ("M2.f", 0.6, 10.0, 10.0)]),
    ("Metal3", 2.0, [("M3.e", 0.24, 0.39, 1.0), ("M3.f", 0.6, 10.0, 10.0)]),
    ("Metal4", 2.0, [("M4.e", 0.24, 0.39, 1.0), ("M4.f", 0.6, 10.0, 10.0)]),
    ("Metal5", 2.0, [("M5.e", 0.24, 0.39, 1.0), ("M5.f", 0.6, 10.0, 10.0)]),
    ("TopMetal2", 10.0, [("TM2.bR", 5.0, 5.0, 50.0)]),
]


def read_layers(path, top_name):
    if not os.path.isfile(path):
        sys.exit(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"{path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            sys.exit(f"{path}: no top cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            sys.exit(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        if region.is_empty() and name in REQUIRED:
            sys.exit(f"{path}: no {name} ({layer}/{datatype}) in {top.name}")
        regions[name] = region.merged()
    return layout.dbu, regions


def grown(region, radius):
    # The disc is an inscribed polygon, so distances read up to 0.03 % long, never short.
    disc = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
        for k in range(DISC_POINTS)
    ])
    return region.minkowski_sum(disc).merged()


def farthest(area, ties):
    if ties.is_empty():
        return math.inf
    extent = (area + ties).bbox()
    low, high = 0, math.ceil(math.hypot(extent.width(), extent.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (area - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def beside(lines, wide, distance, run):
    # spaces of the metal whose one side is a wide line, over a run above the limit
    pairs = lines.space_check(distance, False, db.Region.Euclidian, None, run + 1, None)
    near = wide.sized(1)
    return [pair for pair in pairs.each()
            if not (db.Edges([pair.first]).inside(near).is_empty()
                    and db.Edges([pair.second]).inside(near).is_empty())]


def box_text(box, dbu):
    return " ".join(f"{value * dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))


def main(path, top_name=None):
    dbu, layers = read_layers(path, top_name)
    violations = []

    def units(value):
        return round(value / dbu)

    # LU.B SUBSTRATE TIES
    # An isolated p-well (over nBuLay, ringed by NWell) is outside NWell, so its taps count as ties.
    outside_well = layers["Activ"] - layers["NWell"]
    nplus = outside_well - layers["pSD"]
    ties = (outside_well & layers["pSD"]).overlapping(layers["Cont"])
    if nplus.is_empty():
        print("lu_b_max_um none")
    else:
        print(f"lu_b_max_um {farthest(nplus, ties) * dbu:.2f}")
        for piece in (nplus - grown(ties, units(LU_B_UM))).each():
            distance = farthest(db.Region(piece), ties) * dbu
            violations.append(f"LU.b {distance:.2f} box {box_text(piece.bbox(), dbu)}")

    # WIDE METAL SPACING
    for metal, search, rules in METALS:
        lines = layers[metal]
        spaces = []
        for rule, space, width, run in rules:
            half = units(width / 2)
            wide = lines.sized(-half).sized(half)
            spaces += [pair.distance() for pair in beside(lines, wide, units(search), units(run))]
            for pair in beside(lines, wide, units(space), units(run)):
                violations.append(f"{rule} {pair.distance() * dbu:.3f} box {box_text(pair.bbox(), dbu)}")
        smallest = f"{min(spaces) * dbu:.3f}" if spaces else "none"
        print(f"wide_space_min_um {metal} {smallest}")

    # VERDICT
    for violation in violations:
        print(f"violation {violation}")
    print(f"violations {len(violations)}")
    return 1 if violations else 0


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: rules.py FILE.gds [TOPCELL]")
    sys.exit(main(*sys.argv[1:]))
