# ------------------------------------------------------------------
# centroid.py: common-centroid check of the capacitor array
# ------------------------------------------------------------------

import json
import math
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..errors import BadInput, UlucapError

PASS = "centroid: PASS"

# plates of each kind of unit, top then bottom
KINDS = {("B", "A"): "S", ("X", "MEM"): "F", ("VSS", "VSS"): "D"}
NAMES = {"S": "C_s", "F": "C_f", "D": "dummy"}

GRID = 1e-3    # um, positions compared on this grid


@dataclass
class Verdict:
    passed: bool
    lines:  list    # findings, the verdict last
    reason: str     # FAIL line, or PASS


class Fail(Exception):
    pass


# ------------------------------------------------------------------
# Judgement on placed units
# ------------------------------------------------------------------

def _spaced(values, axis):
    steps = {round(b - a, 3) for a, b in zip(values, values[1:])}
    if len(steps) > 1:
        raise Fail(f"the units' {axis} positions are not evenly spaced (steps {sorted(steps)} um)")
    return steps.pop()


def _centroid(units, kind):
    found = [(x, y) for k, x, y in units if k == kind]
    if not found:
        raise Fail(f"the array has no {NAMES[kind]} unit")
    return sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found)


# units as (kind, x, y), x to the right and y up
def judge(units, where="um"):
    if not units:
        raise Fail("the array has no unit")
    xs = sorted({round(x / GRID) * GRID for _, x, _ in units})
    ys = sorted({round(y / GRID) * GRID for _, _, y in units}, reverse=True)
    if len(xs) < 3 or len(ys) < 3:
        raise Fail(f"the array is {len(ys)} x {len(xs)} units, too small for a ring of dummies around anything")
    pitch_x, pitch_y = _spaced(xs, "x"), -_spaced(ys, "y")

    # one unit at each place of the grid
    grid = {}
    for kind, x, y in units:
        place = (ys.index(round(y / GRID) * GRID), xs.index(round(x / GRID) * GRID))
        if place in grid:
            raise Fail(f"two units at row {place[0]}, column {place[1]}")
        grid[place] = kind
    for r in range(len(ys)):
        for c in range(len(xs)):
            if (r, c) not in grid:
                raise Fail(f"no unit at row {r}, column {c} of the {len(ys)} x {len(xs)} grid")

    # a full ring of dummies
    edges = {"top": [(0, c) for c in range(len(xs))], "bottom": [(len(ys) - 1, c) for c in range(len(xs))],
             "left": [(r, 0) for r in range(len(ys))], "right": [(r, len(xs) - 1) for r in range(len(ys))]}
    for side, places in edges.items():
        for r, c in places:
            if grid[(r, c)] != "D":
                raise Fail(f"a {NAMES[grid[(r, c)]]} unit at row {r}, column {c} is on the {side} edge, with no "
                           "dummy beyond it")

    # centroids within one pitch
    s, f = _centroid(units, "S"), _centroid(units, "F")
    apart = math.hypot((s[0] - f[0]) / pitch_x, (s[1] - f[1]) / pitch_y)
    lines = [f"{len(ys)} x {len(xs)} units at a pitch of {pitch_x:g} x {pitch_y:g} {where}, a full ring of dummies",
             f"C_s centroid ({s[0]:.3f}, {s[1]:.3f}) {where}, C_f centroid ({f[0]:.3f}, {f[1]:.3f}) {where}, "
             f"{apart:.3f} unit pitches apart"]
    if apart >= 1.0:
        raise Fail(f"the centroids of C_s and C_f are {apart:.3f} unit pitches apart; they must be under one")
    return lines


# ------------------------------------------------------------------
# Units from the drawn map of design.json
# ------------------------------------------------------------------

def map_units(path):
    path = Path(path)
    if not path.is_file():
        raise Fail(f"no design file at {path}")
    try:
        rows = json.loads(path.read_text())["integrator"]["map"]
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise Fail(f"{path} is not JSON: {error}")
    except (KeyError, TypeError):
        raise Fail(f"{path} holds no integrator.map")
    if not isinstance(rows, list) or not rows or not all(isinstance(row, str) for row in rows):
        raise Fail(f"integrator.map in {path} is not a list of rows of letters")
    if any(len(row) != len(rows[0]) for row in rows):
        raise Fail(f"integrator.map in {path} is not a rectangle: rows of {sorted({len(r) for r in rows})} letters")
    if bad := sorted({letter for row in rows for letter in row} - set(NAMES)):
        raise Fail(f"integrator.map in {path} holds letters {bad} besides S, F and D")
    return [(letter, c, -r) for r, row in enumerate(rows) for c, letter in enumerate(row)]


# ------------------------------------------------------------------
# Units from the GDS, by the nets of their plates
# ------------------------------------------------------------------

