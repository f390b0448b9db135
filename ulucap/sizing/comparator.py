# ------------------------------------------------------------------
# comparator.py: sizing of the clocked comparator and spike logic
# ------------------------------------------------------------------

import itertools
import math

from ..errors import BadInput, Infeasible
from ..kit import sky130
from ..render import environment
from .. import pelgrom
from ..tables import OutsideTable
from .ota import Tables

# ------------------------------------------------------------------
# Mismatch and candidates
# ------------------------------------------------------------------
# The threshold sigma is the row's over a margin: the sigma of 40 samples has a standard error of about 11 %,
# and the pair's offset at equal current runs about 2 % above its sigma(dV_T) (the tables' Monte Carlo).
ROW_SIGMA      = 4e-3      # V, threshold sigma of the whole neuron
MARGIN         = 1.25
# The preamplifier's pair and the latch's pair are each held to this share of the target. The preamplifier's
# loads and the latch devices share the rest, in quadrature, and the total is checked against the target.
PAIR_SHARE     = 0.6
PAIR_UNITS     = (1, 2, 3, 4)
LOAD_UNITS     = (1, 2)

# preamplifier: tail of two sinks, each one unit of the OTA's bias diode of two units on IBIAS
TAIL_UNITS     = 2
UNIT_SHARE     = 0.5       # of IBIAS, one unit's current
# The pair's VDS at balance, inputs at VTH, must be at least this at every corner, to keep it saturated.
HEADROOM       = 0.3       # V
# The isolation switches see the loads' VSG as their VGS and the outputs' level as their VSB. They must
# exceed their VTH by this at every corner, to follow the outputs within p2.
SWITCH_DRIVE   = 0.1       # V

# latch devices: W and L candidates (um), and the least-offset choice's bound on the 1 mV decision delay
LATCH_W     = (1.5, 4.0)
LATCH_L     = (0.5, 1.0)
DELAY_LIMIT = 2e-9     # s, a fifth of the 10 ns gap before p1

# devices besides the pairs, the loads and the latch: kind, W (um), L (um), m
FIXED = {
    "tail":      ("nfet", 4.0, 0.5, 1),
    "precharge": ("pfet", 0.6, 0.5, 1),
    "logic_n":   ("nfet", 0.6, 0.5, 1),
    "stack_n":   ("nfet", 1.5, 0.5, 1),
    "logic_p":   ("pfet", 1.5, 0.5, 1),
    "stack_p":   ("pfet", 1.5, 0.5, 1),
    "sink":      ("nfet", 0.6, 2.0, TAIL_UNITS),
    "switch":    ("nfet", 0.6, 0.5, 1),
}
# The preamplifier and the isolation switches keep the latch's kickback off MEM and VTH. The latch's gates
# float while it evaluates, so that its tail's fall of about 1 V moves both of them and neither fp, fn nor the
# inputs. The pair shows MEM only a gate-drain overlap. Source followers passed the kick through their Cgs,
# and MEM (behind the OTA) dipped by about 200 mV at each decision while VTH did not. A preamplifier without
# the switches also decided 1 mV wrongly behind unequal source impedances, because the kick took fp and fn
# down by 0.8 V, out of its pair's saturation.

# ------------------------------------------------------------------
# Loads and switched nodes
# ------------------------------------------------------------------
OUTPUT_LOAD = 20e-15   # F on each of SPK, R and RB, assumed
# Drain junctions are left out of the schematic (ad = as = 0), so the delay reads no junction. The supply
# current counts them at 0.6 fF per um of W: the nfet's area and sidewall terms of the kit over a 0.5 um drain at
# zero bias, taken for both kinds.
DRAIN_PER_UM = 0.6e-15

