# ============================================================================
# rules_draw.py -- small cells for the guard-ring rule
# ============================================================================

import os

import pya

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
    "met3":   (70, 20),
    "via3":   (70, 44),
    "capm":   (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5)}
STEP = 0.005

VARIANTS = {
    "collector":            set(),
    "gate_at_ring":         {"edge_gate"},
    "gate_on_ring":         {"edge_gate", "gate_over"},
    "no_collector":         {"no_collector"},
    "collector_open":       {"collector_cut_tap", "collector_cut_metal"},
    "collector_metal_open": {"collector_cut_metal"},
    "collector_floating":   {"no_strap"},
    "collector_foreign":    {"wide_collector"},
    "guard_open":           {"guard_cut_tap", "guard_cut_metal"},
    "guard_metal_open":     {"guard_cut_metal"},
    "guard_off_ground":     {"label_apart"},
    "no_label":             {"no_label"},
    "ground_split":         {"second_ground"},
    "guard_on_vdd":         {"vdd_on_guard"},
    "capm_out":             {"capm_out"},
    "well_past_dnwell":     {"well_past"},
    "no_devices":           {"no_devices"},
    "small_ring_first":     {"small_first", "guard_cut_tap", "guard_cut_metal"},
    "small_ring_after":     {"small_after", "guard_cut_tap", "guard_cut_metal"},
    "small_ring_open":      {"small_after", "small_cut"},
}


class Cell:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("rules_cell")

    def put(self, key, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[key])).insert(pya.DBox(x0, y0, x1, y1))

    def label(self, key, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[key])).insert(pya.DText(text, x, y))

    def cut(self, keys, x0, y0, x1, y1):
        slit = pya.Region(pya.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu))
        for key in keys:
            shapes = self.cell.shapes(self.layout.layer(*LAYERS[key]))
            kept = pya.Region(shapes) - slit
            shapes.clear()
            shapes.insert(kept)

    # p-tap ring on the centre line of a box, li and met1 over it, a contact
    # stack at the middle of each side
    def ptap_ring(self, x0, y0, x1, y1, width):
        half = width / 2
        for key in ("tap", "psdm", "li", "met1"):
            self.put(key, x0 - half, y0 - half, x1 + half, y0 + half)
            self.put(key, x0 - half, y1 - half, x1 + half, y1 + half)
            self.put(key, x0 - half, y0 - half, x0 + half, y1 + half)
            self.put(key, x1 - half, y0 - half, x1 + half, y1 + half)
        middle_x = (x0 + x1) / 2
        middle_y = (y0 + y1) / 2
        for x, y in ((middle_x, y0), (middle_x, y1), (x0, middle_y), (x1, middle_y)):
            for key in ("licon", "mcon"):
                self.put(key, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def transistor(self, x, y, implant):
        self.put("diff", x - 1, y - 0.5, x + 1, y + 0.5)
        self.put(implant, x - 1.125, y - 0.625, x + 1.125, y + 0.625)
        self.put("poly", x - 0.1, y - 1, x + 0.1, y + 1)

    def ntap(self, x, y, name):
        self.put("tap", x - 0.5, y - 0.35, x + 0.5, y + 0.35)
        self.put("nsdm", x - 0.625, y - 0.475, x + 0.625, y + 0.475)
        self.put("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.put("li", x - 0.5, y - 0.35, x + 0.5, y + 0.35)
        if name:
            self.label("li", name, x, y)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw(flags):
    drawn = Cell()

    # p-tap ring of the substrate nFET alone, on no named net
    def small_ring():
        drawn.ptap_ring(1.5, 1.3, 4.5, 3.7, 0.3)
        if "small_cut" in flags:
            drawn.cut(["tap", "met1"], 3, 3.5, 3 + STEP, 3.9)

    # guard ring on VSS, the nFET's own ring drawn before or after it
    if "small_first" in flags:
        small_ring()
    drawn.ptap_ring(-20, -10, 20, 20, 0.6)
    if "small_after" in flags:
        small_ring()

    if "label_apart" in flags:
        drawn.put("met1", -1, -6, 1, -5)
        drawn.label("met1", "VSS", 0, -5.5)
    elif "no_label" not in flags:
        drawn.label("met1", "VSS", -20, 5)
    if "second_ground" in flags:
        drawn.put("met1", -1, -6, 1, -5)
        drawn.label("met1", "VSS", 0, -5.5)
    if "vdd_on_guard" in flags:
        drawn.label("met1", "VDD", 20, 5)
    if "guard_cut_tap" in flags:
        drawn.cut(["tap"], 0, 19, STEP, 21)
    if "guard_cut_metal" in flags:
        drawn.cut(["met1"], 0, 19, STEP, 21)

    if "no_devices" not in flags:
        # substrate nFET
        drawn.transistor(3, 2.5, "nsdm")

        # XN n-well with a pFET and its n-tap
        drawn.put("nwell", -10, 0, -4, 6)
        drawn.transistor(-7, 2.5, "psdm")
        drawn.ntap(-9, 5, "XN")

        # VDD n-well, needs no collector
        drawn.put("nwell", 2, 8, 8, 12)
        drawn.transistor(5, 10, "psdm")
        drawn.ntap(3, 11.3, "VDD")

        # n-well inside the deep n-well, needs no collector
        drawn.put("dnwell", 9, -1, 17, 7)
        drawn.put("nwell", 10, 0, 17 + STEP if "well_past" in flags else 16, 6)
        drawn.ntap(13, 3, "")

        # MIM capacitor
        y = 25 if "capm_out" in flags else 10.5
        drawn.put("met3", -16, y - 0.5, -11, y + 4.5)
        drawn.put("capm", -15.5, y, -11.5, y + 4)
        drawn.put("via3", -13.6, y + 1.9, -13.4, y + 2.1)

        # collector ring of the XN n-well, strapped in met1 to the guard ring
        if "no_collector" not in flags:
            right = 5 if "wide_collector" in flags else -3
            drawn.ptap_ring(-11, -1, right, 7, 0.4)
            if "no_strap" not in flags:
                drawn.put("met1", -20, 2.8, -11, 3.2)
            if "collector_cut_tap" in flags:
                drawn.cut(["tap"], -7, 6.5, -7 + STEP, 7.5)
            if "collector_cut_metal" in flags:
                drawn.cut(["met1"], -7, 6.5, -7 + STEP, 7.5)

    # nFET whose gate edge lies on the ring's inner edge, or one step over it
    if "edge_gate" in flags:
        edge = -19.7 - (STEP if "gate_over" in flags else 0)
        drawn.put("diff", edge, -4.5, edge + 1.2, -3.5)
        drawn.put("poly", edge, -5, edge + 0.2, -3)

    return drawn.layout


# KLayout starts in about two seconds, so one run writes every variant.
os.makedirs(folder, exist_ok=True)
for name, flags in VARIANTS.items():
    draw(flags).write(os.path.join(folder, name + ".gds"))
