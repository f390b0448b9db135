# ------------------------------------------------------------------
# cap_array.py: Magic Tcl of the common-centroid capacitor array
# ------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

from ..errors import UlucapError
from . import magic
from .magic import snap

PORTS = ["A", "B", "X", "MEM", "VSS"]

# top-plate and bottom-plate net of each letter of the map
PLATES = {"S": ("B", "A"), "F": ("X", "MEM"), "D": ("VSS", "VSS")}

# ------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------
GAP_X     = 1.2     # between the plates of neighbouring columns
# Metal3 keeps 1.34 um from every MIM layer it does not belong to (Magic capm.11; the KLayout deck's capm.2b_a
# asks 1.2 um from the MIM layer grown by 0.14 um). The plate's metal3 already stands 0.2 um beyond its MIM
# layer, so 1.2 um from the plate leaves 1.4 um.
CLEAR     = 1.2
TRACK     = 0.40    # metal3 track, and the metal4 stub
VIA       = 0.32    # via3 as Magic draws it
TRUNK     = 0.60    # metal4 trunk
TRUNK_GAP = 0.60    # between trunks
SIDE_GAP  = 1.0     # outermost plate to the first trunk
LABEL     = 0.60    # length of a port's label on its trunk

# ------------------------------------------------------------------
# Channel between two rows, top track first
# ------------------------------------------------------------------
# The bottom plates of the row above land on A or MEM, the top plates of the row below on X or B. VSS runs at
# both edges and in the middle, so that A never runs beside B and X never beside MEM. Every stub crosses its
# half of the channel to the middle VSS, so that every unit has the same wiring whichever track it lands on.
# B keeps 1.0 um from its neighbours, to halve their sidewall capacitance, which adds to the switched
# top-plate node's C_r.
TRACKS    = ["VSS", "A", "MEM", "VSS", "X", "B", "VSS"]
SPACES    = [0.0, 0.40, 0.40, 0.40, 0.40, 1.00, 1.00]    # above each track
MIDDLE    = 3
BOTTOM_AT = {"A": 1, "MEM": 2, "VSS": MIDDLE}
TOP_AT    = {"X": 4, "B": 5, "VSS": MIDDLE}

# Trunks from the array outwards. A and MEM reach theirs on the left, X and B on the right, so that only the
# pairs A, MEM and X, B cross.
LEFT  = ["MEM", "VSS", "A"]
RIGHT = ["X", "VSS", "B"]


# ------------------------------------------------------------------
# The unit from the kit's generator
# ------------------------------------------------------------------

def unit_cell(side):
    return f"cap_array_unit_{side:g}".replace(".", "p")


def generate_tcl(side):
    name = unit_cell(side)
    return "\n".join(["drc off", "snap internal", "load cap_array_scratch -silent", "box values 0 0 0 0",
                      f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w {side:g} l {side:g}",
                      "set child [lindex [cellname list children cap_array_scratch] 0]",
                      f"cellname rename $child {name}", f"load {name}", f"save {name}"])


# plates of a drawn unit in its own coordinates
@dataclasses.dataclass(frozen=True)
class Unit(magic.Extent):
    box:    tuple    # metal3 of the bottom plate, the unit's extent
    top:    tuple    # metal4 over the MIM layer
    bottom: tuple    # metal4 of the bottom plate's contact strip


def _bounds(rects):
    return tuple(f(r[i] for r in rects) for i, f in enumerate((min, min, max, max)))


def _touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def read_unit(path):
    layers = magic.read_mag(path)
    needed = ["metal3", "metal4", "mimcap", "mimcapcontact", "via3"]
    if missing := [name for name in needed if not layers.get(name)]:
        raise UlucapError(f"{path}: the generated MIM unit has no {', '.join(missing)}")
    contact = _bounds(layers["mimcapcontact"])
    strip = _bounds(layers["via3"])
    top = _bounds([contact] + [r for r in layers["metal4"] if _touches(r, contact)])
    bottom = _bounds([strip] + [r for r in layers["metal4"] if _touches(r, strip)])
    if _touches(top, bottom):
        raise UlucapError(f"{path}: the unit's top plate and bottom contact touch on metal4")
    return Unit(_bounds(layers["metal3"]), top, bottom)