# nodes charged once a period while firing: drains (group, count), gates (group, count), output load
NODES = {
    "ap or an": ({"latch_n": 1, "latch_p": 1, "precharge": 1},
                 {"latch_n": 1, "latch_p": 1, "logic_n": 1, "logic_p": 1}, 0),
    "xp":       ({"pair": 1, "precharge": 1, "latch_n": 1}, {}, 0),
    "xn":       ({"pair": 1, "precharge": 1, "latch_n": 1}, {}, 0),
    "tail":     ({"tail": 1, "pair": 2}, {}, 0),
    "sp or sn": ({"logic_n": 1, "logic_p": 1}, {"stack_p": 1, "stack_n": 1}, 0),
    "dec":      ({"logic_n": 2, "stack_p": 1}, {"stack_p": 2, "logic_p": 1, "stack_n": 3}, 0),
    "decb":     ({"stack_n": 2, "stack_p": 1, "logic_p": 1}, {"stack_p": 2, "logic_n": 1, "stack_n": 1}, 0),
    "setb":     ({"logic_p": 3, "stack_n": 1}, {"logic_p": 1, "stack_n": 1}, 0),
    "clrb":     ({"stack_p": 1, "stack_n": 1, "logic_n": 1}, {"logic_p": 1, "stack_n": 1}, 0),
    "SPK":      ({"logic_p": 2, "stack_n": 1}, {"logic_p": 1, "stack_n": 1}, 1),
    "spkb":     ({"logic_p": 2, "stack_n": 1}, {"logic_p": 1, "stack_n": 1}, 0),
    "RB":       ({"stack_p": 1, "stack_n": 1, "logic_n": 1}, {"logic_p": 1, "logic_n": 1}, 1),
    "R":        ({"logic_p": 1, "logic_n": 1}, {}, 1),
    "gp":       ({"switch": 1}, {"pair": 1, "hold": 1}, 0),
    "gn":       ({"switch": 1}, {"pair": 1, "hold": 1}, 0),
}

# ports driven by other cells: gates (group, count)
INPUTS = {
    "INP":  {"preamp": 1},
    "INN":  {"preamp": 1},
    "P1":   {"logic_p": 1, "stack_p": 2, "stack_n": 3},
    "P2B":  {"tail": 1, "precharge": 4},
    "RSTH": {"logic_p": 1, "logic_n": 3, "stack_p": 2},
}


# ------------------------------------------------------------------
# Input pairs
# ------------------------------------------------------------------
# sigma of a pair's VTH difference, in V, from the tables' Pelgrom coefficients
def sigma(kind, w, l, m, coefficients):
    return coefficients[kind].sigma_dvt_mv(w, l * m) * 1e-3


# least area, then shorter L, then fewer units
def least_pair(candidates, target, coefficients, kind="nfet"):
    meeting = [c for c in candidates if sigma(kind, *c, coefficients) <= target]
    if not meeting:
        raise BadInput(f"no {kind} pair among {len(candidates)} candidates reaches a sigma of {target * 1e3:.2f} mV")
    return min(meeting, key=lambda c: (c[0] * c[1] * c[2], c[1], c[2], c[0]))


def pair_candidates(tables, kind="nfet", units=PAIR_UNITS):
    table = tables(kind, "tt")
    return list(itertools.product(table.widths, [float(l) for l in table.grid["l"]], units))


# ------------------------------------------------------------------
# Preamplifier
# ------------------------------------------------------------------
# Balanced point with both inputs at COMMON: each side carries half the tail, the pair's source and the
# loads' diode level found in turn. The gain counts both devices' gds at the output. The switches' VTH is read
# at a VSB of at most VSB_TOP, the tables' highest.
POINT_STEPS = 12
VDS_LOW     = 0.05    # V, the tables' least VDS


def preamp_point(tables, process, vdd, part, common, ibias):
    pkind, pw, pl, pm = _device(part, "preamp")
    lkind, lw, ll, lm = _device(part, "load")
    skind, sw, sl, _ = _device(part, "switch")
    pair, load, switch = tables(pkind, process), tables(lkind, process), tables(skind, process)
    half = TAIL_UNITS * UNIT_SHARE * ibias / 2
    try:
        out, source = vdd / 2, common / 2
        for _ in range(POINT_STEPS):
            vsg = load.vgs_for("id", half / (lw * lm), ll, vdd - out, 0.0, w=lw)
            out = vdd - vsg
            vds = max(out - source, VDS_LOW)
            vgs = pair.vgs_for("id", half / (pw * pm), pl, vds, min(max(source, 0.0), VSB_TOP), w=pw)
            source = common - vgs
        vds = max(out - source, VDS_LOW)
        vsb = min(max(source, 0.0), VSB_TOP)
        gm = pair.lookup("gm", pl, vgs, vds, vsb, w=pw) * pw * pm
        gds = pair.lookup("gds", pl, vgs, vds, vsb, w=pw) * pw * pm
        gm_load = load.lookup("gm", ll, vsg, vsg, 0.0, w=lw) * lw * lm
        gds_load = load.lookup("gds", ll, vsg, vsg, 0.0, w=lw) * lw * lm
        switch_vth = switch.lookup("vth", sl, vsg, VDS_LOW, min(out, VSB_TOP), w=sw)
    except (OutsideTable, Infeasible) as error:
        raise BadInput(f"comparator preamplifier at {process}, {vdd:g} V: {error}") from None
    return {"out": out, "source": source, "headroom": out - source, "switch_drive": vsg - switch_vth,
            "gm": gm, "gm_load": gm_load, "gain": gm / (gm_load + gds + gds_load), "current": 2 * half}


