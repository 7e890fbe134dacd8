import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, cell, x, y):
    box(layout, cell, ACTIV, x, y, x + 1.0, y + 1.0)
    box(layout, cell, PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    box(layout, cell, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def pair(layout, cell, layer, width, gap, run, y):
    # a wide line and a minimum line beside it, running in parallel over run
    box(layout, cell, layer, 0, y, run, y + width)
    box(layout, cell, layer, 0, y + width + gap, run, y + width + gap + 0.3)


def clean(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 2, 2)
    tie(layout, cell, 15, 0)
    pair(layout, cell, METAL1, 0.4, 0.22, 2.0, 10)
    pair(layout, cell, METAL1, 0.4, 0.2, 1.0, 20)
    pair(layout, cell, METAL2, 0.5, 0.24, 2.0, 30)
    pair(layout, cell, METAL3, 12.0, 0.6, 12.0, 40)
    pair(layout, cell, TOPMETAL2, 6.0, 5.0, 60.0, 60)
    pair(layout, cell, TOPMETAL2, 6.0, 4.0, 50.0, 80)


def latchup(layout, cell):
    # a strip of N+ whose far end lies 28 um from the only contacted tie; p+ without contact nearby
    box(layout, cell, ACTIV, 0, 0, 30, 0.5)
    tie(layout, cell, -3, -0.25)
    box(layout, cell, ACTIV, 31, 0, 32, 1)
    box(layout, cell, PSD, 30.9, -0.1, 32.1, 1.1)


def one_pair(layer, width, space, length):
    # one device and its tie, and one pair of lines on layer at the given space
    def draw(layout, cell):
        box(layout, cell, ACTIV, 0, 0, 2, 2)
        tie(layout, cell, 5, 0)
        pair(layout, cell, layer, width, space, length, 10)
    return draw


metal1_e = one_pair(METAL1, 0.4, 0.2, 2.0)
metal1_f = one_pair(METAL1, 11.0, 0.5, 11.0)
metal3_e = one_pair(METAL3, 0.5, 0.23, 2.0)
metal5_f = one_pair(METAL5, 11.0, 0.5, 11.0)
topmetal2 = one_pair(TOPMETAL2, 6.0, 4.0, 60.0)


def two_tops(layout, cell):
    clean(layout, cell)
    other = layout.create_cell("other")
    box(layout, other, METAL1, 0, 0, 1, 1)


def empty(layout, cell):
    pass


CASES = {
    "clean": clean,
    "latchup": latchup,
    "metal1_e": metal1_e,
    "metal1_f": metal1_f,
    "metal3_e": metal3_e,
    "metal5_f": metal5_f,
    "topmetal2": topmetal2,
    "two_tops": two_tops,
    "empty": empty,
}

if len(sys.argv) != 2:
    sys.exit("usage: make_cases.py OUT_DIR")
out_dir = sys.argv[1]
os.makedirs(out_dir, exist_ok=True)
for name, draw in CASES.items():
    layout, cell = new_layout()
    draw(layout, cell)
    layout.write(os.path.join(out_dir, f"{name}.gds"))
with open(os.path.join(out_dir, "garbled.gds"), "w") as handle:
    handle.write("this is not a GDS stream\n")
