# ------------------------------------------------------------------
# shifters.py: sizing of the level shifters up and down
# ------------------------------------------------------------------

import itertools
import math
import numbers

from ..errors import BadInput, Infeasible
from ..kit import sky130
from ..render import environment
from ..tables import WIDTHS
from .ota import Tables

# ------------------------------------------------------------------
# Targets and candidates
# ------------------------------------------------------------------
L_LOGIC    = 0.5       # um, inverters and pull-downs
L_PAIR     = 1.0       # um, cross-coupled pfets
W_PAIR     = 0.6       # um, cross-coupled pfets, the narrowest table width
MARGIN     = 4.0       # pull-down current over the pair's at the fight, every corner
STAGE_TIME = 1.0e-9    # s, each buffer edge at the slowest corner
LOAD_UP    = 20e-15    # F, design load on level_up OUT
LOAD_DOWN  = 50e-15    # F, design load on level_down OUT, an output pin
RAMP_STEPS = 400       # time steps over the longer of a stage's input ramp and its full-drive time

# Drain junctions are not drawn in the schematic (ad, as, pd, ps unset, as in every cell), so ngspice's
# capbd is only the sidewall of about 0.1 fF per um of W read from a .op of both devices at tt.
JUNCTION = 0.1e-15     # F per um of W

# level_up on CLK and RST, level_down on SPIKE, with full cycles a clock period while firing at fclk. RST is
# taken as held while the neuron fires.
USES = {"CLK":   ("level_up",   1),
        "RST":   ("level_up",   0),
        "SPIKE": ("level_down", 1)}

# ------------------------------------------------------------------
# Cells
#   device   (kind, drain, gate, source)
# ------------------------------------------------------------------
CELLS = {
    "level_up": {
        "MN0": ("nfet", "INB", "IN",  "VSS"),
        "MP0": ("pfet", "INB", "IN",  "VDDD"),
        "MN1": ("nfet", "XB",  "IN",  "VSS"),
        "MN2": ("nfet", "X",   "INB", "VSS"),
        "MP1": ("pfet", "XB",  "X",   "VDD"),
        "MP2": ("pfet", "X",   "XB",  "VDD"),
        "MN3": ("nfet", "OUT", "XB",  "VSS"),
        "MP3": ("pfet", "OUT", "XB",  "VDD"),
    },
    "level_down": {
        "MN1": ("nfet", "A",   "IN",  "VSS"),
        "MP1": ("pfet", "A",   "IN",  "VDDD"),
        "MN2": ("nfet", "OUT", "A",   "VSS"),
        "MP2": ("pfet", "OUT", "A",   "VDDD"),
    },
}

# internal nodes and output: supply that charges them
NODES = {"level_up":   {"INB": "vddd", "XB": "vdd", "X": "vdd", "OUT": "vdd"},
         "level_down": {"A": "vddd", "OUT": "vddd"}}
LOADS = {"level_up": LOAD_UP, "level_down": LOAD_DOWN}


# ------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------

# VDD and VDDD at a corner; VDDD moves with VDD by the same ratio
def supplies(spec, corner):
    vdd = sky130.CORNERS[corner]["vdd"]
    return vdd, spec.vddd * vdd / sky130.CORNERS["tt"]["vdd"]


# points of the predictions: tt at VDD 3.3 V with VDDD at its low and high corners
def predicted_points(spec):
    nominal = sky130.CORNERS["tt"]["vdd"]
    lowest = min(facts["vdd"] for facts in sky130.CORNERS.values())
    highest = max(facts["vdd"] for facts in sky130.CORNERS.values())
    return {"vddd_low": (nominal, spec.vddd * lowest / nominal),
            "vddd_high": (nominal, spec.vddd * highest / nominal)}


# ------------------------------------------------------------------
# Device figures from the tables
# ------------------------------------------------------------------