# the balanced point at every corner of the kit
def corner_points(tables, part, common, ibias):
    return {name: preamp_point(tables, c["process"], c["vdd"], part, common, ibias)
            for name, c in sky130.CORNERS.items()}


# Loads that keep HEADROOM and SWITCH_DRIVE at every corner, each with its balanced point at tt and the offset
# of the preamplifier's own devices, which bounds the total from below.
def load_candidates(tables, spec, devices, coefficients):
    for corner in sky130.CORNERS.values():
        tables("nfet", corner["process"]), tables("pfet", corner["process"])
    found, outside = [], 0
    for w, l, m in pair_candidates(tables, "pfet", LOAD_UNITS):
        part = {"devices": {**devices, "load": _entry("pfet", w, l, m)}}
        try:
            points = corner_points(tables, part, spec.vth, spec.ibias)
        except BadInput:
            outside += 1
            continue
        if (min(x["headroom"] for x in points.values()) < HEADROOM
                or min(x["switch_drive"] for x in points.values()) < SWITCH_DRIVE):
            continue
        stage = points["tt"]
        bound = math.hypot(sigma(*_device(part, "preamp"), coefficients),
                           sigma("pfet", w, l, m, coefficients) * stage["gm_load"] / stage["gm"])
        found.append(((bound, w * l * m, m, l, w), part["devices"], stage))
    if not found:
        raise BadInput(f"no preamplifier load keeps {HEADROOM:g} V across the pair and {SWITCH_DRIVE:g} V of drive "
                       f"on the switches at every corner with the inputs at VTH = {spec.vth:g} V ({outside} of the "
                       f"candidates lie outside the tables)")
    return sorted(found, key=lambda x: x[0])


# ------------------------------------------------------------------
# Decision delay
# ------------------------------------------------------------------
# Hand estimate of the StrongARM latch from its clock's (ev) edge to the falling output at VDD/2 (ideal edge):
#   tail       pair current 2 I at common mode VTH equals the tail's at VGS = VDD, by bisection on the tail node
#   phase 0    the tail node falls from its precharged level on C_s:      t_0 = C_s (V_s0 - V_s) / 2 I
#   phase a    xp and xn fall by the latch nfet's VTH on C_x:             t_a = C_x VTH_n / I
#   phase b    outputs and x nodes fall by the latch pfet's VTH:           t_b = (C_x + C_out) VTH_p / I
#   imbalance  dI from the tables at VTH +- dV/2, so 100 mV is read large-signal
#   start      dV_0 = dI (t_a + t_b) / (C_x + C_out), at most VDD/2
#   regenerate t_r = C_out / (gm_n + gm_p) ln(VDD/2 / dV_0), both at VGS = VDS = VDD/2
#   slew       t_r is at least (C_x + C_out)(VDD/2 - VTH_p) / I, the winning side's fall to VDD/2 on its current
#   caps       cgg, cgs and cgd of the tables at the devices' levels, without drain junctions as in the schematic
# In p2 the pair charges the tail node in weak inversion. V_s0 is taken where the pair's current would move
# C_s by one volt in half a period, because the node keeps rising slowly until P2B.
PRECHARGE_SWING = 1.0    # V over half a period, the tail node's precharged level
VSB_TOP         = 1.8    # V, the tables' highest VSB, where a higher tail node is read
VGS_LEAST       = 0.3    # V, the pair's least VGS in the tail's bisection


def _device(part, group):
    d = part["devices"][group]
    return d["kind"], d["w"], d["l"], d["m"]


def _quantity(tables, process, part, group, name, vgs, vds, vsb=0.0):
    kind, w, l, m = _device(part, group)
    try:
        return tables(kind, process).lookup(name, l, vgs, vds, vsb, w=w) * w * m
    except OutsideTable as error:
        raise BadInput(f"comparator {group}: {error}") from None


