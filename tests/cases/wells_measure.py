# ============================================================================
# wells_measure.py -- PW and XN well area and perimeter from a GDS
# ============================================================================
# klayout -b -r wells_measure.py -rd gds=PATH prints one line a well:
# NAME AREA_UM2 PERIMETER_UM

import sys
import pya

layout = pya.Layout()
try:
    layout.read(gds)
except Exception as problem:
    print("cannot read %s: %s" % (gds, problem))
    sys.exit(1)
top = layout.top_cell()
scale = layout.dbu


def region(layer, datatype):
    return pya.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


# PW is the hole of the n-well inside the deep n-well; the XN well is the
# n-well island that the deep n-well's own n-well does not touch.
nwell = region(64, 20)
deep = region(64, 18)
pw = (deep - nwell).merged()
islands = [shape for shape in nwell.each() if not pya.Region(shape).interacting(deep).count()]
if pw.count() != 1 or len(islands) != 1:
    print("expected one PW and one XN well, found %d and %d" % (pw.count(), len(islands)))
    sys.exit(1)

print("pw %.4f %.4f" % (pw.area() * scale * scale, pw.perimeter() * scale))
xn = pya.Region(islands[0])
print("xn %.4f %.4f" % (xn.area() * scale * scale, xn.perimeter() * scale))
