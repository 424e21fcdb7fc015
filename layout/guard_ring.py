# ============================================================================
# guard_ring.py -- guard ring and collector rings of a drawn cell
# ============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_cell import Undecided, load  # noqa: E402

# ----------------------------------------------------------------------------
# Layers (sky130 GDS numbers)
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20),
    "dnwell": (64, 18),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "psdm":   (94, 20),
    "nsdm":   (93, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "via4":   (71, 44),
    "met5":   (72, 20),
    "capm":   (89, 44),
}

# Port labels may sit on the label, pin or drawing purpose of a conductor.
LABELLED = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
LABEL_PURPOSES = (5, 16, 20)

GROUND = "VSS"
SUPPLY = "VDD"


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------
# The MIM top plate (capm) is joined to met4 by the via3 over it, and those
# vias never touch the met3 bottom plate, so via3 is split at the capm.

class Nets:
    def __init__(self, layout, cell):
        self.l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, cell, []))
        make = lambda key: self.l2n.make_layer(layout.layer(*LAYERS[key]), key)
        raw = {key: make(key) for key in LAYERS}
        self.raw = raw

        ptap = raw["tap"] & raw["psdm"]
        ntap = raw["tap"] - raw["psdm"]
        diffusion = raw["diff"] - raw["poly"]
        via3_plate = raw["via3"] & raw["capm"]
        via3_wire = raw["via3"] - raw["capm"]
        for name, region in (("ptap", ptap), ("ntap", ntap), ("sd", diffusion),
                             ("via3_plate", via3_plate), ("via3_wire", via3_wire)):
            self.l2n.register(region, name)
        self.ptap = ptap

        l2n = self.l2n
        for region in (raw["nwell"], ptap, ntap, diffusion, raw["poly"], raw["li"],
                       raw["met1"], raw["met2"], raw["met3"], raw["met4"], raw["met5"],
                       raw["capm"]):
            l2n.connect(region)
        for a, b in ((raw["nwell"], ntap),
                     (ptap, raw["licon"]), (ntap, raw["licon"]),
                     (diffusion, raw["licon"]), (raw["poly"], raw["licon"]),
                     (raw["licon"], raw["li"]),
                     (raw["li"], raw["mcon"]), (raw["mcon"], raw["met1"]),
                     (raw["met1"], raw["via1"]), (raw["via1"], raw["met2"]),
                     (raw["met2"], raw["via2"]), (raw["via2"], raw["met3"]),
                     (raw["met3"], via3_wire), (via3_wire, raw["met4"]),
                     (raw["capm"], via3_plate), (via3_plate, raw["met4"]),
                     (raw["met4"], raw["via4"]), (raw["via4"], raw["met5"])):
            l2n.connect(a, b)

        self.labels = []
        for key, number in LABELLED.items():
            for purpose in LABEL_PURPOSES:
                index = layout.find_layer(number, purpose)
                if index is None:
                    continue
                texts = l2n.make_text_layer(index, "%s_%d" % (key, purpose))
                l2n.connect(raw[key], texts)
                for text in texts.each():
                    self.labels.append(text.string)

        l2n.extract_netlist()
        circuits = list(l2n.netlist().each_circuit_top_down())
        if len(circuits) != 1:
            raise Undecided("the flattened cell gave %d circuits" % len(circuits))
        self.circuit = circuits[0]

    # Name of the one net that the shapes of region on the given layer
    # belong to, or None where they touch no net of that layer.
    def net_of(self, region, layer):
        found = set()
        for net in self.circuit.each_net():
            shapes = self.l2n.shapes_of_net(net, layer, True)
            if not (shapes & region).is_empty():
                found.add(net.expanded_name())
        if len(found) > 1:
            raise Undecided("one connected shape lies on nets %s" % ", ".join(sorted(found)))
        return found.pop() if found else None


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def um(value, dbu):
    return "%.3f" % (value * dbu)


def where(box, dbu):
    return "(%s, %s)" % (um(box.center().x, dbu), um(box.center().y, dbu))


def span(box, dbu):
    return "(%s %s %s %s)" % tuple(um(v, dbu) for v in (box.left, box.bottom, box.right, box.top))


def holes_of(region):
    holes = []
    for polygon in region.each_merged():
        for index in range(polygon.holes()):
            holes.append(pya.Region(pya.Polygon(list(polygon.each_point_hole(index)))))
    return holes


def net_text(net):
    return "net " + net if net else "no net"


# ----------------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------------

