# ----------------------------------------------------------------------------
# gds_shapes.py: list a GDS cell's boxes and texts
# ----------------------------------------------------------------------------
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
if layout.dbu != 0.001:
    sys.exit("unexpected database unit %g" % layout.dbu)
cell = layout.cell(sys.argv[2])
if cell is None:
    sys.exit("no cell " + sys.argv[2])
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in cell.shapes(index).each():
        if shape.is_text():
            text = shape.text
            print("text %d/%d %d %d %s" % (info.layer, info.datatype, text.x, text.y, text.string))
        elif shape.is_box():
            box = shape.box
            print("box %d/%d %d %d %d %d" % (info.layer, info.datatype, box.left, box.bottom, box.right, box.top))
        else:
            polygon = shape.polygon
            if not polygon.is_box():
                sys.exit("a shape is not a rectangle")
            box = polygon.bbox()
            print("box %d/%d %d %d %d %d" % (info.layer, info.datatype, box.left, box.bottom, box.right, box.top))
