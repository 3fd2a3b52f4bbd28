# ------------------------------------------------------------------------------
# extblock.py    add EXTBlock to the rppd cells of a Magic GDS
# ------------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), and without it neither the DRC
# deck nor the extraction sees a resistor. Each rppd cell gets its poly, ends
# (5/0) and body (128/0), grown by the 0.18 um enclosure of rule Rppd.d.

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))

for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
    cell.shapes(extblock).insert(region.sized(grow).merged())

# Timestamps off, so a rebuild gives the same bytes
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(path, options)
