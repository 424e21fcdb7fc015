# ============================================================================
# lef_pins.py -- LEF pins against the cell edge and MIM plates
# ============================================================================

import os
import re
import sys
from decimal import Decimal, InvalidOperation

import pya

GRID_NM = 5
CAPM = (89, 44)
METALS = [(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)]
COVER_LAYER = "met5"
EDGES = ("left", "bottom", "right", "top")


class Unreadable(Exception):
    pass


# ----------------------------------------------------------------------------
# LEF reader
# ----------------------------------------------------------------------------
# Only the statements that Magic's lef write gives are read. Anything else
# is refused with its line, so a shape is never passed over unseen.

def tokens(path):
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as problem:
        raise Unreadable(f"{path}: cannot be read ({problem})")
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].replace(";", " ; ")
        found.extend((word, number) for word in line.split())
    return found


class Lef:
    def __init__(self, path):
        self.path = path
        self.words = tokens(path)
        self.place = 0
        self.macros = {}
        self.read_library()

    def fail(self, message, number=None):
        if number is None:
            number = self.words[min(self.place, len(self.words) - 1)][1] if self.words else 1
        raise Unreadable(f"{self.path}:{number}: {message}")

    def next(self):
        if self.place >= len(self.words):
            self.fail("ends inside a statement")
        word = self.words[self.place]
        self.place += 1
        return word[0]

    def statement(self):
        words = []
        while True:
            word = self.next()
            if word == ";":
                return words
            words.append(word)

    def nanometres(self, text):
        try:
            value = Decimal(text) * 1000
        except InvalidOperation:
            self.fail(f"'{text}' is not a number")
        if value != value.to_integral_value():
            self.fail(f"{text} is finer than 1 nm")
        return int(value)

    def end(self, name):
        word = self.next()
        if word != name:
            self.fail(f"END {word} closes {name}")

    # statements

    def read_library(self):
        while self.place < len(self.words):
            word = self.next()
            if word in ("VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS"):
                self.statement()
            elif word == "UNITS":
                self.read_units()
            elif word == "MACRO":
                name = self.next()
                if name in self.macros:
                    self.fail(f"macro {name} is given twice")
                self.macros[name] = self.read_macro(name)
            elif word == "END":
                self.end("LIBRARY")
                if self.place < len(self.words):
                    self.fail("text after END LIBRARY")
                return
            else:
                self.fail(f"'{word}' is not read")
        self.fail("has no END LIBRARY")

    def read_units(self):
        while True:
            word = self.next()
            if word == "END":
                self.end("UNITS")
                return
            words = self.statement()
            if word == "DATABASE" and words[:1] == ["MICRONS"]:
                continue
            self.fail(f"units '{word}' are not read")

    def read_macro(self, name):
        macro = {"origin": (0, 0), "size": None, "pins": {}, "obstructions": [], "line": self.words[self.place - 1][1]}
        while True:
            word = self.next()
            if word in ("CLASS", "FOREIGN", "SYMMETRY", "SITE", "PROPERTY"):
                self.statement()
            elif word == "ORIGIN":
                words = self.statement()
                if len(words) != 2:
                    self.fail("ORIGIN needs x and y")
                macro["origin"] = tuple(self.nanometres(word) for word in words)
            elif word == "SIZE":
                words = self.statement()
                if len(words) != 3 or words[1] != "BY":
                    self.fail("SIZE needs 'width BY height'")
                macro["size"] = (self.nanometres(words[0]), self.nanometres(words[2]))
            elif word == "PIN":
                pin = self.next()
                if pin in macro["pins"]:
                    self.fail(f"pin {pin} is given twice")
                macro["pins"][pin] = self.read_pin(pin)
            elif word == "OBS":
                macro["obstructions"].extend(self.read_shapes())
            elif word == "END":
                self.end(name)
                if macro["size"] is None:
                    self.fail(f"macro {name} has no SIZE", macro["line"])
                return macro
            else:
                self.fail(f"'{word}' is not read")

    def read_pin(self, name):
        shapes = []
        while True:
            word = self.next()
            if word in ("DIRECTION", "USE", "SHAPE") or word.startswith("ANTENNA"):
                self.statement()
            elif word == "PORT":
                shapes.extend(self.read_shapes())
            elif word == "END":
                self.end(name)
                return shapes
            else:
                self.fail(f"'{word}' is not read")

    # Rectangles of a PORT or OBS block, each as (layer, x1, y1, x2, y2) in nm.
    def read_shapes(self):
        shapes = []
        layer = None
        while True:
            word = self.next()
            if word == "LAYER":
                words = self.statement()
                if len(words) not in (1, 3):
                    self.fail("LAYER needs a name")
                layer = words[0]
            elif word == "RECT":
                words = self.statement()
                if words[:1] == ["MASK"]:
                    words = words[2:]
                if len(words) != 4:
                    self.fail("RECT needs four coordinates")
                if layer is None:
                    self.fail("RECT before any LAYER")
                x1, y1, x2, y2 = (self.nanometres(word) for word in words)
                if x1 >= x2 or y1 >= y2:
                    self.fail("RECT has no area")
                shapes.append((layer, x1, y1, x2, y2))
            elif word == "CLASS":
                self.statement()
            elif word == "END":
                return shapes
            else:
                self.fail(f"'{word}' is not read")


# ----------------------------------------------------------------------------
# GDS plates
# ----------------------------------------------------------------------------
# Regions are taken to 1 nm units, the unit of the LEF reader.

