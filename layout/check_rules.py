"""Latch-up tie distance and wide-line spacing, measured on a GDS cell."""

import math
import sys

import klayout.db as db

# layer numbers from the kit's sg13g2.lyp
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE = 20.0

# rule, layers, spacing, width exceeded, parallel run exceeded (um)
SPACING_RULES = [
    ("M1.e", ["Metal1"], 0.22, 0.3, 1.0),
    ("M1.f", ["Metal1"], 0.6, 10.0, 10.0),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.24, 0.39, 1.0),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.6, 10.0, 10.0),
    ("TM2.bR", ["TopMetal2"], 5.0, 5.0, 50.0),
]


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def disk(radius, dbu, points=64):
    # Inscribed polygon, so the reach is never overstated (by at most 25 nm at 20 um).
    r = radius / dbu
    return db.Polygon([
        db.Point(round(r * math.cos(2 * math.pi * k / points)),
                 round(r * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ])


def latchup_ties(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = activ - (psd + region(layout, cell, NSD_BLOCK))
    nplus_outside = nplus - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT))
    reach = ties.minkowski_sum(disk(TIE_DISTANCE, dbu)) + ties
    far = nplus_outside - reach
    return [polygon.bbox().to_dtype(dbu) for polygon in far.each()]


def wide_spacing(layout, cell, layers, space, width, run):
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    found = []
    for name in layers:
        metal = region(layout, cell, METALS[name])
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian,
                                       None, round(run / dbu) + 1, None)
        found += [(name, pair.bbox().to_dtype(dbu)) for pair in pairs.each()]
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: check_rules.py GDS CELL", file=sys.stderr)
        return 2
    path, name = argv[1], argv[2]

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        print(f"cannot read {path}: {error}", file=sys.stderr)
        return 2
    cell = layout.cell(name)
    if cell is None:
        print(f"{path} has no cell {name}", file=sys.stderr)
        return 2

    failed = False

    far = latchup_ties(layout, cell)
    print(f"LU.b {len(far)} N+ areas farther than {TIE_DISTANCE:g} um from a substrate tie")
    for box in far[:10]:
        print(f"  at {box}")
    failed |= bool(far)

    for rule, layers, space, width, run in SPACING_RULES:
        found = wide_spacing(layout, cell, layers, space, width, run)
        print(f"{rule} {len(found)} spaces under {space:g} um beside lines wider than {width:g} um"
              f" over runs above {run:g} um")
        for layer, box in found[:10]:
            print(f"  {layer} at {box}")
        failed |= bool(found)

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