# KLayout side: each capm shape with the labels that its top plate (capm, through the via3 on it, to metal4)
# and its bottom plate (the metal3 under it) reach. A via3 on capm joins only capm to metal4; elsewhere via3
# joins metal3 to metal4.
KLAYOUT = r'''
import pya

HEADER = b"\x00\x06\x00\x02"


def stop(text):
    print("error: " + text, flush=True)
    raise SystemExit(1)


try:
    with open(gds, "rb") as stream:
        head = stream.read(4)
except OSError as error:
    stop(f"cannot open the GDS {gds}: {error.strerror}")
if head != HEADER:
    stop(f"{gds} is not a GDSII stream (it starts {head.hex() or 'empty'}, not 00060002)")
layout = pya.Layout()
try:
    layout.read(gds)
except RuntimeError as error:
    stop(f"cannot read the GDS {gds}: {str(error).splitlines()[0]}")
top = layout.cell(cell)
if top is None:
    stop(f"no cell {cell} in {gds}")

# texts of the top cell on metal4, then the flat cell
texts = []
for datatype in (5, 16, 20):
    index = layout.find_layer(71, datatype)
    if index is not None:
        for shape in top.shapes(index).each(pya.Shapes.STexts):
            texts.append((shape.text.string, pya.Point(shape.text.x, shape.text.y)))
top.flatten(-1, True)

l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
layers = {}
for name, (number, datatype) in {"met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}.items():
    index = layout.find_layer(number, datatype)
    layers[name] = l2n.make_polygon_layer(index if index is not None else layout.layer(number, datatype), name)
cap_via = layers["via3"] & layers["capm"]
wire_via = layers["via3"] - layers["capm"]
l2n.register(cap_via, "cap_via")
l2n.register(wire_via, "wire_via")
for region in (layers["met3"], layers["met4"], layers["capm"], cap_via, wire_via):
    l2n.connect(region)
l2n.connect(layers["met3"], wire_via)
l2n.connect(wire_via, layers["met4"])
l2n.connect(layers["capm"], cap_via)
l2n.connect(cap_via, layers["met4"])
l2n.extract_netlist()

names = {}
for string, point in texts:
    net = l2n.probe_net(layers["met4"], point)
    if net is None:
        stop(f"label {string} is on no metal4 shape")
    names.setdefault(net.cluster_id, set()).add(string)


def labels(layer, point):
    net = l2n.probe_net(layers[layer], point)
    if net is None:
        return "none"
    return "+".join(sorted(names.get(net.cluster_id, {"unlabelled"})))


dbu = layout.dbu
count = 0
for polygon in layers["capm"].merged().each():
    centre = polygon.bbox().center()
    print(f"unit {centre.x * dbu:.4f} {centre.y * dbu:.4f} {labels('capm', centre)} {labels('met3', centre)}")
    count += 1
print(f"units {count}", flush=True)
'''


def gds_units(path, cell):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise BadInput("klayout is not on PATH; the centroid check reads the GDS in it")
    path = Path(path)
    if not path.is_file():
        raise Fail(f"no GDS at {path}")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "centroid_klayout.py"
        script.write_text(KLAYOUT)
        done = subprocess.run([klayout, "-zz", "-r", str(script), "-rd", f"gds={path.resolve()}", "-rd",
                               f"cell={cell}"], capture_output=True, text=True, stdin=subprocess.DEVNULL)

    # Only exit 0 with every line read and the count last is a reading.
    lines = [line for line in done.stdout.splitlines() if line.strip()]
    errors = [line[len("error: "):] for line in lines if line.startswith("error: ")]
    if errors:
        raise Fail(errors[-1])
    if done.returncode != 0 or not lines or not lines[-1].startswith("units "):
        tail = done.stderr.strip().splitlines()
        raise Fail(f"klayout ended with code {done.returncode} and no count of units"
                   + (f": {tail[-1]}" if tail else ""))
    units = []
    for line in lines[:-1]:
        words = line.split()
        if len(words) != 5 or words[0] != "unit":
            raise Fail(f"unparsed line from klayout: {line!r}")
        x, y, top, bottom = float(words[1]), float(words[2]), words[3], words[4]
        kind = KINDS.get((top, bottom))
        if kind is None:
            raise Fail(f"the unit at ({x:.3f}, {y:.3f}) um has its top plate on {top} and its bottom plate on "
                       f"{bottom}, which is none of C_s (B over A), C_f (X over MEM) or a dummy (VSS over VSS)")
        units.append((kind, x, y))
    if len(units) != int(lines[-1].split()[1]):
        raise Fail(f"klayout counted {lines[-1].split()[1]} units and listed {len(units)}")
    return units


# ------------------------------------------------------------------
# Check
# ------------------------------------------------------------------

def run(path, cell="cap_array"):
    lines = []
    try:
        if str(path).endswith(".json"):
            lines += judge(map_units(path), "unit pitches")
        else:
            lines += judge(gds_units(path, cell))
    except Fail as problem:
        line = f"centroid: FAIL ({problem})"
        return Verdict(False, [f"centroid: {text}" for text in lines] + [line], line)
    return Verdict(True, [f"centroid: {text}" for text in lines] + [PASS], PASS)


def main(args):
    verdict = run(args.path, getattr(args, "cell", "cap_array"))
    for line in verdict.lines:
        print(line)
    if not verdict.passed:
        raise UlucapError(verdict.reason)
