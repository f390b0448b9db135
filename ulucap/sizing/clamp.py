# ------------------------------------------------------------------
# clamp.py: sizing of the membrane's lower-limit clamp
# ------------------------------------------------------------------

import bisect
import itertools
import math

from ..errors import BadInput, Infeasible
from ..kit import sky130
from ..render import environment
from ..tables import OutsideTable
from .ota import L_WEAK, W_MIN, Tables, _series

# ------------------------------------------------------------------
# Targets and candidates
# ------------------------------------------------------------------
# The OTA's gain falls to 60 dB with MEM about 0.2 V above the folding node f at ss_lv; the least MEM is kept
# CASCODE_VDS above f at every corner, 50 mV more.
CASCODE_VDS = 0.25     # V, least VDS of the output n-cascode
D_CLAMP_MAX = 1e-6     # V a step, the clamp's off current times T_ck / C_f, at every corner
CURRENT_MAX = 0.1e-6   # A, sink and stack together

CLAMP_SIZES = ((10.0, 4.0), (4.0, 4.0), (1.5, 4.0))   # W, L of M_CL and MD2, um, widest first
SINK_UNITS  = tuple(range(4, 17))                     # units of W_MIN/L_WEAK in series under MP1
LOWER_UNITS = (1, 2, 3, 4)                            # units of W_MIN/L_WEAK in series in MD1
MIRROR      = (W_MIN, L_WEAK)                         # W, L of MP1 and MP2, um
BISECTIONS  = 20                                      # halvings of every search, to a few uV or 0.01 %

# ------------------------------------------------------------------
# Model
#   sink        K units in series at the OTA's bias-diode gate (operating_points vbn), under MP1's diode
#   mirror      MP2 copies the sink's current into the stack at its own VDS, I_R
#   stack       ncl = VGS of MD1 at I_R + VGS of MD2 at I_R over MD1
#   limit L     MEM at which M_CL carries the mean current of full inhibition, C_s input_max fclk
#   least MEM   each step drops MEM by dV = C_s input_max / C_f, which M_CL returns within the period; on its
#               exponential law, e-fold per V_e of MEM, that takes C_f V_e (e^(dV/V_e) - 1) fclk at the period's start
#   floor       the OTA's output floor f + CASCODE_VDS, which the least MEM must not pass
#   off current M_CL with its source at X = VCM, MEM from VCM + the tables' least VDS to VTH + one full step
#   d_clamp     off current T_ck / C_f, the constant change a step it adds
#   currents    log-linear in VGS and VSB between table points, so that weak inversion is read on its own law
# ------------------------------------------------------------------

PORTS = "VDD VSS X MEM IBIAS"


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BadInput(f"clamp sizing: {what} is {value!r}, not a finite number")
    return float(value)


def _design_figures(design):
    try:
        points = {corner: {key: _number(design["operating_points"][corner][key], f"operating_points.{corner}.{key}")
                           for key in ("vbn", "f")} for corner in sky130.CORNERS}
        integrator = design["integrator"]
        c_s = _number(integrator["c_s"], "integrator.c_s")
        c_f = _number(integrator["c_f"], "integrator.c_f")
    except (KeyError, TypeError) as error:
        raise BadInput(f"clamp sizing needs design.json's operating_points (vbn, f at every corner) and "
                       f"integrator c_s and c_f: missing {error}") from None
    if not (c_s > 0 and c_f > 0):
        raise BadInput(f"clamp sizing: integrator.c_s = {c_s!r} and c_f = {c_f!r} must be positive")
    return points, c_s, c_f


# ------------------------------------------------------------------
# Device currents from the tables
# ------------------------------------------------------------------

def _cell(grid, x):
    values = [float(v) for v in grid]
    x = min(max(x, values[0]), values[-1])
    k = min(max(bisect.bisect_right(values, x) - 1, 0), len(values) - 2)
    return values[k], values[k + 1], (x - values[k]) / (values[k + 1] - values[k])