# ------------------------------------------------------------------
# Map
# ------------------------------------------------------------------

def check_map(integrator):
    rows = integrator["map"]
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise ValueError("the array map is not a rectangle of letters")
    if bad := sorted({letter for row in rows for letter in row} - set(PLATES)):
        raise ValueError(f"the array map holds letters {bad} besides S, F and D")
    for letter, key in (("S", "n_s"), ("F", "n_f")):
        found = sum(row.count(letter) for row in rows)
        if found != integrator[key]:
            raise ValueError(f"the array map holds {found} units {letter}, and {key} = {integrator[key]}")
    return rows


# ------------------------------------------------------------------
# Placement and wiring, row 0 at the top, channel k above row k
# ------------------------------------------------------------------

class Array:
    def __init__(self, integrator, unit):
        self.rows = check_map(integrator)
        self.unit = unit
        self.cell = unit_cell(integrator["unit"]["side_um"])
        self.tcl = magic.Tcl("cap_array")
        self.channel = 2 * CLEAR + len(TRACKS) * TRACK + sum(SPACES)
        self.pitch_x = snap(unit.width + GAP_X)
        self.pitch_y = snap(unit.height + self.channel)
        self.columns = len(self.rows[0])
        self.placed = {}      # (row, column): (x, y) added to the unit's own coordinates
        self.landings = {}    # (channel, track): [(x, net)]

    # y of a track's centre
    def track_y(self, channel, track):
        return snap(-channel * self.pitch_y - CLEAR - TRACK / 2 - track * TRACK - sum(SPACES[:track + 1]))

    def place(self):
        u = self.unit
        for r, row in enumerate(self.rows):
            top = -r * self.pitch_y - self.channel
            for c, letter in enumerate(row):
                dx, dy = snap(c * self.pitch_x - u.box[0]), snap(top - u.box[3])
                self.tcl.place(self.cell, u.box[0] + dx, u.box[1] + dy, f"{letter}_{r}_{c}")
                self.placed[(r, c)] = (dx, dy)

    # one stub up from the top plate and one down from the bottom contact, to the middle track
    def stubs(self):
        u = self.unit
        h = TRACK / 2
        for (r, c), (dx, dy) in self.placed.items():
            top_net, bottom_net = PLATES[self.rows[r][c]]
            x = snap((u.top[0] + u.top[2]) / 2 + dx)
            self.tcl.paint("metal4", x - h, u.top[3] + dy - TRACK, x + h, self.track_y(r, MIDDLE) + h)
            self.land(r, TOP_AT[top_net], x, top_net)
            x = snap((u.bottom[0] + u.bottom[2]) / 2 + dx)
            self.tcl.paint("metal4", x - h, u.bottom[1] + dy + TRACK, x + h, self.track_y(r + 1, MIDDLE) - h)
            self.land(r + 1, BOTTOM_AT[bottom_net], x, bottom_net)

    def land(self, channel, track, x, net):
        self.landings.setdefault((channel, track), []).append((x, net))
        self.via(x, self.track_y(channel, track))

    def via(self, x, y):
        v = VIA / 2
        self.tcl.paint("via3", x - v, y - v, x + v, y + v)

    # trunk x of each net on each side
    def trunks(self):
        left_edge = -SIDE_GAP - TRUNK / 2
        right_edge = (self.columns - 1) * self.pitch_x + self.unit.width + SIDE_GAP + TRUNK / 2
        step = TRUNK + TRUNK_GAP
        found = {}
        for i, net in enumerate(LEFT):
            found.setdefault(net, []).append(snap(left_edge - i * step))
        for i, net in enumerate(RIGHT):
            found.setdefault(net, []).append(snap(right_edge + i * step))
        return found

    # metal3 tracks to the trunks, metal4 trunks between their outermost tracks, and the ports
    def route(self):
        trunks = self.trunks()
        h = TRACK / 2
        reached = {net: [] for net in trunks}
        # The outer halves of the first and last channels face no row, so they hold no track.
        last = len(self.rows)
        for channel in range(last + 1):
            for track, net in enumerate(TRACKS):
                xs = [x for x, _ in self.landings.get((channel, track), [])]
                outer = (channel == 0 and track < MIDDLE) or (channel == last and track > MIDDLE)
                if not xs and (net != "VSS" or outer):
                    continue
                ends = trunks[net] + xs
                y = self.track_y(channel, track)
                self.tcl.paint("metal3", min(ends) - TRUNK / 2, y - h, max(ends) + TRUNK / 2, y + h)
                for x in trunks[net]:
                    self.via(x, y)
                reached[net].append(y)

        # Each trunk runs on below its lowest track to hold its label clear of the via there.
        for net, xs in trunks.items():
            y0, y1 = min(reached[net]) - TRACK - LABEL, max(reached[net]) + TRACK
            for x in xs:
                self.tcl.paint("metal4", x - TRUNK / 2, y0, x + TRUNK / 2, y1)
            x = xs[0]
            self.tcl.label(net, "metal4", x - TRUNK / 2, y0, x + TRUNK / 2, y0 + LABEL, port=PORTS.index(net) + 1)

    def draw(self):
        self.tcl.comment("units from the map, row 0 at the top")
        self.place()
        self.tcl.comment("plate stubs")
        self.stubs()
        self.tcl.comment("tracks, trunks and ports")
        self.route()
        return self.tcl