class Check:
    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.label = cell.name
        self.findings = []
        self.nets = Nets(layout, cell)
        self.raw = self.nets.raw
        self.met1 = self.raw["met1"]
        self.gates = (self.raw["poly"] & self.raw["diff"]).merged()
        self.capacitors = self.raw["capm"].merged()
        self.rings = [pya.Region(p) for p in self.nets.ptap.each_merged()]

    def find(self, text):
        self.findings.append(text)
        print("%s: %s" % (self.label, text))

    # The p-tap and the met1 over it must both be on VSS.
    def off_ground(self, ring, metal, name):
        problems = []
        for what, layer, shapes in (("p-tap", self.nets.ptap, ring), ("metal 1", self.met1, metal)):
            net = self.nets.net_of(shapes, layer)
            if net != GROUND:
                problems.append("%s: the %s is on %s, not %s" % (name, what, net_text(net), GROUND))
        return problems

    def guard_ring(self):
        devices = [("gate", p) for p in self.gates.each()]
        devices += [("MIM capacitor", p) for p in self.capacitors.each()]
        devices.sort(key=lambda d: (d[1].bbox().left, d[1].bbox().bottom))
        if not devices:
            raise Undecided("no transistor gate and no MIM capacitor in the cell")
        if not self.rings:
            self.find("no p-tap in the cell, so no guard ring")
            return

        # outermost p-tap shape
        ring = max(self.rings, key=lambda r: r.bbox().area())
        name = "guard ring %s" % span(ring.bbox(), self.dbu)
        metal = (ring & self.met1).merged()
        if not holes_of(ring):
            self.find("%s: the p-tap is open" % name)
        if metal.is_empty():
            self.find("%s: no metal 1 over the p-tap" % name)
            return
        holes = pya.Region()
        for hole in holes_of(metal):
            holes += hole
        if holes.is_empty():
            self.find("%s: the metal 1 over the p-tap is open" % name)
        for problem in self.off_ground(ring, metal, name):
            self.find(problem)
        if holes.is_empty():
            return

        for kind, polygon in devices:
            if pya.Region(polygon).not_inside(holes).count():
                self.find("%s at %s lies outside the %s" % (kind, where(polygon.bbox(), self.dbu), name))

    # Every n-well outside the deep n-well that is not on VDD needs a ring
    # of its own, whose hole holds that well and no other gate.
    def collector_rings(self):
        for polygon in self.raw["nwell"].each_merged():
            well = pya.Region(polygon)
            if not well.not_inside(self.raw["dnwell"]).count():
                continue
            net = self.nets.net_of(well, self.raw["nwell"])
            if net == SUPPLY:
                continue
            self.collector(well, "n-well %s on %s" % (span(well.bbox(), self.dbu), net_text(net)))

    def collector(self, well, name):
        foreign = self.gates.not_inside(well)
        holds = lambda hole: not well.not_inside(hole).count() and not foreign.overlapping(hole).count()

        candidates = [ring for ring in self.rings if any(holds(h) for h in holes_of(ring))]
        if not candidates:
            self.find("%s has no closed p-tap ring of its own" % name)
            return

        problems = []
        for ring in candidates:
            ring_name = "collector ring %s of the %s" % (span(ring.bbox(), self.dbu), name)
            metal = (ring & self.met1).merged()
            if metal.is_empty():
                problems.append("%s: no metal 1 over the p-tap" % ring_name)
                continue
            if not any(holds(h) for h in holes_of(metal)):
                problems.append("%s: the metal 1 over the p-tap is open" % ring_name)
                continue
            off = self.off_ground(ring, metal, ring_name)
            if not off:
                return
            problems += off
        for problem in problems:
            self.find(problem)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    path = globals().get("gds", "")
    name = globals().get("top", "")
    label = name or os.path.basename(path) or "layout"
    try:
        layout, cell = load(path, name)
        cell.flatten(-1, True)
        label = cell.name
        check = Check(layout, cell)
        if GROUND not in check.nets.labels:
            raise Undecided("no %s label on any conductor" % GROUND)
        grounds = [net.name for net in check.nets.circuit.each_net() if GROUND in net.name.split(",")]
        for joined in grounds:
            if joined != GROUND:
                raise Undecided("one net carries the labels %s" % joined)
        if not grounds:
            raise Undecided("the %s label lies on no shape" % GROUND)
        check.guard_ring()
        check.collector_rings()
    except Undecided as problem:
        print("%s: %s" % (label, problem))
        print("%s guard ring: fail, cannot decide" % label)
        return 1
    except Exception as problem:
        print("%s: the rule stopped on %s: %s" % (label, type(problem).__name__, problem))
        print("%s guard ring: fail, cannot decide" % label)
        return 1
    if check.findings:
        count = len(check.findings)
        print("%s guard ring: fail, %d finding%s" % (label, count, "" if count == 1 else "s"))
        return 1
    print("%s guard ring: pass" % label)
    return 0


sys.exit(main())
