# ============================================================================
# lef_pins_cell.py -- GDS of the LEF pin check cases
# ============================================================================

import pya

layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell(globals().get("name", "pins_cell"))


def draw(layer, datatype, left, bottom, right, top):
    index = layout.layer(layer, datatype)
    cell.shapes(index).insert(pya.DBox(left, bottom, right, top))


# rails that set the metal extent to the LEF SIZE box
draw(68, 20, -10, -5, 10, -4.5)
draw(68, 20, -10, 14.5, 10, 15)

# two MIM plates on either side of x = 0
if globals().get("plates", "1") == "1":
    for left, right in ((-8, -1), (1, 8)):
        draw(70, 20, left - 0.2, 1.8, right + 0.2, 12.2)
        draw(89, 44, left, 2, right, 12)

layout.write(out)