# id per um; past the tables' top VGS extended along gm
def _id(table, l, vgs, vds, w):
    top = float(table.grid["vgs"][-1])
    if vgs <= top:
        return table.lookup("id", l, vgs, vds, 0.0, w=w)
    return table.lookup("id", l, top, vds, 0.0, w=w) + table.lookup("gm", l, top, vds, 0.0, w=w) * (vgs - top)


# current of one device, A
def device_id(table, device, vgs, vds):
    return device["m"] * device["w"] * _id(table, device["l"], vgs, vds, device["w"])


# mean current of a device pulling a node through half its swing V, A
def drive(table, device, vgs, swing):
    return (device_id(table, device, vgs, swing) + device_id(table, device, vgs, swing / 2)) / 2


# mean current of a device that opposes the pull, from VDS = 0 to half the swing, A
def opposing(table, device, vgs, swing):
    return device_id(table, device, vgs, swing / 2) / 2


def gate_cap(table, device, swing):
    w, l, m = device["w"], device["l"], device["m"]
    return m * w * table.lookup("cgg", l, swing / 2, swing / 2, 0.0, w=w)


# Drain: twice the tables' cgd, because gate and drain swing apart, and the junction
def drain_cap(table, device, swing):
    w, l, m = device["w"], device["l"], device["m"]
    return m * w * (2 * table.lookup("cgd", l, 0.0, swing / 2, 0.0, w=w) + JUNCTION)


# ------------------------------------------------------------------
# Node capacitance and edges
#   C          cgg of the gates at half the swing, drains as drain_cap, the design load on OUT
#   I          the driver's mean of id at VDS = V and V/2, less half the opposing pfet's id at VSD = V/2
#   full drive t = C (V/2) / I, the step response of a stage
#   ramp       each stage's input is a linear ramp over twice the full-drive time of the stage before
#              (IN a step); the charge C V/2 is summed under the driver's current as its gate drive ramps,
#              and the stage's delay runs from the input's 50 % to the node's, the edge's delay the sum
# ------------------------------------------------------------------

def _swing(cell, node, vdd, vddd):
    return vdd if NODES[cell][node] == "vdd" else vddd


# capacitance of each node at one process, F
def node_caps(tables, cell, devices, process, vdd, vddd):
    n, p = tables("nfet", process), tables("pfet", process)
    found = {}
    for node in NODES[cell]:
        swing = _swing(cell, node, vdd, vddd)
        c = LOADS[cell] if node == "OUT" else 0.0
        for name, (kind, drain, gate, _) in CELLS[cell].items():
            table = n if kind == "nfet" else p
            if drain == node:
                c += drain_cap(table, devices[name], swing)
            if gate == node:
                c += gate_cap(table, devices[name], swing)
        found[node] = c
    return found


# One stage: node, C, V, driver's table and device, its final gate drive, the swing of its gate and the
# opposing current.
def stages(tables, cell, devices, process, vdd, vddd):
    n, p = tables("nfet", process), tables("pfet", process)
    c = node_caps(tables, cell, devices, process, vdd, vddd)
    d = devices
    if cell == "level_up":
        return {"rise": [("XB", c["XB"], vdd, n, d["MN1"], vddd, vddd, opposing(p, d["MP1"], vdd, vdd)),
                         ("OUT", c["OUT"], vdd, p, d["MP3"], vdd, vdd, 0.0)],
                "fall": [("INB", c["INB"], vddd, p, d["MP0"], vddd, vddd, 0.0),
                         ("X", c["X"], vdd, n, d["MN2"], vddd, vddd, opposing(p, d["MP2"], vdd, vdd)),
                         ("XB", c["XB"], vdd, p, d["MP1"], vdd, vdd, 0.0),
                         ("OUT", c["OUT"], vdd, n, d["MN3"], vdd, vdd, 0.0)]}
    return {"rise": [("A", c["A"], vddd, n, d["MN1"], vdd, vdd, 0.0),
                     ("OUT", c["OUT"], vddd, p, d["MP2"], vddd, vddd, 0.0)],
            "fall": [("A", c["A"], vddd, p, d["MP1"], vddd, vdd, 0.0),
                     ("OUT", c["OUT"], vddd, n, d["MN2"], vddd, vddd, 0.0)]}


