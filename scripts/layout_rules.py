import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

LATCHUP_REACH = 20.0

# name, layer, spacing, wider than, parallel run above (um)
WIDE_SPACING = [
    ("M1.e", (8, 0), 0.22, 0.3, 1.0),
    ("M1.f", (8, 0), 0.6, 10.0, 10.0),
    ("M2.e", (10, 0), 0.24, 0.39, 1.0),
    ("M2.f", (10, 0), 0.6, 10.0, 10.0),
    ("M3.e", (30, 0), 0.24, 0.39, 1.0),
    ("M3.f", (30, 0), 0.6, 10.0, 10.0),
    ("M4.e", (50, 0), 0.24, 0.39, 1.0),
    ("M4.f", (50, 0), 0.6, 10.0, 10.0),
    ("M5.e", (67, 0), 0.24, 0.39, 1.0),
    ("M5.f", (67, 0), 0.6, 10.0, 10.0),
    ("TM2.bR", (134, 0), 5.0, 5.0, 50.0),
]


def fail(message):
    print(f"layout_rules: {message}")
    print("layout_rules: FAIL")
    sys.exit(2)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)

    n_plus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    reach = int(round(LATCHUP_REACH / dbu))
    # octagons reach slightly less than a circle along the diagonals, so the check errs on the safe side
    covered = ties.sized(reach, reach, 1)
    return [box for box in (n_plus - covered).each()], n_plus.count(), ties.count()


def wide_spacing(layout, cell, layer, spacing, width, run):
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(
        wide, int(round(spacing / dbu)), False, db.Metrics.Projection, None,
        int(round(run / dbu)) + 1, None)
    return list(pairs.each())


def main():
    if len(sys.argv) != 2:
        fail("usage: layout_rules.py LAYOUT.gds")
    path = sys.argv[1]
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, expected one")
    cell = tops[0]
    if cell.bbox().empty():
        fail(f"{path}: top cell {cell.name} is empty")

    failures = 0
    uncovered, n_count, tie_count = latchup(layout, cell)
    print(f"LU.b: {len(uncovered)} N+ part(s) farther than {LATCHUP_REACH:g} um from a substrate tie "
          f"({n_count} N+ areas, {tie_count} ties)")
    for polygon in uncovered[:5]:
        print(f"    {polygon.to_dtype(layout.dbu).bbox()}")
    failures += len(uncovered)

    for name, layer, spacing, width, run in WIDE_SPACING:
        pairs = wide_spacing(layout, cell, layer, spacing, width, run)
        print(f"{name}: {len(pairs)} space(s) under {spacing:g} um beside a line wider than {width:g} um "
              f"over a run above {run:g} um")
        for pair in pairs[:5]:
            print(f"    {pair.to_dtype(layout.dbu).bbox()}")
        failures += len(pairs)

    print(f"layout_rules: {'PASS' if failures == 0 else 'FAIL'} ({cell.name}, {failures} violation(s))")
    sys.exit(1 if failures else 0)


main()
