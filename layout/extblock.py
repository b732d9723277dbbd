"""Adds EXTBlock (111/0) over each poly resistor of a GDS that Magic wrote, which leaves that layer out."""

import sys

import klayout.db as db

POLY, SALBLOCK, EXTBLOCK = (5, 0), (28, 0), (111, 0)
MARGIN_UM = 0.18

layout = db.Layout()
layout.read(sys.argv[1])
poly, salblock, extblock = (layout.layer(*pair) for pair in (POLY, SALBLOCK, EXTBLOCK))
resistors = [cell for cell in layout.each_cell() if not cell.shapes(salblock).is_empty()]
for cell in resistors:
    region = db.Region(cell.shapes(poly)) & db.Region(cell.shapes(salblock)).sized(int(1 / layout.dbu))
    cell.shapes(extblock).insert(region.bbox().enlarged(int(round(MARGIN_UM / layout.dbu))))
layout.write(sys.argv[1])
print(f"{sys.argv[1]}: EXTBlock added to {len(resistors)} resistor cells")
