# ------------------------------------------------------------------
# draw_cases.py: guard-ring test layouts, drawn in KLayout
# ------------------------------------------------------------------

import os

import pya

# layer and datatype
L = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon1":     (66, 44),
    "li1":        (67, 20),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1_label": (68, 5),
    "via":        (68, 44),
    "met2":       (69, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "hvi":        (75, 20),
}
SIDES = ("left", "right", "bottom", "top")

# contact sizes and pitches, um
CONTACT     = 0.17
LICON_PITCH = 0.34
MCON_PITCH  = 0.36
VIA         = 0.15


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ota_fc")

    def cell(self, name):
        sub = self.layout.create_cell(name)
        self.top.insert(pya.DCellInstArray(sub.cell_index(), pya.DTrans()))
        return sub

    def layer(self, name):
        layer, datatype = L[name]
        return self.layout.layer(layer, datatype)

    def box(self, cell, name, x1, y1, x2, y2):
        cell.shapes(self.layer(name)).insert(pya.DBox(x1, y1, x2, y2))

    def square(self, cell, name, x, y, size):
        self.box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def region(self, cell, name, region):
        cell.shapes(self.layer(name)).insert(region)

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name)).insert(pya.DText(text, x, y))

    def write(self, path):
        self.layout.write(path)


# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

# poly finger with a contacted head
def finger(d, cell, x, head):
    if head == "top":
        y1, y2, pad = 2.6, 6.2, (5.7, 6.2)
    else:
        y1, y2, pad = 1.8, 5.4, (1.8, 2.3)
    d.box(cell, "poly", x, y1, x + 0.5, y2)
    yc = (pad[0] + pad[1]) / 2
    d.square(cell, "licon1", x + 0.25, yc, CONTACT)
    d.box(cell, "li1", x, pad[0], x + 0.5, pad[1])
    d.square(cell, "mcon", x + 0.25, yc, CONTACT)


# diff with fingers (left edge, head side)
def device(d, cell, x1, x2, fingers, well=True):
    d.box(cell, "diff", x1, 3.0, x2, 5.0)
    d.box(cell, "psdm" if well else "nsdm", x1 - 0.125, 2.875, x2 + 0.125, 5.125)
    for x, head in fingers:
        finger(d, cell, x, head)
    edges = sorted([x1] + [x for x, _ in fingers] + [x + 0.5 for x, _ in fingers] + [x2])
    for left, right in zip(edges[0::2], edges[1::2]):
        xc = (left + right) / 2
        d.box(cell, "li1", xc - 0.085, 3.2, xc + 0.085, 4.8)
        for y in (3.4, 4.0, 4.6):
            d.square(cell, "licon1", xc, y, CONTACT)


def well(d, cell, x1, y1, x2, y2):
    d.box(cell, "nwell", x1, y1, x2, y2)
    d.box(cell, "hvi", x1, y1, x2, y2)


# ------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------

# Four abutting rectangles, the way Magic writes a ring.
def frame(x1, y1, x2, y2, width):
    return [pya.DBox(x1, y1, x2, y1 + width), pya.DBox(x1, y2 - width, x2, y2),
            pya.DBox(x1, y1 + width, x1 + width, y2 - width), pya.DBox(x2 - width, y1 + width, x2, y2 - width)]


def centres(start, stop, pitch):
    n = int((stop - start) / pitch + 1e-9) + 1
    offset = start + ((stop - start) - (n - 1) * pitch) / 2
    return [offset + i * pitch for i in range(n)]


# contact centres, corners excluded
def side_points(x1, y1, x2, y2, width, side, pitch):
    h = width / 2
    if side in ("left", "right"):
        x = x1 + h if side == "left" else x2 - h
        return [(x, y) for y in centres(y1 + width + 0.2, y2 - width - 0.2, pitch)]
    y = y1 + h if side == "bottom" else y2 - h
    return [(x, y) for x in centres(x1 + width + 0.2, x2 - width - 0.2, pitch)]


