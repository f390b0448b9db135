# ------------------------------------------------------------------
# guard_ring_klayout.py: guard-ring check on a GDS, inside KLayout
# ------------------------------------------------------------------

import sys

import pya

# SKY130 GDS layers
DRAW, PIN, LABEL = 20, 16, 5    # datatypes
CONDUCTORS       = {"poly": 66, "li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
CUTS             = {"licon1": (66, 44), "mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44),
                    "via4": (71, 44)}
DEVICE           = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44)}
STACK            = ["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]

# nets judged
PAIR = ("INP", "INN")
RAIL = {"n-tap": "VDD", "p-tap": "VSS"}

GDS_HEADER = b"\x00\x06\x00\x02"


# reason of the FAIL line
class Fail(Exception):
    pass


def say(text):
    print("guard ring: " + text, flush=True)


# ------------------------------------------------------------------
# layout and nets
# ------------------------------------------------------------------

# flattened cell, merged layers, nets and top-cell texts
class Layout:
    def __init__(self, path, name):
        # GDS and cell
        try:
            with open(path, "rb") as stream:
                head = stream.read(4)
        except OSError as error:
            raise Fail(f"cannot open the GDS {path}: {error.strerror}")
        if head != GDS_HEADER:
            raise Fail(f"{path} is not a GDSII stream (it starts {head.hex() or 'empty'}, not 00060002)")
        self.layout = pya.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise Fail(f"cannot read the GDS {path}: {str(error).splitlines()[0]}")
        cell = self.layout.cell(name)
        if cell is None:
            tops = ", ".join(self.layout.cell(i).name for i in self.layout.each_top_cell()) or "none"
            raise Fail(f"no cell {name} in {path} (top cells: {tops})")

        # Read the texts before flattening, to keep only those of the top cell itself.
        self.dbu = self.layout.dbu
        self.texts = self._texts(cell)
        cell.flatten(-1, True)
        self.cell = cell

        # layers
        self.l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(self.layout, cell, []))
        self.layers = {}
        for name, number in CONDUCTORS.items():
            self.layers[name] = self._layer(name, number, DRAW)
        for name, (number, datatype) in {**CUTS, **DEVICE}.items():
            self.layers[name] = self._layer(name, number, datatype)
        self.layers["sd"] = self.layers["diff"] - self.layers["poly"]
        self.l2n.register(self.layers["sd"], "sd")

        # Connect poly, diff and tap up through the metal stack. The n-well connects nothing, so no ring is tied
        # through the well.
        for name in ("poly", "sd", "tap") + tuple(STACK):
            self.l2n.connect(self.layers[name])
        for name in ("poly", "sd", "tap"):
            self.l2n.connect(self.layers[name], self.layers["licon1"])
        self.l2n.connect(self.layers["licon1"], self.layers["li1"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

        self.merged = {name: region.dup().merged() for name, region in self.layers.items()}

    def _layer(self, name, number, datatype):
        index = self.layout.find_layer(number, datatype)
        if index is None:
            index = self.layout.layer(number, datatype)
        return self.l2n.make_polygon_layer(index, name)

    # string, conductor and point of each text
    def _texts(self, cell):
        found = []
        for conductor, number in CONDUCTORS.items():
            for datatype in (LABEL, PIN, DRAW):
                index = self.layout.find_layer(number, datatype)
                if index is None:
                    continue
                for shape in cell.shapes(index).each(pya.Shapes.STexts):
                    text = shape.text
                    found.append((text.string, conductor, pya.Point(text.x, text.y)))
        return found

    def um(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um"

    def box_um(self, box):
        d = self.dbu
        return f"({box.left * d:.3f}, {box.bottom * d:.3f}; {box.right * d:.3f}, {box.top * d:.3f}) um"

    # Probe the four diagonal neighbours of the point as well, to find the shape under a text that sits on
    # its edge or corner.
    def net_at(self, layer, point):
        for dx, dy in ((0, 0), (1, 1), (-1, 1), (1, -1), (-1, -1)):
            net = self.l2n.probe_net(self.layers[layer], pya.Point(point.x + dx, point.y + dy))
            if net is not None:
                return net
        return None

    # nets under one label, by cluster id
    def label_nets(self, string):
        nets = {}
        for text, conductor, point in self.texts:
            if text != string:
                continue
            net = self.net_at(conductor, point)
            if net is None:
                say(f"label {string} at {self.um(point)} on {conductor} is on no {conductor} shape")
            else:
                nets[net.cluster_id] = net
        return nets

    def poly_of(self, net):
        return self.l2n.shapes_of_net(net, self.layers["poly"], True)


# ------------------------------------------------------------------
# rings
# ------------------------------------------------------------------

# one hole of a merged tap polygon
class Ring:
    def __init__(self, number, polygon, hole, lay, rails):
        self.number = number
        self.lay = lay
        self.tap = pya.Region(polygon)
        self.hole = pya.Region(hole)
        self.outer = polygon.bbox()
        self.inner = hole.bbox()
        self.problems = []

        # n-tap or p-tap
        well = lay.merged["nwell"]
        if not self.tap.inside(well).is_empty():
            self.kind = "n-tap"
        elif self.tap.interacting(well).is_empty():
            self.kind = "p-tap"
        else:
            self.kind = "tap across the n-well edge"
            self.problems.append("its tap crosses the n-well edge, neither n-tap in the well nor p-tap outside it")

        self.rail = RAIL.get(self.kind)
        self.rail_nets = rails.get(self.rail, {})
        self.sides = {side: self._side(side) for side in ("left", "right", "bottom", "top")}

    def name(self):
        return f"ring {self.number} ({self.kind}, hole {self.lay.box_um(self.inner)})"

    # tap strip beside the hole, corners excluded
    def _strip(self, side):
        o, i = self.outer, self.inner
        box = {"left":   pya.Box(o.left,  i.bottom, i.left,  i.top),
               "right":  pya.Box(i.right, i.bottom, o.right, i.top),
               "bottom": pya.Box(i.left,  o.bottom, i.right, i.bottom),
               "top":    pya.Box(i.left,  i.top,    i.right, o.top)}[side]
        return pya.Region(box)

    # contacts of one side and those on the rail
    def _side(self, side):
        m = self.lay.merged
        strip = self._strip(side)
        tap = (self.tap & strip).interacting(self.hole)
        licon = m["licon1"].inside(self.tap).overlapping(tap)
        covered = licon.inside(m["li1"])
        li1 = m["li1"].interacting(covered)
        mcon = m["mcon"].inside(li1).overlapping(strip)
        landed = mcon.inside(m["met1"])
        tied = 0
        for square in landed.each():
            net = self.lay.net_at("met1", square.bbox().center())
            if net is not None and net.cluster_id in self.rail_nets:
                tied += 1
        counts = {"licon1": licon.count(), "li1": covered.count(), "mcon": mcon.count(),
                  "met1": landed.count(), "tied": tied}

        # first missing step
        if tap.is_empty():
            self.problems.append(f"{side} side: no tap beside the hole")
        elif counts["licon1"] == 0:
            self.problems.append(f"{side} side: no licon1 on the tap")
        elif counts["li1"] == 0:
            self.problems.append(f"{side} side: no li1 over its licon1")
        elif counts["mcon"] == 0:
            self.problems.append(f"{side} side: no mcon on the li1 over its licon1")
        elif counts["met1"] == 0:
            self.problems.append(f"{side} side: no met1 over its mcon")
        elif self.rail and tied == 0:
            missing = "" if self.rail_nets else f" (no {self.rail} label on a conductor)"
            self.problems.append(f"{side} side: its met1 is on no net labelled {self.rail}{missing}")
        return counts

    def report(self):
        parts = "; ".join(f"{side} {c['licon1']} licon1, {c['mcon']} mcon, {c['tied']} on {self.rail or 'a rail'}"
                          for side, c in self.sides.items())
        say(f"{self.name()}: {parts}")
        if self.problems:
            say(f"ring {self.number} is not contacted and tied: " + "; ".join(self.problems))

    def good(self):
        return not self.problems


def rings_of(lay, rails):
    rings = []
    polygons = sorted(lay.merged["tap"].each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    for polygon in polygons:
        for h in range(polygon.holes()):
            hole = pya.Polygon(list(polygon.each_point_hole(h)))
            rings.append(Ring(len(rings) + 1, polygon, hole, lay, rails))
    return rings


# ------------------------------------------------------------------
# judgement
# ------------------------------------------------------------------

# gates on INP and INN, with their diffusion
def pair_devices(lay):
    devices = []
    for string in PAIR:
        nets = lay.label_nets(string)
        if not nets:
            raise Fail(f"no {string} label on a conductor of the top cell, so no input pair to judge")
        gates = pya.Region()
        for net in nets.values():
            gates += lay.poly_of(net) & lay.merged["diff"]
        gates.merge()
        if gates.is_empty():
            raise Fail(f"the {string} net has no gate (poly over diff), so no input pair to judge")
        say(f"{string}: {gates.count()} gate{'s' if gates.count() != 1 else ''}")
        for gate in gates.each():
            device = pya.Region(gate) + lay.merged["diff"].interacting(pya.Region(gate))
            devices.append((string, gate, device.merged()))
    return devices


def judge(lay):
    rails = {rail: lay.label_nets(rail) for rail in RAIL.values()}
    devices = pair_devices(lay)
    rings = rings_of(lay, rails)
    reported = set()
    failed = []
    for string, gate, device in devices:
        where = f"{string} gate at {lay.um(gate.bbox().center())}"
        around = [ring for ring in rings if device.inside(ring.hole).count() == device.count()]
        for ring in around:
            if ring.number not in reported:
                ring.report()
                reported.add(ring.number)
        good = [ring for ring in around if ring.good()]
        if good:
            say(f"{where}: inside ring {good[0].number}, contacted and tied to {good[0].rail}")
            continue
        if around:
            cause = f"ring {around[0].number} around it is not contacted and tied ({around[0].problems[0]})"
        else:
            open_taps = [p for p in lay.merged["tap"].each() if p.holes() == 0 and gate.bbox().inside(p.bbox())]
            if open_taps:
                cause = f"the tap around it, {lay.box_um(open_taps[0].bbox())}, is an open ring (a gap, no hole)"
            else:
                cause = "no closed ring of tap around it"
        say(f"{where}: {cause}")
        failed.append(f"{where}: {cause}")
    if failed:
        raise Fail(f"{len(failed)} of {len(devices)} pair gates lack a closed, contacted, tied guard ring; "
                   f"first, {failed[0]}")


def main(path, name):
    try:
        judge(Layout(path, name))
    except Fail as reason:
        say(f"FAIL ({reason})")
        return 1
    except Exception as error:    # a crash is a failure
        say(f"FAIL (the check crashed: {type(error).__name__}: {error})")
        return 1
    say("PASS")
    return 0


sys.exit(main(gds, cell))    # noqa: F821 (gds and cell are set by -rd)