# drain current, A, of one device of W and L; log-linear in VGS and VSB, on which weak inversion is exponential
def drain_current(table, w, l, vgs, vds, vsb):
    w_table = min(max(w, table.widths[0]), table.widths[-1])
    vgs_low, vgs_high, a = _cell(table.grid["vgs"], vgs)
    vsb_low, vsb_high, b = _cell(table.grid["vsb"], vsb)
    corners = [(table.lookup("id", l, g, vds, v, w=w_table), weight)
               for g, share_g in ((vgs_low, 1 - a), (vgs_high, a))
               for v, share_v in ((vsb_low, 1 - b), (vsb_high, b))
               for weight in [share_g * share_v]]
    if any(value <= 0 for value, _ in corners):
        return w * sum(value * weight for value, weight in corners)
    return w * math.exp(sum(math.log(value) * weight for value, weight in corners))


# VGS at which a diode-connected device of W and L carries I at VSB
def diode_vgs(table, w, l, i, vsb):
    low, high = 0.0, 3.5 - vsb
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if drain_current(table, w, l, middle, max(middle, float(table.grid["vds"][0])), vsb) < i:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# VDS of one unit that carries I, or None where it cannot at VDS up to HIGH. Up to the tables' second VDS the
# current is read on a parabola through the origin and the first two points, because triode current bends over
# and a straight line between table points would raise every node of a stack.
def _unit_vds(table, vgs, vsb, i, high):
    first, second = (float(v) for v in table.grid["vds"][:2])
    if high <= 0 or drain_current(table, W_MIN, L_WEAK, vgs, max(high, first), vsb) < i:
        return None
    i_first = drain_current(table, W_MIN, L_WEAK, vgs, first, vsb)
    i_second = drain_current(table, W_MIN, L_WEAK, vgs, second, vsb)
    if i <= i_second:
        # i = a v + b v^2 through (first, i_first) and (second, i_second)
        b = (i_second / second - i_first / first) / (second - first)
        a = i_first / first - b * first
        if abs(b) < 1e-30:
            return i / a
        return (-a + math.sqrt(max(a * a + 4 * b * i, 0.0))) / (2 * b)
    low = second
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if drain_current(table, W_MIN, L_WEAK, vgs, middle, vsb) < i:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# node under the top unit of K units of W_MIN/L_WEAK in series that carry I, gates at GATE, top drain at DRAIN
def _under_top(table, units, gate, drain, i):
    node = 0.0
    for _ in range(units - 1):
        vds = _unit_vds(table, gate - node, min(node, 1.8), i, drain - node)
        if vds is None:
            return None
        node += vds
    return node


_SINKS  = {}
_DIODES = {}


# current of K units in series, gates at GATE and top drain at DRAIN; each unit read at its own VGS, VDS, VSB
def sink_current(table, units, gate, drain):
    key = (table.where, units, gate, drain)
    if key not in _SINKS:
        low, high = 1e-10, 1e-6
        for _ in range(BISECTIONS):
            middle = math.sqrt(low * high)
            node = _under_top(table, units, gate, drain, middle)
            if node is not None and drain_current(table, W_MIN, L_WEAK, gate - node, drain - node,
                                                  min(node, 1.8)) >= middle:
                low = middle
            else:
                high = middle
        _SINKS[key] = math.sqrt(low * high)
    return _SINKS[key]


# gate of K diode-connected units in series that carry I
def diode_stack(table, units, i):
    key = (table.where, units, i)
    if key not in _DIODES:
        low, high = 0.3, 2.5
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            node = _under_top(table, units, middle, middle, i)
            if node is None or drain_current(table, W_MIN, L_WEAK, middle - node, middle - node,
                                             min(node, 1.8)) < i:
                low = middle
            else:
                high = middle
        _DIODES[key] = 0.5 * (low + high)
    return _DIODES[key]


# MEM at which M_CL, gate at NCL and drain at VCM, carries I; None where it carries more with MEM at VCM
def level(table, clamp, ncl, vcm, i):
    w, l = clamp
    low, high = 0.0, vcm - float(table.grid["vds"][0])
    if drain_current(table, w, l, ncl - high, vcm - high, high) > i:
        return None
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if drain_current(table, w, l, ncl - middle, vcm - middle, middle) > i:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# largest channel current from MEM into X over MEM = VCM + the least VDS to TOP
def off_current(table, clamp, ncl, vcm, top):
    w, l = clamp
    least = float(table.grid["vds"][0])
    grid = [float(v) for v in table.grid["vds"] if least <= v <= top - vcm]
    return max(drain_current(table, w, l, ncl - vcm, vds, vcm) for vds in [least] + grid + [top - vcm])