# gap is (side, position, length), cut from the tap, li1 and met1 with every contact it touches. licons and
# mcons are {side: count}, which leave that side with 0 contacts or 1 in the middle.
def ring(d, name, x1, y1, x2, y2, width=0.5, implant="nsdm", gap=None, licons=None, mcons=None):
    cell = d.cell(name)
    cut = pya.Region()
    if gap:
        side, at, length = gap
        w = width + 0.1
        cut = pya.Region(pya.DBox(x2 - w, at, x2 + 0.1, at + length).to_itype(d.layout.dbu)
                         if side == "right" else pya.DBox(x1 - 0.1, at, x1 + w, at + length).to_itype(d.layout.dbu))
    for layer in ("tap", "li1", "met1"):
        for rect in frame(x1, y1, x2, y2, width):
            d.region(cell, layer, pya.Region(rect.to_itype(d.layout.dbu)) - cut)
    e = 0.125
    outer = pya.Region(pya.DBox(x1 - e, y1 - e, x2 + e, y2 + e).to_itype(d.layout.dbu))
    inner = pya.Region(pya.DBox(x1 + width + e, y1 + width + e, x2 - width - e, y2 - width - e).to_itype(d.layout.dbu))
    d.region(cell, implant, (outer - inner) - cut)
    for layer, pitch, counts in (("licon1", LICON_PITCH, licons or {}), ("mcon", MCON_PITCH, mcons or {})):
        for side in SIDES:
            points = side_points(x1, y1, x2, y2, width, side, pitch)
            count = counts.get(side)
            if count is not None:
                points = points[len(points) // 2: len(points) // 2 + count]
            for x, y in points:
                square = pya.DBox(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
                if not (pya.Region(square.to_itype(d.layout.dbu)) & cut).is_empty():
                    continue
                cell.shapes(d.layer(layer)).insert(square)
    return cell


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------

# ABBA pair, INP headed at the top
def pair(d):
    cell = d.cell("pair")
    well(d, cell, 0.0, -0.4, 12.0, 8.4)
    device(d, cell, 3.0, 9.0, [(3.5, "top"), (5.0, "bottom"), (6.5, "bottom"), (8.0, "top")])
    d.box(cell, "met1", 3.3, 5.7, 8.7, 6.2)
    d.box(cell, "met1", 4.8, 1.8, 7.2, 2.3)
    d.square(cell, "via", 6.0, 2.05, VIA)
    d.box(cell, "met2", 5.7, 1.8, 6.3, 2.3)
    return cell


def pair_labels(d):
    d.label("met1_label", "INP", 6.0, 5.95)
    d.label("met2", "INN", 6.0, 2.05)


def base(ring_args=None, rail="VDD", labels=True):
    d = Drawing()
    pair(d)
    if labels:
        pair_labels(d)
    if ring_args is not False:
        ring(d, "ring", 1.0, 0.6, 11.0, 7.4, **(ring_args or {}))
        if rail:
            d.label("met1_label", rail, 1.25, 4.0)
    return d


# third transistor outside ring and well
def third(d, net):
    cell = d.cell("third")
    device(d, cell, 13.5, 15.5, [(14.25, "top")], well=False)
    d.box(cell, "met1", 14.0, 5.7, 15.0, 6.2)
    d.label("met1_label", net, 14.5, 5.95)


def untied():
    d = base(rail=None)
    cell = d.cell("vdd_strap")
    d.box(cell, "met1", 12.5, 0.0, 13.0, 8.0)
    d.label("met1_label", "VDD", 12.75, 4.0)
    return d


def ptap():
    d = Drawing()
    pair(d)
    pair_labels(d)
    ring(d, "ring", -1.5, -1.9, 13.5, 9.9, implant="psdm")
    d.label("met1_label", "VSS", -1.25, 4.0)
    return d


# one ring a device, met1 strapped
def two_rings():
    d = Drawing()
    cell = d.cell("pair")
    well(d, cell, 0.0, -0.4, 15.0, 8.4)
    device(d, cell, 2.5, 5.5, [(3.0, "top"), (4.5, "top")])
    device(d, cell, 9.5, 12.5, [(10.0, "top"), (11.5, "top")])
    d.box(cell, "met1", 2.8, 5.7, 5.2, 6.2)
    d.box(cell, "met1", 9.8, 5.7, 12.2, 6.2)
    ring(d, "ring_inp", 1.0, 0.6, 7.0, 7.4)
    ring(d, "ring_inn", 8.0, 0.6, 14.0, 7.4)
    d.box(cell, "met1", 7.0, 3.5, 8.0, 4.0)
    d.label("met1_label", "INP", 4.0, 5.95)
    d.label("met1_label", "INN", 11.0, 5.95)
    d.label("met1_label", "VDD", 1.25, 4.0)
    return d


def with_third(net):
    d = base()
    third(d, net)
    return d


# The layouts exercise the guard-ring check and are not DRC-clean.
CASES = {
    "ring":           lambda: base(),
    "gap":            lambda: base({"gap": ("right", 4.0, 0.34)}),
    "gap_narrow":     lambda: base({"gap": ("right", 4.0, 0.01)}),
    "no_ring":        lambda: base(False),
    "no_licon_side":  lambda: base({"licons": {"left": 0}}),
    "one_licon_side": lambda: base({"licons": {"left": 1}}),
    "no_mcon_side":   lambda: base({"mcons": {"top": 0}}),
    "untied":         untied,
    "wrong_rail":     lambda: base(rail="VSS"),
    "ptap":           ptap,
    "no_labels":      lambda: base(labels=False),
    "third":          lambda: with_third("BIAS"),
    "third_on_inp":   lambda: with_third("INP"),
    "two_rings":      two_rings,
}

# one GDS a case
for case, draw in CASES.items():
    draw().write(os.path.join(out, case + ".gds"))  # noqa: F821 (out is set by -rd)