# step response of a stage, s; infinite where the driver does not win
def full_drive(stage):
    _, c, v, table, device, drive_final, _, against = stage
    current = drive(table, device, drive_final, v) - against
    return c * v / 2 / current if current > 0 else math.inf


# delay from the input's 50 % to the node's 50 % under an input ramp of the given length, s
def ramped(stage, ramp):
    _, c, v, table, device, drive_final, swing_in, against = stage
    step = max(ramp, full_drive(stage)) / RAMP_STEPS
    t, charge = -ramp / 2, 0.0
    while charge < c * v / 2:
        if t > ramp / 2 + 4 * RAMP_STEPS * step:
            return math.inf
        share = min(1.0, (t + ramp / 2) / ramp) if ramp > 0 else 1.0
        gate = drive_final - swing_in * (1 - share)
        current = drive(table, device, gate, v) if gate > 0 else 0.0
        charge += (current - against) * step
        t += step
    return t


# rising and falling delay, s
def delays(tables, cell, devices, process, vdd, vddd):
    found = {}
    for edge, path in stages(tables, cell, devices, process, vdd, vddd).items():
        total, ramp = 0.0, 0.0
        for stage in path:
            delay = ramped(stage, ramp)
            if not math.isfinite(delay):
                raise Infeasible(f"{cell}: node {stage[0]} is not pulled through half its swing on the {edge} "
                                 f"edge at {process}, VDD {vdd:.2f} V, VDDD {vddd:.2f} V")
            total += delay
            ramp = 2 * full_drive(stage)
        found[edge] = total
    return found


# ------------------------------------------------------------------
# Pull-downs against the pair
# ------------------------------------------------------------------

# nfet current over pfet current with XB at VDD/2, IN at VDDD and X still at 0
def fight(tables, devices, process, vdd, vddd):
    i_n = device_id(tables("nfet", process), devices["MN1"], vddd, vdd / 2)
    i_p = device_id(tables("pfet", process), devices["MP1"], vdd, vdd / 2)
    return i_n / i_p


# least ratio over the corners: (ratio, corner); corners maps a name to (process, VDD, VDDD)
def worst_fight(tables, devices, corners):
    return min((fight(tables, devices, *corners[name]), name) for name in corners)


# (process, VDD, VDDD) of each corner
def corner_points(spec):
    return {name: (facts["process"], *supplies(spec, name)) for name, facts in sky130.CORNERS.items()}


def _device(w, l, m=1):
    return {"w": w, "l": l, "m": m}


# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------

# narrowest pull-downs that beat the pair by MARGIN at every corner
def pull_downs(tables, spec):
    corners = corner_points(spec)
    pair = _device(W_PAIR, L_PAIR)
    for w in WIDTHS:
        devices = {"MN1": _device(w, L_LOGIC), "MP1": pair}
        ratio, corner = worst_fight(tables, devices, corners)
        if ratio >= MARGIN:
            return w, ratio, corner
    process, vdd, vddd = corners[corner]
    raise Infeasible(f"level_up: VDDD {vddd:.2f} V cannot drive the pull-downs; the widest nfet "
                     f"({WIDTHS[-1]:g} um, L {L_LOGIC:g} um) carries {ratio:.2f} times the current of the "
                     f"pair's pfet ({W_PAIR:g} um, L {L_PAIR:g} um) at {corner} ({process}, VDD {vdd:.2f} V), "
                     f"not the {MARGIN:g} required")


# slowest full-drive edge of one stage over the corners: (delay, corner)
def slowest(tables, cell, devices, node, corners):
    found = []
    for name, (process, vdd, vddd) in corners.items():
        for path in stages(tables, cell, devices, process, vdd, vddd).values():
            found += [(full_drive(stage), name) for stage in path if stage[0] == node]
    return max(found)


