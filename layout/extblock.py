"""Adds EXTBlock (111/0) over every salicide block (28/0), which Magic leaves out of its rppd cells."""
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
salicide_block = layout.layer(28, 0)
ext_block = layout.layer(111, 0)
for cell in layout.each_cell():
    cell.shapes(ext_block).insert(cell.shapes(salicide_block))
layout.write(sys.argv[1])
