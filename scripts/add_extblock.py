import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN = 0.18

# Magic writes no EXTBlock for an rppd, yet reads a resistor back only where EXTBlock covers its
# body. Its own output rule would cover the body and both heads, grown by 0.18 um.
if len(sys.argv) != 2:
    sys.exit("usage: add_extblock.py LAYOUT.gds")
path = sys.argv[1]
layout = db.Layout()
try:
    layout.read(path)
except Exception as error:
    sys.exit(f"add_extblock: cannot read {path}: {error}")

gatpoly = layout.layer(*GATPOLY)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)
margin = int(round(MARGIN / layout.dbu))
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        sys.exit(f"add_extblock: {cell.name} has no PolyRes")
    cover = (body + db.Region(cell.shapes(gatpoly))).merged().sized(margin)
    cell.shapes(extblock).clear()
    cell.shapes(extblock).insert(cover)
    count += 1
layout.write(path)
print(f"add_extblock: EXTBlock on {count} rppd cell(s)")