def gds_cell(path, name):
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise Unreadable(f"{path}: cannot be read as GDS ({str(problem).splitlines()[0]})")
    cell = layout.cell(name)
    if cell is None:
        raise Unreadable(f"{path} has no cell {name}")
    scale = pya.ICplxTrans(layout.dbu / 0.001)

    def region(pairs):
        found = pya.Region()
        for layer, datatype in pairs:
            index = layout.find_layer(layer, datatype)
            if index is not None:
                found += pya.Region(cell.begin_shapes_rec(index))
        return found.transformed(scale).merged()

    return region([CAPM]), region(METALS)


def rectangles(shapes, offset=(0, 0)):
    found = pya.Region()
    for _, x1, y1, x2, y2 in shapes:
        found.insert(pya.Box(x1 + offset[0], y1 + offset[1], x2 + offset[0], y2 + offset[1]))
    return found


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def edge_gaps(shape, box):
    _, x1, y1, x2, y2 = shape
    return {"left": x1 - box[0], "bottom": y1 - box[1], "right": box[2] - x2, "top": box[3] - y2}


def check(lef_path, gds_path, ports):
    lef = Lef(lef_path)
    if len(lef.macros) != 1:
        raise Unreadable(f"{lef_path} holds {len(lef.macros)} macros, one is expected")
    name, macro = next(iter(lef.macros.items()))
    capm, metal = gds_cell(gds_path, name)
    if capm.is_empty():
        raise Unreadable(f"{gds_path}: cell {name} has no capm ({CAPM[0]}/{CAPM[1]}), so no plate can be checked")
    if metal.is_empty():
        raise Unreadable(f"{gds_path}: cell {name} has no metal to place it by")

    # SIZE box placed at the origin
    width, height = macro["size"]
    left, bottom = -macro["origin"][0], -macro["origin"][1]
    box = (left, bottom, left + width, bottom + height)

    # The GDS is placed so that its metal fills the SIZE box. Magic writes the
    # LEF in the layout's own coordinates, where the offset is zero.
    extent = metal.bbox()
    if abs(extent.width() - width) > GRID_NM or abs(extent.height() - height) > GRID_NM:
        raise Unreadable(f"{gds_path}: the metal of {name} spans {extent.width() / 1000:g} by "
                         f"{extent.height() / 1000:g} um, the LEF SIZE is {width / 1000:g} by "
                         f"{height / 1000:g} um, so the two cannot be placed together")
    offset = (extent.left - box[0], extent.bottom - box[1])

    failures = []
    lines = []
    pins = macro["pins"]

    # (1) pins of the ports
    for port in ports:
        if port not in pins:
            failures.append(f"(1) port {port} has no PIN")

    for pin in [port for port in ports if port in pins] + sorted(set(pins) - set(ports)):
        shapes = pins[pin]
        if not shapes:
            failures.append(f"(2) pin {pin} has no rectangle")
            continue

        # (2) one layer
        layers = sorted(set(shape[0] for shape in shapes))
        if len(layers) != 1:
            failures.append(f"(2) pin {pin} is on {len(layers)} layers ({', '.join(layers)})")

        # (3) at the cell edge, the nearest rectangle and side taken
        nearest = None
        for shape in shapes:
            gaps = edge_gaps(shape, box)
            if min(gaps.values()) < -GRID_NM:
                failures.append(f"(3) pin {pin} has a {shape[0]} rectangle outside the SIZE box")
            for edge in EDGES:
                if nearest is None or gaps[edge] < nearest[0]:
                    nearest = (gaps[edge], edge, shape[0])
        gap, edge, layer = nearest
        if gap > GRID_NM:
            failures.append(f"(3) pin {pin} comes no nearer than {gap / 1000:g} um to the cell edge "
                            f"({layer}, {edge})")

        # (4) clear of the plates
        over = rectangles(shapes, offset) & capm
        if not over.is_empty():
            failures.append(f"(4) pin {pin} lies over a MIM plate on {over.area() / 1e6:g} um2")

        lines.append(f"  {pin:<4} {edge:<6} {gap / 1000:>8g} um  {', '.join(layers)}")

    # (5) plates under a met5 obstruction
    cover = rectangles([shape for shape in macro["obstructions"] if shape[0] == COVER_LAYER], offset)
    bare = capm - cover
    if not bare.is_empty():
        failures.append(f"(5) {bare.area() / 1e6:g} um2 of the MIM plates has no {COVER_LAYER} OBS over it")

    return name, lines, failures, capm.count()


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main():
    names = globals()
    for required in ("lef", "gds"):
        if required not in names:
            print(f"lef-check: -rd {required}=PATH is needed (klayout -b -r layout/lef_pins.py"
                  " -rd lef=CELL.lef -rd gds=CELL.gds [-rd ports='IN OUT VDD VSS'])", file=sys.stderr)
            return 2
    ports = names.get("ports", "IN OUT VDD VSS").split()
    try:
        name, lines, failures, plates = check(names["lef"], names["gds"], ports)
    except Unreadable as problem:
        print(f"lef-check: {problem}", file=sys.stderr)
        return 2

    print(f"lef-check {name}: {len(lines)} pins, {plates} MIM plates, nearest edge of each pin")
    for line in lines:
        print(line)
    for failure in failures:
        print(f"lef-check {name}: {failure}")
    if failures:
        print(f"lef-check {name}: {len(failures)} failure{'' if len(failures) == 1 else 's'}")
        return 1
    print(f"lef-check {name}: pass")
    return 0


sys.exit(main())
