# EXTBlock for Magic's rppd

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18
BRIDGE_UM = 0.16

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
poly = layout.layer(*GATPOLY)
marker = layout.layer(*POLYRES)
block = layout.layer(*EXTBLOCK)

# Cover each resistor's poly in its own cell, so that the cell reads back as a device
grow = int(round(GROW_UM / layout.dbu))
bridge = int(round(BRIDGE_UM / layout.dbu))
for cell in layout.each_cell():
    if not cell.shapes(marker).is_empty():
        body = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(marker))
        cell.shapes(block).insert(body.sized(grow).merged())

# Close the gaps between neighbours that are below the spacing rule, in the top cell
bodies = db.Region(top.begin_shapes_rec(marker))
resistors = (db.Region(top.begin_shapes_rec(poly)).interacting(bodies) + bodies).merged()
if resistors.is_empty():
    sys.exit(f"extblock: no rppd in {path}")
cover = resistors.sized(grow).sized(bridge).sized(-bridge).merged()
top.shapes(block).insert(cover)
layout.write(path)
print(f"extblock: {resistors.count()} resistors under {cover.count()} EXTBlock shapes in {path}")