# narrowest inverter on a node that keeps each of its edges within STAGE_TIME at every corner
def _inverter(tables, cell, devices, names, node, corners):
    pairs = sorted(itertools.product(WIDTHS, WIDTHS), key=lambda pair: (sum(pair), pair))
    fastest = (math.inf, "")
    for wn, wp in pairs:
        trial = dict(devices, **{names[0]: _device(wn, L_LOGIC), names[1]: _device(wp, L_LOGIC)})
        found = slowest(tables, cell, trial, node, corners)
        if found[0] <= STAGE_TIME:
            return trial
        fastest = min(fastest, found)
    raise Infeasible(f"{cell}: no inverter up to {WIDTHS[-1]:g} um on {node} keeps its edges within "
                     f"{STAGE_TIME * 1e9:.3g} ns at every corner; the fastest takes {fastest[0] * 1e9:.3g} ns at "
                     f"{fastest[1]}")


def _size_up(tables, spec):
    corners = corner_points(spec)
    w, ratio, corner = pull_downs(tables, spec)
    devices = {"MN1": _device(w, L_LOGIC), "MN2": _device(w, L_LOGIC),
               "MP1": _device(W_PAIR, L_PAIR), "MP2": _device(W_PAIR, L_PAIR)}

    # output first, then the input inverter on MN2's gate
    smallest = _device(WIDTHS[0], L_LOGIC)
    devices.update(MN0=smallest, MP0=smallest)
    devices = _inverter(tables, "level_up", devices, ("MN3", "MP3"), "OUT", corners)
    devices = _inverter(tables, "level_up", devices, ("MN0", "MP0"), "INB", corners)
    return devices, {"ratio": ratio, "corner": corner}


def _size_down(tables, spec):
    corners = corner_points(spec)
    smallest = _device(WIDTHS[0], L_LOGIC)
    devices = {name: smallest for name in CELLS["level_down"]}
    devices = _inverter(tables, "level_down", devices, ("MN2", "MP2"), "OUT", corners)
    return _inverter(tables, "level_down", devices, ("MN1", "MP1"), "A", corners)


def _predict(tables, spec, cell, devices):
    found = {}
    for point, (vdd, vddd) in predicted_points(spec).items():
        delay = delays(tables, cell, devices, "tt", vdd, vddd)
        high = vdd if cell == "level_up" else vddd
        found[point] = {"vdd": vdd, "vddd": vddd, "out_high": high, "out_low": 0.0,
                        "rise": delay["rise"], "fall": delay["fall"]}
    corners = {}
    for name, (process, vdd, vddd) in corner_points(spec).items():
        corners[name] = delays(tables, cell, devices, process, vdd, vddd)
    vdd, vddd = supplies(spec, "tt")
    caps = node_caps(tables, cell, devices, "tt", vdd, vddd)
    swing = vdd if cell == "level_down" else vddd
    c_in = sum(gate_cap(tables(kind, "tt"), devices[name], swing)
               for name, (kind, _, gate, _) in CELLS[cell].items() if gate == "IN")
    return {"tt": found, "corners": corners, "nodes": caps, "c_in": c_in}


def size(spec, tables_folder):
    tables = tables_folder if isinstance(tables_folder, Tables) else Tables(tables_folder)
    up, fight_found = _size_up(tables, spec)
    down = _size_down(tables, spec)
    order = lambda cell, devices: {name: devices[name] for name in CELLS[cell]}
    part = {"level_up": {"devices": order("level_up", up), "load": LOAD_UP, "fight": fight_found},
            "level_down": {"devices": order("level_down", down), "load": LOAD_DOWN}}
    for cell in CELLS:
        part[cell]["predicted"] = _predict(tables, spec, cell, part[cell]["devices"])
    part["current"] = current(part, spec)
    return part