# ------------------------------------------------------------------
# One candidate at one corner
# ------------------------------------------------------------------

def corner_figures(tables, candidate, spec, points, c_s, c_f, corner):
    clamp, sink_units, lower_units = candidate
    process = sky130.CORNERS[corner]["process"]
    n = tables("nfet", process)
    p = tables("pfet", process)
    vdd = sky130.CORNERS[corner]["vdd"]

    # sink, mirror and stack
    vsg = vdd / 2
    for _ in range(2):
        i_sink = sink_current(n, sink_units, points[corner]["vbn"], vdd - vsg)
        vsg = diode_vgs(p, *MIRROR, i_sink, 0.0)
    i_r = i_sink
    for _ in range(2):
        lower = diode_stack(n, lower_units, i_r)
        ncl = lower + diode_vgs(n, *clamp, i_r, lower)
        i_r = drain_current(p, *MIRROR, vsg, vdd - ncl, 0.0)

    # limit, slope and least level
    i_inh = c_s * spec.input_max * spec.fclk
    limit, double = level(n, clamp, ncl, spec.vcm, i_inh), level(n, clamp, ncl, spec.vcm, 2 * i_inh)
    if limit is None or double is None or double >= limit:
        return None
    slope = (limit - double) / math.log(2)
    drop = c_s * spec.input_max / c_f
    least = level(n, clamp, ncl, spec.vcm, c_f * slope * math.expm1(drop / slope) * spec.fclk)

    # off state
    step = spec.weight * spec.input_max
    i_off = off_current(n, clamp, ncl, spec.vcm, spec.vth + step)
    return {"i_sink": i_sink, "i_r": i_r, "ncl": ncl, "lower": lower, "limit": limit, "slope": slope, "least": least,
            "floor": points[corner]["f"] + CASCODE_VDS, "i_off": i_off, "d_clamp": i_off / (c_f * spec.fclk)}


# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------

def _entry(name, kind, w, l, d, g, s):
    return {"name": name, "kind": kind, "w": w, "l": l, "m": 1, "d": d, "g": g, "s": s,
            "b": "VDD" if kind == "pfet" else "VSS"}


def devices(candidate):
    (w, l), sink_units, lower_units = candidate
    found = _series("MS", "nfet", sink_units, "VSS", "pd", "IBIAS")
    found += [_entry("MP1", "pfet", *MIRROR, "pd", "pd", "VDD"), _entry("MP2", "pfet", *MIRROR, "ncl", "pd", "VDD")]
    found += _series("MD1", "nfet", lower_units, "VSS", "d1", "d1")
    found += [_entry("MD2", "nfet", w, l, "ncl", "ncl", "d1"), _entry("MCL", "nfet", w, l, "X", "ncl", "MEM")]
    return found