# ------------------------------------------------------------------
# Script and build
# ------------------------------------------------------------------

# instance name and offset of every use in a .mag, um
def uses(path):
    text = Path(path).read_text()
    unit = 0.005 if re.search(r"^magscale 1 2", text, re.M) else 0.01
    found = {}
    pattern = r"^use \S+ +(\S+)\n(?:timestamp .*\n)?transform (\S+) \S+ (\S+) \S+ (\S+) (\S+)"
    for name, a, c, e, f in re.findall(pattern, text, re.M):
        if (a, e) != ("1", "1"):
            raise UlucapError(f"{path}: unit {name} is rotated or mirrored")
        found[name] = (round(int(c) * unit, 3), round(int(f) * unit, 3))
    return found


def build(design, folder):
    integrator = design["integrator"]
    check_map(integrator)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = unit_cell(integrator["unit"]["side_um"])
    for stale in ["cap_array.mag", "cap_array.gds", f"{name}.mag"]:
        (folder / stale).unlink(missing_ok=True)

    # unit, then the array
    magic.run(generate_tcl(integrator["unit"]["side_um"]), folder, "cap_array_unit")
    unit = read_unit(folder / f"{name}.mag")
    array = Array(integrator, unit)
    array.draw()
    array.tcl.lines += ["select top cell", "save cap_array", "gds write cap_array.gds"]
    magic.run(array.tcl.text(), folder, "cap_array")
    for written in ["cap_array.mag", "cap_array.gds", f"{name}.mag"]:
        if not (folder / written).is_file():
            raise UlucapError(f"magic wrote no {folder / written}")

    # Each unit must sit where the wiring expects it.
    placed = uses(folder / "cap_array.mag")
    for (r, c), offset in array.placed.items():
        letter = array.rows[r][c]
        if placed.get(f"{letter}_{r}_{c}") != offset:
            raise UlucapError(f"magic placed unit {letter}_{r}_{c} at {placed.get(f'{letter}_{r}_{c}')}, "
                              f"not at {offset}")
    return array