def tail_point(tables, process, vdd, part, common):
    low, high = 0.05, common - VGS_LEAST
    for _ in range(40):
        node = 0.5 * (low + high)
        pair = 2 * _quantity(tables, process, part, "pair", "id", common - node, vdd - node, min(node, VSB_TOP))
        tail = _quantity(tables, process, part, "tail", "id", vdd, node)
        low, high = (node, high) if pair > tail else (low, node)
    node = 0.5 * (low + high)
    return node, _quantity(tables, process, part, "tail", "id", vdd, node) / 2


def capacitances(tables, process, vdd, part):
    half = vdd / 2
    c_x = (_quantity(tables, process, part, "pair", "cgd", 1.0, half, 0.0)
           + _quantity(tables, process, part, "latch_n", "cgs", half, half)
           + _quantity(tables, process, part, "precharge", "cgd", 0.0, half))
    c_out = (_quantity(tables, process, part, "latch_n", "cgg", half, half)
             + _quantity(tables, process, part, "latch_p", "cgg", half, half)
             + _quantity(tables, process, part, "logic_n", "cgg", half, half)
             + _quantity(tables, process, part, "logic_p", "cgg", half, half)
             + _quantity(tables, process, part, "latch_n", "cgd", half, half)
             + _quantity(tables, process, part, "latch_p", "cgd", half, half)
             + _quantity(tables, process, part, "precharge", "cgd", 0.0, half))
    return c_x, c_out


def tail_capacitance(tables, process, vdd, part, common, node):
    vsb = min(node, VSB_TOP)
    return (2 * _quantity(tables, process, part, "pair", "cgs", common - node, vdd - node, vsb)
            + _quantity(tables, process, part, "tail", "cgd", vdd, node))


def precharged_tail(tables, process, vdd, fclk, part, common, c_s):
    kind, w, l, m = _device(part, "pair")
    table = tables(kind, process)
    density = c_s * PRECHARGE_SWING * 2 * fclk / (2 * w * m)
    level = common / 2
    for _ in range(20):
        vsb = min(level, VSB_TOP)
        level = common - table.vgs_for("id", density, l, vdd - level, vsb, w=w)
    return level


def decision_delay(tables, process, vdd, fclk, part, common, overdrive):
    node, current = tail_point(tables, process, vdd, part, common)
    c_x, c_out = capacitances(tables, process, vdd, part)
    c_s = tail_capacitance(tables, process, vdd, part, common, node)
    start_level = precharged_tail(tables, process, vdd, fclk, part, common, c_s)
    t_0 = c_s * max(start_level - node, 0.0) / (2 * current)
    vth_n = tables("nfet", process).lookup("vth", part["devices"]["latch_n"]["l"], vdd / 2, vdd / 2, 0.0,
                                           w=part["devices"]["latch_n"]["w"])
    vth_p = tables("pfet", process).lookup("vth", part["devices"]["latch_p"]["l"], vdd / 2, vdd / 2, 0.0,
                                           w=part["devices"]["latch_p"]["w"])
    t_a = c_x * vth_n / current
    t_b = (c_x + c_out) * vth_p / current
    vsb = min(node, VSB_TOP)
    d_i = (_quantity(tables, process, part, "pair", "id", common + overdrive / 2 - node, vdd - node, vsb)
           - _quantity(tables, process, part, "pair", "id", common - overdrive / 2 - node, vdd - node, vsb))
    start = min(d_i * (t_a + t_b) / (c_x + c_out), vdd / 2)
    gm = (_quantity(tables, process, part, "latch_n", "gm", vdd / 2, vdd / 2)
          + _quantity(tables, process, part, "latch_p", "gm", vdd / 2, vdd / 2))
    t_r = max(c_out / gm * math.log(vdd / 2 / start), (c_x + c_out) * (vdd / 2 - vth_p) / current)
    return {"delay": t_0 + t_a + t_b + t_r, "t_0": t_0, "t_a": t_a, "t_b": t_b, "t_r": t_r, "tail_node": node,
            "tail_start": start_level, "current": 2 * current, "c_s": c_s, "c_x": c_x, "c_out": c_out,
            "start": start}


