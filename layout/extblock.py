import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Magic writes rppd without EXTBlock, which the kit's extraction needs to find the resistor. It
# covers the resistor body with its poly heads, grown by 0.18 um as the kit's own cells draw it.
source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
block = (body + poly.interacting(body)).merged().sized(int(round(0.18 / layout.dbu)))
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(target)