# ------------------------------------------------------------------
# Supply current while firing
#   each node toggled once a period draws C V f from the supply that charges it, C at tt; contention and
#   short-circuit current are left out
# ------------------------------------------------------------------

# charge drawn from each supply in one full cycle of a cell, C
def charge(part, cell, vdd, vddd):
    found = {"vdd": 0.0, "vddd": 0.0}
    try:
        nodes = part[cell]["predicted"]["nodes"]
        for node, supply in NODES[cell].items():
            found[supply] += float(nodes[node]) * (vdd if supply == "vdd" else vddd)
    except (KeyError, TypeError, ValueError) as error:
        raise BadInput(f"shifter current needs the node capacitances of {cell}: {error!r}") from None
    return found


def current(part, spec):
    found = {"vdd": 0.0, "vddd": 0.0}
    for cell, cycles in USES.values():
        for supply, q in charge(part, cell, spec.vdd, spec.vddd).items():
            found[supply] += cycles * q * spec.fclk
    return found


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

# devices of a cell, checked
def _devices(part, cell):
    try:
        devices = part[cell]["devices"]
    except (KeyError, TypeError):
        raise BadInput(f"the shifters' part holds no devices of {cell}") from None
    if not isinstance(devices, dict):
        raise BadInput(f"the devices of {cell} are not a table of W, L and m")
    for name in CELLS[cell]:
        device = devices.get(name)
        if not isinstance(device, dict):
            raise BadInput(f"{cell}: device {name} is missing")
        values = [device.get(key) for key in ("w", "l", "m")]
        if not all(isinstance(v, numbers.Real) and not isinstance(v, bool) and math.isfinite(v) for v in values):
            raise BadInput(f"{cell}: device {name} needs numbers w, l and m, not {device}")
        w, l, m = values
        if w < sky130.W_MIN or l < sky130.L_MIN or m < 1 or m != int(m):
            raise BadInput(f"{cell}: device {name} has w {w:g} um, l {l:g} um, m {m:g}; the least are "
                           f"{sky130.W_MIN:g} um, {sky130.L_MIN:g} um and a whole m of 1")
    unknown = sorted(set(devices) - set(CELLS[cell]))
    if unknown:
        raise BadInput(f"{cell}: devices {', '.join(unknown)} are not in the cell")
    return devices


def netlist(part, point):
    text = []
    for cell in CELLS:
        template = environment().get_template(f"cells/{cell}.spice.j2")
        text.append(template.render(point=point, devices=_devices(part, cell), nfet=sky130.NFET, pfet=sky130.PFET))
    return "".join(text)


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
def report(part):
    lines = []
    for cell in CELLS:
        devices = part[cell]["devices"]
        lines.append(f"{cell} (W/L um, m): " + ", ".join(f"{n} {d['w']:g}/{d['l']:g} x{d['m']}"
                                                         for n, d in devices.items()))
        for point in part[cell]["predicted"]["tt"].values():
            lines.append(f"  tt, VDD {point['vdd']:.2f} V, VDDD {point['vddd']:.2f} V: rise "
                         f"{point['rise'] * 1e9:.2f} ns, fall {point['fall'] * 1e9:.2f} ns")
        corners = part[cell]["predicted"]["corners"]
        worst = max(corners, key=lambda c: max(corners[c].values()))
        lines.append(f"  slowest edge {max(corners[worst].values()) * 1e9:.2f} ns at {worst}; "
                     f"IN {part[cell]['predicted']['c_in'] * 1e15:.1f} fF")
    fight_found = part["level_up"]["fight"]
    lines.append(f"  level_up pull-downs carry {fight_found['ratio']:.1f} times the pair's current at "
                 f"{fight_found['corner']}, at least {MARGIN:g} required")
    lines.append(f"  mean current while firing: VDD {part['current']['vdd'] * 1e9:.1f} nA, "
                 f"VDDD {part['current']['vddd'] * 1e9:.1f} nA")
    return lines
