# ============================================================================
# mirrored_pair.py -- MIM pair reflected about the cell axis
# ============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_cell import Undecided, load  # noqa: E402

# ----------------------------------------------------------------------------
# Layers (sky130 GDS numbers)
# ----------------------------------------------------------------------------

CAPM = (89, 44)
VIA3 = (70, 44)
MET3 = (70, 20)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def um(value, dbu):
    return "%.3f" % (value * dbu)


def span(box, dbu):
    return "(%s %s %s %s)" % tuple(um(v, dbu) for v in (box.left, box.bottom, box.right, box.top))


# capm, the via3 inside it and the met3 plate under it. Both bottom plates
# are IN and may be drawn as one met3 shape, so each plate is cut at the axis.
def parts(capacitor, via3, met3, half):
    return [("capm", capacitor),
            ("via3", via3.inside(capacitor)),
            ("met3", met3.interacting(capacitor) & pya.Region(half))]


def compare(layer, reflected, right, dbu):
    if (reflected ^ right).is_empty():
        return None
    if reflected.is_empty() or right.is_empty():
        empty = "left" if reflected.is_empty() else "right"
        return "%s differs: the %s capacitor has none" % (layer, empty)
    mirrored = reflected.bbox()
    placed = right.bbox()
    edges = ((mirrored.left, placed.left), (mirrored.bottom, placed.bottom),
             (mirrored.right, placed.right), (mirrored.top, placed.top))
    offsets = " ".join("%+.3f" % ((there - here) * dbu) for here, there in edges)
    text = "%s differs: right %s against left reflected %s, edges off by %s um, %s um2 not shared" % (
        layer, span(placed, dbu), span(mirrored, dbu), offsets,
        "%.4f" % ((reflected ^ right).area() * dbu * dbu))
    if reflected.count() != right.count():
        text += ", %d shapes on the left and %d on the right" % (reflected.count(), right.count())
    return text


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    path = globals().get("gds", "")
    name = globals().get("top", "")
    label = name or os.path.basename(path) or "layout"
    try:
        layout, cell = load(path, name)
        label = cell.name
        dbu = layout.dbu
        capm = region(layout, cell, CAPM)
        capacitors = sorted(capm.each_merged(), key=lambda p: p.bbox().center().x)
        if len(capacitors) != 2:
            count = len(capacitors)
            print("%s: %d MIM capacitor%s, not two" % (label, count, "" if count == 1 else "s"))
            print("%s mirrored pair: fail, 1 finding" % label)
            return 1

        # Axis through the centre of the drawn shapes, texts aside.
        box = pya.Box()
        for index in layout.layer_indexes():
            box += pya.Region(cell.begin_shapes_rec(index)).bbox()
        twice = box.left + box.right
        mirror = pya.Trans(pya.Trans.M90, pya.Vector(twice, 0))
        halves = (pya.Box(box.left, box.bottom, twice // 2, box.top),
                  pya.Box(twice - twice // 2, box.bottom, box.right, box.top))

        via3 = region(layout, cell, VIA3)
        met3 = region(layout, cell, MET3)
        left, right = [parts(pya.Region(p), via3, met3, half) for p, half in zip(capacitors, halves)]
        findings = []
        for (layer, shapes), (_, other) in zip(left, right):
            text = compare(layer, shapes.transformed(mirror), other, dbu)
            if text:
                findings.append(text)
    except Undecided as problem:
        print("%s: %s" % (label, problem))
        print("%s mirrored pair: fail, cannot decide" % label)
        return 1
    except Exception as problem:
        print("%s: the rule stopped on %s: %s" % (label, type(problem).__name__, problem))
        print("%s mirrored pair: fail, cannot decide" % label)
        return 1

    axis = "axis x = %.4f um" % (twice * dbu / 2)
    for text in findings:
        print("%s: %s" % (label, text))
    if findings:
        count = len(findings)
        print("%s mirrored pair: fail, %d finding%s (%s)" % (label, count, "" if count == 1 else "s", axis))
        return 1
    print("%s mirrored pair: pass (%s)" % (label, axis))
    return 0


sys.exit(main())