def size(spec, tables_folder, design):
    """The clamp of DESIGN's integrator: least off current with the least MEM above the OTA's floor everywhere."""
    tables = tables_folder if isinstance(tables_folder, Tables) else Tables(tables_folder)
    points, c_s, c_f = _design_figures(design)

    # candidates that hold MEM above the floor within the current, the highest floor read first; one whose off
    # current passes the best held one's is left at that corner
    order = sorted(sky130.CORNERS, key=lambda corner: -points[corner]["f"])
    held, nearest, best = [], None, math.inf
    for candidate in itertools.product(CLAMP_SIZES, SINK_UNITS, LOWER_UNITS):
        found = {}
        for corner in order:
            try:
                figures = corner_figures(tables, candidate, spec, points, c_s, c_f, corner)
            except OutsideTable:
                figures = None
            if figures is None or figures["i_sink"] + figures["i_r"] > CURRENT_MAX or figures["i_off"] > best:
                break
            miss = figures["floor"] - figures["least"]
            if miss > 0:
                if nearest is None or miss < nearest[0]:
                    nearest = (miss, corner)
                break
            found[corner] = figures
        if len(found) == len(order):
            static = found["tt"]["i_sink"] + found["tt"]["i_r"]
            held.append((max(v["i_off"] for v in found.values()), static, candidate, found))
            best = min(best, held[-1][0])
    if not held:
        where = "" if nearest is None else f"; the nearest misses by {nearest[0] * 1e3:.0f} mV at {nearest[1]}"
        raise Infeasible(f"no clamp within {CURRENT_MAX * 1e6:g} uA keeps MEM above the OTA's floor (f + "
                         f"{CASCODE_VDS:g} V) at every corner{where}")
    _, static, candidate, found = min(held, key=lambda h: (h[0], h[1]))
    found = {corner: found[corner] for corner in sky130.CORNERS}

    # room above the limit
    worst = max(found, key=lambda corner: found[corner]["d_clamp"])
    if found[worst]["d_clamp"] > D_CLAMP_MAX:
        v = found[worst]
        raise Infeasible(f"membrane.vcm = {spec.vcm:g} V leaves {spec.vcm - v['limit']:.3f} V above the clamp's "
                         f"limit of {v['limit']:.3f} V at {worst}; the clamp's off current of {v['i_off'] * 1e12:.2f} "
                         f"pA then moves MEM {v['d_clamp'] * 1e6:.2f} uV a step, more than "
                         f"{D_CLAMP_MAX * 1e6:g} uV")

    clamp, sink_units, lower_units = candidate
    return {"devices": devices(candidate), "clamp": {"w": clamp[0], "l": clamp[1]}, "sink_units": sink_units,
            "lower_units": lower_units, "i_r": found["tt"]["i_r"], "static_current": static,
            "i_inhibit": c_s * spec.input_max * spec.fclk,
            "predictions": {corner: {"limit_v": v["limit"], "least_v": v["least"], "floor_v": v["floor"],
                                     "ncl_v": v["ncl"], "i_r": v["i_r"], "slope_v": v["slope"],
                                     "i_off": v["i_off"], "d_clamp_v": v["d_clamp"]}
                            for corner, v in found.items()},
            "model": [
                "limit L: MEM at which M_CL carries the mean current of full inhibition, C_s input_max fclk",
                "least MEM: where M_CL carries the current that returns one full step within a period on its "
                "exponential law",
                f"floor: the folding node f + {CASCODE_VDS:g} V; off current: M_CL from X = VCM to MEM up to "
                "VTH + one step",
            ]}


def report(part):
    p = part["predictions"]
    lines = [f"clamp: M_CL {part['clamp']['w']:g}/{part['clamp']['l']:g} um, sink of {part['sink_units']} and lower "
             f"diode of {part['lower_units']} units of {W_MIN:g}/{L_WEAK:g} um, I_R {part['i_r'] * 1e9:.1f} nA, "
             f"{part['static_current'] * 1e9:.0f} nA in all at tt"]
    lines.append("  predicted limit L (V): " + ", ".join(f"{c} {v['limit_v']:.3f}" for c, v in p.items()))
    lines.append("  predicted least MEM (V) against the OTA's floor: "
                 + ", ".join(f"{c} {v['least_v']:.3f}/{v['floor_v']:.3f}" for c, v in p.items()))
    lines.append("  predicted off current (pA) and change a step (uV): "
                 + ", ".join(f"{c} {v['i_off'] * 1e12:.3f}/{v['d_clamp_v'] * 1e6:.3f}" for c, v in p.items()))
    return lines


def current(part, spec):
    """Static supply current, {"vdd": A, "vddd": A}."""
    try:
        static = float(part["static_current"])
    except (KeyError, TypeError, ValueError):
        raise BadInput("clamp current needs the sized part's static_current, which size() writes") from None
    if not (math.isfinite(static) and static >= 0):
        raise BadInput(f"clamp static_current is {static!r}, not a current of zero or more")
    return {"vdd": static, "vddd": 0.0}


def netlist(part, point):
    template = environment().get_template("cells/clamp.spice.j2")
    p = part["predictions"]
    return template.render(point=point, devices=part["devices"], ports=PORTS,
                           limits={corner: v["limit_v"] for corner, v in p.items()},
                           kit_device={"nfet": sky130.NFET, "pfet": sky130.PFET})