# Input-referred offset of the latch: the latch nfets' VTH difference acts when they turn on, at the end of
# phase a, and the latch pfets' at the end of phase b. Each is divided by the pair's gain to the x nodes or
# outputs by then:
#   G_a = gm t_a / C_x,  G_b = gm (t_a + t_b) / (C_x + C_out),  gm of one pair device at the tail's level
# The preamplifier's loads are referred to its input by gm_load / gm, and the whole latch by its gain.
def offset(tables, process, vdd, fclk, part, common, coefficients, stage):
    delay = decision_delay(tables, process, vdd, fclk, part, common, 1e-3)
    node = delay["tail_node"]
    gm = _quantity(tables, process, part, "pair", "gm", common - node, vdd - node, min(node, VSB_TOP))
    gain_a = gm * delay["t_a"] / delay["c_x"]
    gain_b = gm * (delay["t_a"] + delay["t_b"]) / (delay["c_x"] + delay["c_out"])
    gain = stage["gain"]
    found = {"preamp": sigma(*_device(part, "preamp"), coefficients),
             "load": sigma(*_device(part, "load"), coefficients) * stage["gm_load"] / stage["gm"],
             "pair": sigma(*_device(part, "pair"), coefficients) / gain,
             "latch_n": sigma(*_device(part, "latch_n"), coefficients) / gain_a / gain,
             "latch_p": sigma(*_device(part, "latch_p"), coefficients) / gain_b / gain}
    found["total"] = math.sqrt(sum(v * v for v in found.values()))
    found.update(gain=gain, gain_a=gain_a, gain_b=gain_b, delay_1mv=delay["delay"])
    return found


# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------
def _entry(kind, w, l, m):
    return {"kind": kind, "w": w, "l": l, "m": m}


# latch devices of the least offset within DELAY_LIMIT at tt, or None
def choose_latch(tables, spec, devices, stage, coefficients):
    tt = sky130.CORNERS["tt"]
    best = None
    for wn, ln, wp, lp in itertools.product(LATCH_W, LATCH_L, LATCH_W, LATCH_L):
        part = {"devices": {**devices, "latch_n": _entry("nfet", wn, ln, 1), "latch_p": _entry("pfet", wp, lp, 1)}}
        found = offset(tables, tt["process"], tt["vdd"], spec.fclk, part, stage["out"], coefficients, stage)
        if found["delay_1mv"] > DELAY_LIMIT:
            continue
        key = (found["total"], wn * ln + wp * lp, wn, ln, wp, lp)
        if best is None or key < best[0]:
            best = (key, part["devices"])
    return None if best is None else best[1]


# Loads and latch devices of the least total offset. Loads are tried in the order of their lower bound, and the
# search stops where the bound reaches the best total found.
def choose_front(tables, spec, devices, coefficients):
    tt = sky130.CORNERS["tt"]
    best = None
    for bound, chosen, stage in load_candidates(tables, spec, devices, coefficients):
        if best is not None and bound[0] >= best[0][0]:
            break
        latch = choose_latch(tables, spec, chosen, stage, coefficients)
        if latch is None:
            continue
        total = offset(tables, tt["process"], tt["vdd"], spec.fclk, {"devices": latch}, stage["out"], coefficients,
                       stage)["total"]
        if best is None or (total,) + bound[1:] < best[0]:
            best = ((total,) + bound[1:], latch, stage)
    if best is None:
        raise BadInput(f"no latch among {len(LATCH_W) ** 2 * len(LATCH_L) ** 2} candidates decides 1 mV within "
                       f"{DELAY_LIMIT * 1e9:g} ns")
    return best[1], best[2]


