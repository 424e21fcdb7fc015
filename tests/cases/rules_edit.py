# ============================================================================
# rules_edit.py -- built driver cell with one layout defect each
# ============================================================================

import os
import sys

import pya

NWELL  = (64, 20)
DNWELL = (64, 18)
TAP    = (65, 44)
PSDM   = (94, 20)
MET1   = (68, 20)
STEP   = 5    # one grid step in dbu


class Edited:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.read(gds)
        self.cell = self.layout.cell(top)
        if self.cell is None:
            print("rules_edit.py: %s has no cell %s" % (gds, top))
            sys.exit(1)
        self.box = self.cell.bbox()
        self.axis = (self.box.left + self.box.right) // 2

    def instance(self, suffix, side):
        for inst in self.cell.each_inst():
            if not inst.cell.name.endswith(suffix):
                continue
            left = inst.bbox().center().x < self.axis
            if side == "any" or left == (side == "left"):
                return inst
        print("rules_edit.py: no %s instance on the %s" % (suffix, side))
        sys.exit(1)

    # A slit of one grid step across the outer ring's top side, at the axis.
    # No tap or met1 but the ring's lies within 1 um of the top edge.
    def open_ring(self):
        self.cell.flatten(-1, True)
        box = self.box
        slit = pya.Region(pya.Box(self.axis, box.top - 1000, self.axis + STEP, box.top))
        for number in (TAP, MET1):
            shapes = self.cell.shapes(self.layout.layer(*number))
            kept = pya.Region(shapes) - slit
            shapes.clear()
            shapes.insert(kept)

    # A slit of one grid step up from the middle of the XN n-well (the
    # n-well outside the deep n-well, left of the axis) through the first
    # p-tap above it, in that tap and the met1 over it only.
    def open_collector(self):
        self.cell.flatten(-1, True)
        region = lambda number: pya.Region(self.cell.begin_shapes_rec(self.layout.layer(*number)))
        wells = region(NWELL).merged().not_interacting(region(DNWELL))
        well = [p for p in wells.each() if p.bbox().center().x < self.axis][0].bbox()
        slit = pya.Region(pya.Box(well.center().x, well.top, well.center().x + STEP, self.box.top))
        ptap = (region(TAP) & region(PSDM)).merged()
        cut = (ptap & slit).merged()
        first = min(cut.each(), key=lambda p: p.bbox().bottom).bbox()
        cut = pya.Region(first)
        for number in (TAP, MET1):
            shapes = self.cell.shapes(self.layout.layer(*number))
            kept = pya.Region(shapes) - cut
            shapes.clear()
            shapes.insert(kept)

    # MN to the left of the ring, CN above it
    def gate_out(self):
        mn = self.instance("_MN", "any")
        mn.transform(pya.Trans(self.box.left - mn.bbox().right - 2000, 0))

    def cap_out(self):
        cn = self.instance("_CN", "left")
        cn.transform(pya.Trans(0, self.box.top - cn.bbox().bottom + 2000))

    def move_cn(self):
        self.instance("_CN", "left").transform(pya.Trans(STEP, 0))

    def move_cp(self):
        self.instance("_CN", "right").transform(pya.Trans(STEP, 0))

    def lift_cp(self):
        self.instance("_CN", "right").transform(pya.Trans(0, STEP))

    def drop_cp(self):
        self.instance("_CN", "right").delete()

    # a third capacitor, above the cell
    def extra_cap(self):
        cn = self.instance("_CN", "left")
        copy = self.cell.insert(pya.CellInstArray(cn.cell_index, cn.trans))
        copy.transform(pya.Trans(0, self.box.top - cn.bbox().bottom + 2000))


EDITS = ("open_ring", "open_collector", "gate_out", "cap_out", "move_cn", "move_cp", "lift_cp",
         "drop_cp", "extra_cap")

# KLayout starts in about two seconds, so one run writes every edit.
os.makedirs(folder, exist_ok=True)
for name in EDITS:
    edited = Edited()
    getattr(edited, name)()
    edited.layout.write(os.path.join(folder, name + ".gds"))
