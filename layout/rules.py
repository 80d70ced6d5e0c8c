import math
import sys
from pathlib import Path

import klayout.db as db

# kit layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH_UM = 20.0

# rule, figure, layer name, layer, width above, run above, least space (um)
WIDE_METAL = [
    ("M1.e", "m1_wide", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "m1_wide10", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Mn.e", "m2_wide", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Mn.f", "m2_wide10", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Mn.e", "m3_wide", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Mn.f", "m3_wide10", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Mn.e", "m4_wide", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Mn.f", "m4_wide10", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Mn.e", "m5_wide", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Mn.f", "m5_wide10", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", "tm2_wide", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

# neighbours are measured out to this multiple of the rule's space
SEARCH_FACTOR = 10


class CheckError(Exception):
    pass


def load(path, top_name):
    if not Path(path).is_file():
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"unreadable GDS {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        raise CheckError(f"no cell {top_name} in {path}")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def place(box, dbu):
    corners = (box.left, box.bottom, box.right, box.top)
    return "({:.3f}, {:.3f}; {:.3f}, {:.3f})".format(*(value * dbu for value in corners))


def grown(region, reach):
    disc = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), 128)
    return region.minkowski_sum(disc)


def check_latchup(layout, top):
    dbu = layout.dbu

    # n+ active and substrate ties in the p-well
    # n+ is the default implant, so any active area that pSD leaves open is n+
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    no_pwell = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)
    nplus = activ - psd - shapes(layout, top, NSD_BLOCK) - no_pwell
    ties = (activ & psd) - no_pwell
    if nplus.is_empty():
        raise CheckError("no N+ active outside an n-well: LU.b cannot be checked")

    # parts of n+ beyond reach of every tie
    # the n+ is clipped point by point rather than kept whole where it touches the
    # grown ties, because LU.b bounds the far end of a long diffusion as well
    limit = round(TIE_REACH_UM / dbu)
    if ties.is_empty():
        return math.inf, list(nplus.each())
    beyond = nplus - grown(ties, limit)

    # worst distance, by bisection on the reach
    if beyond.is_empty():
        low, high = 0, limit
    else:
        low, high = limit, round((nplus + ties).bbox().perimeter() / 2)
    while high - low > 5:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, list(beyond.each())


def check_wide_metal(layout, top, layer, width, run, space):
    dbu = layout.dbu
    metal = shapes(layout, top, layer)
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # facing edges beside a wide line, run strictly above the limit
    # shielding is off because the wide lines' own edges on the metal layer
    # would otherwise hide every gap between two wide lines
    pairs = metal.separation_check(
        wide, round(SEARCH_FACTOR * space / dbu), metrics=db.Metrics.Projection,
        min_projection=round(run / dbu) + 1, shielded=False)

    # a gap between two wide lines is found from both sides
    found = {pair.bbox(): pair.distance() for pair in pairs.each()}
    return wide.count(), sorted((distance, box) for box, distance in found.items())


def main(argv):
    if len(argv) not in (2, 3):
        raise CheckError("usage: rules.py GDS [TOP]")
    layout, top = load(argv[1], argv[2] if len(argv) == 3 else "qr_core")
    dbu = layout.dbu
    violations = []

    # LU.b
    worst, beyond = check_latchup(layout, top)
    print(f"lub_worst_um = {worst:.2f}")
    print(f"lub_violations = {len(beyond)}")
    for polygon in beyond:
        violations.append(f"LU.b: N+ at {place(polygon.bbox(), dbu)} "
                          f"lies beyond {TIE_REACH_UM:g} um of a substrate tie")

    # wide-metal spacing
    metal_layers = {rule[3] for rule in WIDE_METAL}
    if all(shapes(layout, top, layer).is_empty() for layer in metal_layers):
        raise CheckError("no metal on Metal1 to Metal5 or TopMetal2: "
                         "wide-metal spacing cannot be checked")
    for rule, figure, name, layer, width, run, space in WIDE_METAL:
        lines, pairs = check_wide_metal(layout, top, layer, width, run, space)
        failing = [(distance, box) for distance, box in pairs if distance < round(space / dbu)]
        print(f"{figure}_lines = {lines}")
        if pairs:
            print(f"{figure}_space_min_um = {pairs[0][0] * dbu:.3f}")
        elif lines:
            print(f"{figure}: no neighbour within {SEARCH_FACTOR * space:g} um over a run above {run:g} um")
        print(f"{figure}_violations = {len(failing)}")
        for distance, box in failing:
            violations.append(f"{rule} {name}: space {distance * dbu:.3f} um < {space:g} um "
                              f"beside a line wider than {width:g} um over a run above {run:g} um "
                              f"at {place(box, dbu)}")

    for line in violations:
        print(line)
    return 1 if violations else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except CheckError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(2)