# sink: W and L of one unit of the OTA's bias diode, which the preamplifier's tail mirrors
def size(spec, tables_folder, sink=None):
    tables = tables_folder if isinstance(tables_folder, Tables) else Tables(tables_folder)
    coefficients = pelgrom.load(tables.folder)
    target = ROW_SIGMA / MARGIN
    candidates = pair_candidates(tables)
    devices = {"preamp": _entry("nfet", *least_pair(candidates, PAIR_SHARE * target, coefficients)),
               "pair":   _entry("nfet", *least_pair(candidates, PAIR_SHARE * target, coefficients)),
               **{g: _entry(*x) for g, x in FIXED.items()}}
    if sink is not None:
        devices["sink"] = _entry("nfet", float(sink["w"]), float(sink["l"]), TAIL_UNITS)
    # each floating gate's capacitor to VSS: one unit of the latch's pair
    devices["hold"] = {**devices["pair"], "m": 1}
    devices, stage = choose_front(tables, spec, devices, coefficients)
    tt = sky130.CORNERS["tt"]
    common = stage["out"]
    part = {"devices": devices, "common": common}

    # predictions at tt
    found = offset(tables, tt["process"], tt["vdd"], spec.fclk, part, common, coefficients, stage)
    if found["total"] > target:
        raise BadInput(f"the comparator's offset sigma is {found['total'] * 1e3:.2f} mV, over the target of "
                       f"{target * 1e3:.2f} mV (the threshold row's {ROW_SIGMA * 1e3:g} mV over a margin of {MARGIN:g})")
    delays = {f"{round(d * 1e3):d}mV": decision_delay(tables, tt["process"], tt["vdd"], spec.fclk, part, common, d)
              for d in (1e-3, 100e-3)}
    points = corner_points(tables, part, spec.vth, spec.ibias)
    part["predictions"] = {
        "sigma_pair":   found["preamp"],
        "sigma_target": target,
        "offset":       found,
        "preamp":       {**stage, "corners": {name: {k: x[k] for k in ("out", "headroom", "switch_drive", "gain")}
                                              for name, x in points.items()}},
        "delay":        delays,
        "input_caps":   input_caps(tables, part, spec),
    }
    part["output_load"] = OUTPUT_LOAD
    part["node_caps"] = node_caps(tables, part, spec.vdd)
    return part


# ------------------------------------------------------------------
# Threshold and firing swing over mismatch
# ------------------------------------------------------------------
# The threshold bench reads MEM itself at the firing decision, so only the comparator moves it. The swing from
# the reset level to the threshold also carries the OTA's offset, because the reset leaves MEM at X = VCM + V_os,
# and the reset switch's charge mismatch, sigma(q) = C_gg sigma(V_T) / 2 for each device of the switch over C_f.
# The OTA's offset is input-referred: the pair, the folding sinks M3/M4 times gm3/gm1 and the mirror M9/M10
# times gm9/gm1, each at its operating point at tt.
VDS_LEAST = 0.05    # V, the tables' least VDS, where a closed switch is read


def _ota_device(design, name):
    found = next((x for x in design["devices"] if x["name"] == name), None)
    if found is None:
        raise BadInput(f"design.json has no OTA device {name}, which the threshold spread needs")
    return found


def _gm(tables, device, vgs, vds):
    table = tables(device["kind"], "tt")
    w = min(max(device["w"], min(table.widths)), max(table.widths))
    return table.lookup("gm", device["l"], vgs, vds, 0.0, w=w) * device["w"] * device["m"]


# The OTA's schematic writes a device of m units as one instance with m=, whose mismatch the kit draws once, so
# its offset on the schematic takes each device's W L without m. The layout draws the units apart, so the
# extracted OTA averages them (units = True).
def ota_offset(design, tables, coefficients, units=False):
    point = design["operating_points"]["tt"]
    vdd = design["vdd"]
    pair, sink, mirror = (_ota_device(design, n) for n in ("M1", "M3", "M9"))
    gm1 = point["gm1"]
    gm3 = _gm(tables, sink, point["vbn"], point["f"])
    gm9 = _gm(tables, mirror, vdd - point["m"], vdd - point["p1"])

    def spread(x):
        return sigma(x["kind"], x["w"], x["l"], x["m"] if units else 1, coefficients)

    terms = {"pair": spread(pair), "sinks": gm3 / gm1 * spread(sink), "mirror": gm9 / gm1 * spread(mirror)}
    return math.sqrt(sum(v * v for v in terms.values())), terms


def reset_charge(design, tables, coefficients):
    vdd, switch, c_f = design["vdd"], design["integrator"]["switches"]["SR"], design["integrator"]["c_f"]
    charge = 0.0
    for kind, w in (("nfet", switch["wn"]), ("pfet", switch["wp"])):
        table = tables(kind, "tt")
        c_gg = table.lookup("cgg", switch["l"], vdd - design["vcm"], VDS_LEAST, 0.0,
                            w=min(max(w, min(table.widths)), max(table.widths))) * w
        charge += (c_gg * sigma(kind, w, switch["l"], 1, coefficients) / math.sqrt(2) / 2) ** 2
    return math.sqrt(charge) / c_f


