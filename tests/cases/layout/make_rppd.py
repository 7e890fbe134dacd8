import os
import sys

import klayout.db as db

# rppd.gds: one resistor cell as Magic writes it (body on PolyRes, heads on GatPoly) under a top cell;
# no_polyres.gds: a resistor cell without its body.
out_dir = sys.argv[1]
os.makedirs(out_dir, exist_ok=True)
for name, body in (("rppd", True), ("no_polyres", False)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    resistor = layout.create_cell("rppd_TEST")
    if body:
        resistor.shapes(layout.layer(128, 0)).insert(db.Box(-500, -10000, 500, 10000))
    resistor.shapes(layout.layer(5, 0)).insert(db.Box(-500, 10000, 500, 10430))
    resistor.shapes(layout.layer(5, 0)).insert(db.Box(-500, -10430, 500, -10000))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(db.Vector(2000, 0))))
    layout.write(os.path.join(out_dir, f"{name}.gds"))
