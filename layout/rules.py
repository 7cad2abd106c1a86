import math
import os
import sys

import klayout.db as db

# kit layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_REACH = 20.0

# kit rule, metal layer, space, line width and parallel run above which the space applies (um)
SPACING_RULES = [
    ("m1_e", (8, 0), 0.22, 0.3, 1.0),
    ("m1_f", (8, 0), 0.6, 10.0, 10.0),
    ("m2_e", (10, 0), 0.24, 0.39, 1.0),
    ("m2_f", (10, 0), 0.6, 10.0, 10.0),
    ("m3_e", (30, 0), 0.24, 0.39, 1.0),
    ("m3_f", (30, 0), 0.6, 10.0, 10.0),
    ("m4_e", (50, 0), 0.24, 0.39, 1.0),
    ("m4_f", (50, 0), 0.6, 10.0, 10.0),
    ("m5_e", (67, 0), 0.24, 0.39, 1.0),
    ("m5_f", (67, 0), 0.6, 10.0, 10.0),
    ("tm2_br", (134, 0), 5.0, 5.0, 50.0),
]


def load(path, name):
    if not os.path.isfile(path):
        sys.exit(f"rules: no such file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"rules: cannot read {path}: {error}")
    top = layout.cell(name)
    if top is None:
        sys.exit(f"rules: {path} has no cell {name}")
    if top.bbox().empty():
        sys.exit(f"rules: cell {name} is empty")
    return layout, top


def region(top, layer):
    index = top.layout().find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


# the disk polygon lies inside its circle, so the reach errs short by at most 0.01 % (toward a violation)
def reach(ties, radius):
    corners = 256
    disk = db.Polygon([db.Point(radius * math.cos(2 * math.pi * k / corners),
                                radius * math.sin(2 * math.pi * k / corners)) for k in range(corners)])
    return ties.minkowski_sum(disk).merged()


def latchup(top):
    dbu = top.layout().dbu
    activ, psd = region(top, ACTIV), region(top, PSD)
    pwell = db.Region(top.bbox()) - region(top, NWELL) - region(top, PWELL_BLOCK)
    nplus = (activ - psd - region(top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell

    if nplus.is_empty():
        return 0, 0.0
    if ties.is_empty():
        print("rules: n+ active without any substrate tie", file=sys.stderr)
        return nplus.count(), math.inf
    violations = (nplus - reach(ties, round(LU_B_REACH / dbu))).count()

    # farthest point of n+ from a tie, bisected to one database unit
    low, high = 0, round(math.hypot((nplus + ties).bbox().width(), (nplus + ties).bbox().height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return violations, high * dbu


# wide parts are found by an opening, as in the kit deck, and checked against the whole metal.
# shielding is off because a wide line's own edge would otherwise hide a wide neighbour, which
# is how the kit deck misses two wide lines side by side.
def wide_spacing(top, layer, space, width, run, keep_out=None):
    dbu = top.layout().dbu
    metal = region(top, layer)
    half = round(width / 2 / dbu)
    wide = metal - keep_out if keep_out else metal
    wide = wide.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian,
                                   None, round(run / dbu) + 1, None, False)
    closest = min((pair.distance() for pair in pairs.each()), default=None)
    return pairs.polygons().merged().count(), None if closest is None else closest * dbu


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: rules.py GDS TOP_CELL")
    # the cell is valid only while its layout is referenced
    layout, top = load(sys.argv[1], sys.argv[2])
    counts = []

    violations, farthest = latchup(top)
    counts.append(violations)
    print(f"lu_b_violations = {violations}")
    print(f"lu_b_farthest_um = {farthest:.3f}")

    for name, layer, space, width, run in SPACING_RULES:
        keep_out = region(top, IND) if name == "tm2_br" else None
        violations, closest = wide_spacing(top, layer, space, width, run, keep_out)
        counts.append(violations)
        print(f"{name}_violations = {violations}")
        if closest is not None:
            print(f"{name}_closest_um = {closest:.3f}")

    sys.exit(1 if any(counts) else 0)


if __name__ == "__main__":
    main()