def spread(part, design, tables):
    coefficients = pelgrom.load(tables.folder)
    ota, terms = ota_offset(design, tables, coefficients)
    drawn, _ = ota_offset(design, tables, coefficients, units=True)
    reset = reset_charge(design, tables, coefficients)
    threshold = part["predictions"]["offset"]["total"]
    return {"threshold": threshold, "ota": ota, "ota_terms": terms, "ota_units": drawn, "reset": reset,
            "swing": math.sqrt(threshold ** 2 + ota ** 2 + reset ** 2), "row": ROW_SIGMA, "margin": MARGIN}


def report(part):
    p = part["predictions"]
    lines = ["comparator (W/L um x m): " + ", ".join(f"{g} {d['w']:g}/{d['l']:g}x{d['m']}"
                                                  for g, d in part["devices"].items())]
    o, stage = p["offset"], p["preamp"]
    corners = stage["corners"].values()
    lines.append(f"  preamplifier at tt: gain {o['gain']:.2f}, outputs at {stage['out']:.3f} V, "
                 f"{stage['current'] * 1e6:.2f} uA; over the corners its pair's least VDS "
                 f"{min(x['headroom'] for x in corners):.3f} V (at least {HEADROOM:g} V), the switches' least drive "
                 f"{min(x['switch_drive'] for x in corners):.3f} V (at least {SWITCH_DRIVE:g} V)")
    lines.append(f"  offset sigma at the input: preamplifier pair {o['preamp'] * 1e3:.2f} mV (target "
                 f"{PAIR_SHARE * p['sigma_target'] * 1e3:.2f} mV), its loads {o['load'] * 1e3:.2f} mV, "
                 f"latch pair {o['pair'] * 1e3:.2f} mV, latch nfets {o['latch_n'] * 1e3:.2f} mV, "
                 f"latch pfets {o['latch_p'] * 1e3:.2f} mV, "
                 f"total {o['total'] * 1e3:.2f} mV (target {p['sigma_target'] * 1e3:.2f} mV, row {ROW_SIGMA * 1e3:g} mV "
                 f"over a margin of {MARGIN:g})")
    if "spread" in p:
        s = p["spread"]
        lines.append(f"  firing swing sigma (reset level to threshold): threshold {s['threshold'] * 1e3:.2f} mV, "
                     f"OTA offset {s['ota'] * 1e3:.2f} mV on the schematic ({s['ota_units'] * 1e3:.2f} mV with its units "
                     f"drawn apart), reset switch {s['reset'] * 1e3:.3f} mV, "
                     f"together {s['swing'] * 1e3:.2f} mV")
    lines.append("  decision delay at tt: " + ", ".join(f"{k} {v['delay'] * 1e9:.2f} ns"
                                                        for k, v in p["delay"].items()))
    return lines


def netlist(part, point):
    template = environment().get_template("cells/comparator.spice.j2")
    return template.render(point=point, devices=part["devices"],
                           kit_device={"nfet": sky130.NFET, "pfet": sky130.PFET})


# ------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------
def _gate(tables, process, part, group, vdd):
    return _quantity(tables, process, part, group, "cgg", vdd / 2, vdd / 2)


def _drain(tables, process, part, group, vdd):
    _, w, _, m = _device(part, group)
    return _quantity(tables, process, part, group, "cgd", vdd / 2, vdd / 2) + DRAIN_PER_UM * w * m


def node_caps(tables, part, vdd, process="tt"):
    found = {}
    for name, (drains, gates, loaded) in NODES.items():
        c = sum(k * _drain(tables, process, part, g, vdd) for g, k in drains.items())
        c += sum(k * _gate(tables, process, part, g, vdd) for g, k in gates.items())
        found[name] = c + loaded * part.get("output_load", OUTPUT_LOAD)
    return found


def input_caps(tables, part, spec):
    return {port: sum(k * _gate(tables, "tt", part, g, spec.vdd) for g, k in gates.items())
            for port, gates in INPUTS.items()}


# Upper bound: every node listed is charged from VDD once a period, at full swing. The cell's input gates are
# counted by the cells that drive them.
def current(part, spec):
    try:
        caps = [float(c) for c in part["node_caps"].values()]
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise BadInput(f"comparator current needs the sized part's node_caps: {error!r}") from None
    if not caps or not all(c > 0 and math.isfinite(c) for c in caps):
        raise BadInput(f"comparator node_caps must be positive and finite, not {caps}")
    # the preamplifier's tail runs all the time
    return {"vdd": sum(caps) * spec.vdd * spec.fclk + static_current(spec), "vddd": 0.0}


def static_current(spec):
    return TAIL_UNITS * UNIT_SHARE * spec.ibias
