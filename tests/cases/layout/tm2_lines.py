# duitap test case: TopMetal2 rectangles for the check of layout/tm2_space.py
# klayout -zz -r tests/cases/layout/tm2_lines.py, with TM2_BOXES = "x1,y1,x2,y2;..." in um and the GDS to write
# in PA_CORE_GDS

import os

import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("tm2_lines")
metal = layout.layer(134, 0)
for text in os.environ["TM2_BOXES"].split(";"):
    x1, y1, x2, y2 = (float(value) for value in text.split(","))
    top.shapes(metal).insert(pya.DBox(x1, y1, x2, y2))
layout.write(os.environ["PA_CORE_GDS"])
