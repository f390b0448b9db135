"""Sizing of the folded-cascode OTA by gm/ID from the swept tables, and its predicted gain per corner.

Topology (templates/cells/ota_fc.spice.j2): a p-channel input pair M1, M2 on the tail MT; n-channel sources M3,
M4 that fold the pair's currents into the cascodes M5, M6; p-channel cascodes M7, M8 over the self-biased mirror
M9, M10, whose gates sit on node m; the output is the drain of M6 and M8. The bias input IBIAS (sunk into the
cell) feeds the diode MB1, whose units set every n-channel current; MB2 and MB3 make the p-channel bias pb; MB4
and the weak diode MB5 make the p-channel cascode bias cp; MB6 and the weak diode MB7 the n-channel one, cn.

Method (architecture section 3, Flow):
- Currents are whole units of IBIAS/2. The tail, the folded branches and the three bias branches add up
  within the spec's share of the current for the OTA and its bias.
- Each device's W follows from its gm/ID target and its L through the tables (id per um of W).
- The weak diodes are sized so that cn and cp leave the current sources and the mirror a set margin above
  their saturation voltage.
- At each corner the operating point is estimated from the tables (the diodes, then the folded node, the
  mirror node and the tail), and at each output level over the membrane's swing the gain is
  gm1 * (Rup || Rdown || 1/g_sub), with Rdown = ro6 + (1 + (gm6 + gmb6) ro6)(ro4 || ro2),
  Rup = ro8 + (1 + (gm8 + gmb8) ro8) ro10, and g_sub the slope in VDS of the cascodes' impact-ionisation
  current from drain to bulk, which sets the gain at the low end of the swing.
- L of the cascodes and of the current sources, and the folded-branch current, are chosen among a list of
  candidates: the least gain over the swing holds the floor (60 dB, plus a model margin) at every corner, and
  the leak time constant tau = (A0 + 1)(C_f/C_s) T_ck at tt, with A0 the harmonic mean of the gain over the
  swing, comes nearest the spec's request (design review case 1 of the second review; Razavi, "Imperfections").
  A request more than 10 % away from every candidate is refused, naming the binding constraint.
"""

import itertools
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..errors import Infeasible, UlucapError
from ..kit import sky130
from ..tables import WIDTHS, Table

GAIN_FLOOR_DB = 60.0      # ota_gain of the specification
MODEL_MARGIN_DB = 3.0     # the tables' prediction must clear the floor by this much
TAU_TOLERANCE = 0.10      # the predicted leak time constant against the request
LEVELS = 12               # output levels over the swing, ends included

GM_ID = {"source": 8.0, "pair": 18.0, "cascode": 12.0, "top": 8.0}   # 1/V
L_PAIR = 1.0
L_WEAK = 4.0              # the weak diodes MB5 and MB7
W_MIN = 0.6               # um; below the layout's smallest drawn unit
W_TABLE = 10.0            # um; the widest width of the tables
UNIT_ERROR = 0.15         # the whole units may miss the width that gm/ID asks by this much (log), fewest units first
SAT_MARGIN = 0.20         # V above vdsat for the current sources under the cascodes
L_CASCODE = (0.8, 1.0, 1.5, 2.0, 3.0)
L_SOURCE = (1.0, 2.0, 3.0)
FOLD_UNITS = (1, 2, 3)    # folded-branch current in units of IBIAS/2
TAIL_UNITS = 8            # tail current in units of IBIAS/2
SHORTLIST = 40            # candidates nearest the leak at tt, judged at every corner
SIMULATED = 3             # of those, simulated at tt in each round, one ngspice run each at once
ROUNDS = 3


class Tables:
    def __init__(self, folder):
        self.folder = folder
        self.cache = {}

    def __call__(self, kind, process):
        key = (kind, process)
        if key not in self.cache:
            self.cache[key] = Table.load(self.folder, kind, process)
        return self.cache[key]


def _tw(w):
    """The width at which the tables are read: their narrow-width terms end at 10 um."""
    return min(max(w, W_MIN), W_TABLE)


def _w_for(table, gm_id, current, l, vds, vsb=0.0):
    """W (um) of a unit that carries CURRENT at the VGS where gm/ID = GM_ID, its narrow-width terms read at that W."""
    w = W_TABLE
    for _ in range(3):
        vgs = table.vgs_for("gm_id", gm_id, l, vds, vsb, w=_tw(w))
        w = current / table.lookup("id", l, vgs, vds, vsb, w=_tw(w))
    return w


def _vgs(table, current, w, l, vds, vsb=0.0, m=1):
    """VGS of M units of W x L that carry CURRENT together."""
    return table.vgs_for("id", current / (w * m), l, vds, vsb, tol=1e-4, w=_tw(w))


def _diode(table, current, w, l, m=1):
    """VGS of a diode at CURRENT (VDS = VGS)."""
    v = 1.0
    for _ in range(6):
        v = _vgs(table, current, w, l, v, 0.0, m)
    return v


def _stack(table, current, vgs):
    """The count K of W_MIN/L_WEAK devices in series whose stack, as one device of W_MIN/K at L_WEAK, has VGS at CURRENT."""
    w_eq = current / table.lookup("id", L_WEAK, vgs, vgs, 0.0, w=W_MIN)
    return max(1, min(8, round(W_MIN / w_eq)))


def _series(name, kind, count, rail, top, gate):
    """COUNT devices in series from RAIL to TOP, all gates on GATE: one weak diode of L = COUNT * L_WEAK."""
    nets = [rail] + [f"{top}_s{i}" for i in range(1, count)] + [top]
    bulk = "VDD" if kind == "pfet" else "VSS"
    found = []
    for i in range(count):
        # The source is on the rail's side: the lower node of the nfet stack, the upper node of the pfet one.
        found.append(dict(name=f"{name}_{i + 1}" if count > 1 else name, kind=kind, w=W_MIN, l=L_WEAK, m=1,
                          d=nets[i + 1], g=gate, s=nets[i], b=bulk))
    return found


_STACKS = {}


def _weak_diode(table, current, count):
    """VGS of the weak diode: COUNT units of W_MIN x L_WEAK in series, all gates on the top node.

    Each unit carries CURRENT at its own VGS, VDS and VSB (the upper ones with body effect); the top node
    is found by bisection so that it equals the common gate. Cached: it depends on the table, current and count."""
    key = (table.where, current, count)
    if key not in _STACKS:
        density = current / W_MIN

        def top(gate):
            node = 0.0
            for _ in range(count):
                vgs = gate - node
                low, high = 0.05, 3.6 - node
                if table.lookup("id", L_WEAK, vgs, low, min(1.8, node), w=W_MIN) >= density:
                    node += low  # deeper in triode than the tables reach: take their least VDS
                    continue
                if table.lookup("id", L_WEAK, vgs, high, min(1.8, node), w=W_MIN) < density:
                    return math.inf
                for _ in range(30):
                    middle = 0.5 * (low + high)
                    if table.lookup("id", L_WEAK, vgs, middle, min(1.8, node), w=W_MIN) < density:
                        low = middle
                    else:
                        high = middle
                node += 0.5 * (low + high)
            return node

        low, high = 0.3, 3.5
        for _ in range(30):
            middle = 0.5 * (low + high)
            if top(middle) > middle:
                low = middle
            else:
                high = middle
        _STACKS[key] = 0.5 * (low + high)
    return _STACKS[key]


def _stack_count(devices, name):
    return sum(1 for d in devices if d["name"] == name or d["name"].startswith(name + "_"))


def _units(w_total, even=False):
    """(W, m): a whole number of units, of one of the tables' widths, nearest W_TOTAL; m even for the pair."""
    step = 2 if even else 1
    found = []
    for w in WIDTHS:
        m = max(step, step * round(w_total / w / step))
        found.append((abs(math.log(m * w / w_total)), m, w))
    close = [(m, error, w) for error, m, w in found if error <= UNIT_ERROR]
    m, _, w = min(close) if close else min((m, e, w) for e, m, w in [min(found)])
    return w, m


def _unit_width(w):
    """The tables' width nearest W, for the units that the mirrors share."""
    return min(WIDTHS, key=lambda x: abs(math.log(x / w)))


def candidate_devices(spec, tables, l_cascode_n, l_cascode_p, l_source, fold_units):
    """The device list of one candidate, sized at tt and nominal supply. Every unit has one of the tables'
    widths, so that the predictions read the tables at their own widths."""
    n, p = tables("nfet", "tt"), tables("pfet", "tt")
    unit = spec.ibias / 2
    i_tail, i_fold = TAIL_UNITS * unit, fold_units * unit
    source_units = TAIL_UNITS // 2 + fold_units
    w_ns = _unit_width(_w_for(n, GM_ID["source"], unit, l_source, 0.5))
    w_ps = _unit_width(_w_for(p, GM_ID["source"], unit, l_source, 0.6))
    w_pair, m_pair = _units(_w_for(p, GM_ID["pair"], i_tail / 2, L_PAIR, 1.5, 0.8), even=True)
    w_nc, m_nc = _units(_w_for(n, GM_ID["cascode"], i_fold, l_cascode_n, 1.0, 0.4))
    w_pc, m_pc = _units(_w_for(p, GM_ID["cascode"], i_fold, l_cascode_p, 0.6, 0.4))
    w_top, m_top = _units(_w_for(p, GM_ID["top"], i_fold, l_source, 0.4))
    # cn: the cascode's VGS above the source's vdsat plus margin; cp: the mirror's vdsat plus margin below VDD
    # beside the p-cascode's VSG.
    vgs_src = _diode(n, unit, w_ns, l_source)
    vdsat_src = n.lookup("vdsat", l_source, vgs_src, 0.5, 0.0, w=w_ns)
    f_target = vdsat_src + SAT_MARGIN
    vgs_nc = _vgs(n, i_fold, w_nc, l_cascode_n, 1.0, f_target, m_nc)
    stack7 = _stack(n, unit, f_target + vgs_nc)
    vsg_top = _vgs(p, i_fold, w_top, l_source, 0.4, 0.0, m_top)
    vdsat_top = p.lookup("vdsat", l_source, vsg_top, 0.4, 0.0, w=w_top)
    sd_top = vdsat_top + SAT_MARGIN
    vsg_pc = _vgs(p, i_fold, w_pc, l_cascode_p, 0.6, sd_top, m_pc)
    stack5 = _stack(p, unit, sd_top + vsg_pc)
    D = lambda name, kind, w, l, m, d, g, s: dict(name=name, kind=kind, w=w, l=l, m=m, d=d, g=g, s=s,
                                                  b="VDD" if kind == "pfet" else "VSS")
    return [
        D("MB1", "nfet", w_ns, l_source, 2, "IBIAS", "IBIAS", "VSS"),
        D("MB2", "nfet", w_ns, l_source, 1, "pb", "IBIAS", "VSS"),
        D("MB3", "pfet", w_ps, l_source, 1, "pb", "pb", "VDD"),
        D("MB4", "nfet", w_ns, l_source, 1, "cp", "IBIAS", "VSS"),
        *_series("MB5", "pfet", stack5, "VDD", "cp", "cp"),
        D("MB6", "pfet", w_ps, l_source, 1, "cn", "pb", "VDD"),
        *_series("MB7", "nfet", stack7, "VSS", "cn", "cn"),
        D("MT", "pfet", w_ps, l_source, TAIL_UNITS, "tail", "pb", "VDD"),
        D("M1", "pfet", w_pair, L_PAIR, m_pair, "f1", "INP", "tail"),
        D("M2", "pfet", w_pair, L_PAIR, m_pair, "f2", "INN", "tail"),
        D("M3", "nfet", w_ns, l_source, source_units, "f1", "IBIAS", "VSS"),
        D("M4", "nfet", w_ns, l_source, source_units, "f2", "IBIAS", "VSS"),
        D("M5", "nfet", w_nc, l_cascode_n, m_nc, "m", "cn", "f1"),
        D("M6", "nfet", w_nc, l_cascode_n, m_nc, "OUT", "cn", "f2"),
        D("M7", "pfet", w_pc, l_cascode_p, m_pc, "m", "cp", "p1"),
        D("M8", "pfet", w_pc, l_cascode_p, m_pc, "OUT", "cp", "p2"),
        D("M9", "pfet", w_top, l_source, m_top, "p1", "m", "VDD"),
        D("M10", "pfet", w_top, l_source, m_top, "p2", "m", "VDD"),
    ]


def currents(spec, fold_units):
    unit = spec.ibias / 2
    tail, fold = TAIL_UNITS * unit, fold_units * unit
    bias = spec.ibias + 3 * unit
    return {"unit": unit, "tail": tail, "fold": fold, "bias": bias, "total": bias + tail + 2 * fold}


def levels(spec):
    return [float(v) for v in np.linspace(spec.swing_low, spec.swing_high, LEVELS)]


def predict_gain(spec, tables, devices, corner):
    """Gain (V/V) at each output level at CORNER (a name of the kit's CORNERS), from the tables."""
    facts = sky130.CORNERS[corner]
    vdd, process = facts["vdd"], facts["process"]
    n, p = tables("nfet", process), tables("pfet", process)
    d = {x["name"]: x for x in devices}
    unit = spec.ibias / 2
    i_fold = currents(spec, _fold_units(d))["fold"]
    i_half = TAIL_UNITS * unit / 2

    def vgs(table, name, current, vds, vsb=0.0):
        return _vgs(table, current, d[name]["w"], d[name]["l"], vds, vsb, d[name]["m"])

    def small(table, quantity, name, vgs_, vds, vsb):
        """A small-signal value of all M units of NAME."""
        x = d[name]
        return table.lookup(quantity, x["l"], vgs_, vds, vsb, w=_tw(x["w"])) * x["w"] * x["m"]

    def slope(table, name, vgs_, vds, vsb, h=0.05):
        """d(isub)/d(VDS) of all units of NAME, by a central difference of the tables' isub."""
        low, high = max(0.05, vds - h), vds + h
        return (small(table, "isub", name, vgs_, high, vsb) - small(table, "isub", name, vgs_, low, vsb)) / (high - low)

    vbn = _diode(n, unit * d["MB1"]["m"], d["MB1"]["w"], d["MB1"]["l"], d["MB1"]["m"])
    # The weak diodes: K units in series, each at its own VGS, VDS and VSB (_weak_diode).
    cn = _weak_diode(n, unit, _stack_count(devices, "MB7"))
    cp = vdd - _weak_diode(p, unit, _stack_count(devices, "MB5"))
    vsg_tail_bias = _diode(p, unit, d["MB3"]["w"], d["MB3"]["l"], d["MB3"]["m"])
    # Folded node f: M5 carries i_fold with its gate at cn; p1 and m: the mirror and its cascode.
    f, m, p1 = 0.3, vdd - 1.2, vdd - 0.4
    for _ in range(8):
        f = cn - vgs(n, "M5", i_fold, max(0.05, m - f), min(1.8, f))
        p1 = cp + vgs(p, "M7", i_fold, max(0.05, p1 - m), min(1.8, vdd - p1))
        m = vdd - vgs(p, "M9", i_fold, max(0.05, vdd - p1))
    tail = spec.vcm + 1.0
    for _ in range(8):
        tail = spec.vcm + vgs(p, "M1", i_half, max(0.05, tail - f), min(1.8, vdd - tail))
    # Small-signal values at each output level.
    gains = []
    vsb_pair = min(1.8, vdd - tail)
    vsg_pair = tail - spec.vcm
    gm1 = small(p, "gm", "M1", vsg_pair, tail - f, vsb_pair)
    gds2 = small(p, "gds", "M2", vsg_pair, tail - f, vsb_pair)
    gds4 = small(n, "gds", "M4", vbn, f, 0.0)
    vsg10 = vdd - m
    for vo in levels(spec):
        vgs6, vds6 = cn - f, vo - f
        vsg8, vsd8 = p1 - cp, p1 - vo
        if vsd8 < 0.05 or vds6 < 0.05:
            gains.append(1.0)  # the output has left the range where both cascodes conduct
            continue
        gm6, gmb6, gds6 = (small(n, q, "M6", vgs6, vds6, f) for q in ("gm", "gmb", "gds"))
        gm8, gmb8, gds8 = (small(p, q, "M8", vsg8, vsd8, vdd - p1) for q in ("gm", "gmb", "gds"))
        gds10 = small(p, "gds", "M10", vsg10, vdd - p1, 0.0)
        ro6, ro8, r_low, ro10 = 1 / gds6, 1 / gds8, 1 / (gds4 + gds2), 1 / gds10
        down = ro6 + (1 + (gm6 + gmb6) * ro6) * r_low
        up = ro8 + (1 + (gm8 + gmb8) * ro8) * ro10
        # Impact ionisation: the cascodes' drain-to-bulk current grows with their VDS; its slope loads OUT.
        g_sub = slope(n, "M6", vgs6, vds6, f) + slope(p, "M8", vsg8, vsd8, vdd - p1)
        gains.append(gm1 / (1 / up + 1 / down + g_sub))
    point = {"vbn": vbn, "cn": cn, "cp": cp, "pb": vdd - vsg_tail_bias, "f": f, "m": m, "p1": p1, "tail": tail}
    return gains, point


def _fold_units(d):
    return d["M3"]["m"] - TAIL_UNITS // 2


def db(gain):
    return 20 * math.log10(gain)


def tau_for(spec, a0):
    """The finite-gain leak time constant (Razavi, "Imperfections"), with C_r = C_p = 0 until the integrator is laid out."""
    return (a0 + 1) / spec.weight / spec.fclk


def a0_for(spec, tau):
    return tau * spec.weight * spec.fclk - 1


def evaluate(spec, tables, choice, corners=tuple(sky130.CORNERS)):
    """The candidate CHOICE at CORNERS: devices, gains per level, least gain (dB), A0 and tau at tt."""
    devices = candidate_devices(spec, tables, *choice)
    per_corner, points = {}, {}
    for corner in corners:
        per_corner[corner], points[corner] = predict_gain(spec, tables, devices, corner)
    least = {corner: db(min(g)) for corner, g in per_corner.items()}
    result = {"choice": choice, "devices": devices, "gains": per_corner, "least_db": least, "points": points}
    if "tt" in per_corner:
        result["a0_tt"] = harmonic(per_corner["tt"])
        result["tau"] = tau_for(spec, result["a0_tt"])
    return result


def harmonic(gains):
    """The harmonic mean of the gain over the swing: the leak adds 1/(A0 + 1) of the membrane per cycle."""
    return len(gains) / sum(1 / g for g in gains)


def size(spec, folder, run_folder=None):
    """The sized OTA of SPEC as a design dict (design.json); Infeasible names the binding constraint.

    The tables rank the candidates; the nearest few are then simulated (ota_dc on the schematic at tt) and the
    simulated A0 sets the predicted leak time constant. RUN_FOLDER holds those runs (None: no simulation)."""
    tables = Tables(folder)
    need_a0 = a0_for(spec, spec.tau_leak)
    floor = 10 ** (GAIN_FLOOR_DB / 20)
    if need_a0 < floor:
        raise Infeasible(f"integrator.tau_leak = {spec.tau_leak * 1e3:g} ms needs A0 = {need_a0:.0f} "
                         f"({db(max(need_a0, 1)):.1f} dB) at tt, below the {GAIN_FLOOR_DB:g} dB floor of ota_gain; "
                         f"the shortest leak the floor allows is {tau_for(spec, floor) * 1e3:.1f} ms")
    fitting = [u for u in FOLD_UNITS if currents(spec, u)["total"] <= spec.ota_current * (1 + 1e-9)]
    if not fitting:
        least = currents(spec, FOLD_UNITS[0])["total"]
        raise Infeasible(f"current budget: the OTA and its bias need at least {least * 1e6:.2f} uA "
                         f"(tail {TAIL_UNITS} and folds {FOLD_UNITS[0]} units of IBIAS/2); "
                         f"budget.ota_current gives {spec.ota_current * 1e6:.2f} uA")
    at_tt, left_out = [], []
    for choice in itertools.product(L_CASCODE, L_CASCODE, L_SOURCE, fitting):
        try:
            at_tt.append(evaluate(spec, tables, choice, ("tt",)))
        except Infeasible as error:
            left_out.append(f"{choice} at tt: {error}")  # its operating point leaves the tables' reach
    if not at_tt:
        raise Infeasible("no candidate OTA has an operating point inside the tables at tt")
    at_tt.sort(key=lambda r: abs(math.log(r["tau"] / spec.tau_leak)))
    results = []
    for r in at_tt[:SHORTLIST]:
        try:
            results.append(evaluate(spec, tables, r["choice"]))
        except Infeasible as error:
            left_out.append(f"{r['choice']} at a corner: {error}")
    holding = [r for r in results if min(r["least_db"].values()) >= GAIN_FLOOR_DB + MODEL_MARGIN_DB]
    if not holding:
        pool = results or at_tt
        best = max(pool, key=lambda r: min(r["least_db"].values()))
        corner = min(best["least_db"], key=best["least_db"].get)
        raise Infeasible(f"ota_gain: of the candidates nearest the leak, the best keeps only {best['least_db'][corner]:.1f} dB "
                         f"at {corner} over the swing, short of {GAIN_FLOOR_DB + MODEL_MARGIN_DB:g} dB "
                         f"(the {GAIN_FLOOR_DB:g} dB floor and a {MODEL_MARGIN_DB:g} dB model margin) "
                         f"within budget.ota_current = {spec.ota_current * 1e6:.2f} uA")
    key = "tau"
    if run_folder is not None:
        # The tables rank; ngspice decides. Each round simulates the candidates nearest the request that are not
        # simulated yet, ranked by the tables' A0 times the factor that the rounds before found between the
        # simulated and the tables' A0 (1 in the first round).
        simulated, factor = [], 1.0
        for _ in range(ROUNDS):
            ranked = sorted((r for r in holding if r not in simulated),
                            key=lambda r: abs(math.log(tau_for(spec, r["a0_tt"] * factor) / spec.tau_leak)))
            batch = ranked[:SIMULATED]
            with ThreadPoolExecutor(max_workers=len(batch) or 1) as pool:
                list(pool.map(lambda job: _simulated(spec, job[1], run_folder, len(simulated) + job[0]), enumerate(batch)))
            simulated += batch
            factor = math.exp(sum(math.log(r["a0_tt_sim"] / r["a0_tt"]) for r in simulated) / len(simulated))
        holding, key = simulated, "tau_sim"
    best = min(holding, key=lambda r: (abs(math.log(r[key] / spec.tau_leak)), currents(spec, r["choice"][3])["total"]))
    miss = best[key] / spec.tau_leak - 1
    if abs(miss) > TAU_TOLERANCE:
        low, high = min(r[key] for r in holding), max(r[key] for r in holding)
        raise Infeasible(f"integrator.tau_leak = {spec.tau_leak * 1e3:g} ms needs A0 = {need_a0:.0f} at tt; "
                         f"the candidates nearest it that hold {GAIN_FLOOR_DB + MODEL_MARGIN_DB:g} dB at every corner give "
                         f"{low * 1e3:.1f} ms to {high * 1e3:.1f} ms; the nearest misses by {100 * miss:+.0f} %")
    found = design(spec, best, miss)
    found["candidates_left_out"] = left_out
    return found


def _simulated(spec, result, run_folder, index):
    result["simulated_db"] = simulate_tt(spec, result, Path(run_folder) / f"candidate{index + 1}")
    result["a0_tt_sim"] = harmonic([10 ** (g / 20) for g in result["simulated_db"]])
    result["tau_sim"] = tau_for(spec, result["a0_tt_sim"])
    return result


def simulate_tt(spec, result, folder):
    """The ota_dc bench on the candidate's schematic at tt: the gain at each level, dB."""
    from .. import benches, netlist, ngspice

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    draft = design(spec, result, 0.0)
    cell = folder / "ota_fc.spice"
    cell.write_text(netlist.ota_fc(draft))
    deck = benches.render("ota_dc", bench_context(draft, cell.resolve()))
    values = ngspice.values(ngspice.run(deck, folder, sky130.spiceinit_lines()))
    gains = [values.get(f"gain_db_{k}") for k in range(1, len(draft["levels"]) + 1)]
    if any(g is None or g < 0 for g in gains) or "ota_current_ua" not in values:
        raise UlucapError(f"the ota_dc bench on a candidate held no level over the swing; see {folder}")
    result["current_sim"] = values["ota_current_ua"] * 1e-6
    return gains


def design(spec, best, miss):
    l_nc, l_pc, l_src, fold = best["choice"]
    return {
        "point": spec.name, "kit": sky130.NAME, "spec": spec.as_dict(),
        "vdd": spec.vdd, "vcm": spec.vcm, "ibias": spec.ibias, "c_load": spec.c_load,
        "swing_low": spec.swing_low, "swing_high": spec.swing_high, "levels": levels(spec),
        "choice": {"l_cascode_n": l_nc, "l_cascode_p": l_pc, "l_source": l_src, "fold_units": fold,
                   "tail_units": TAIL_UNITS},
        "currents": currents(spec, fold),
        "devices": best["devices"],
        "predicted_gain_db": {c: round(v, 2) for c, v in best["least_db"].items()},
        "predicted_gain_db_levels": {c: [round(db(g), 2) for g in gains] for c, gains in best["gains"].items()},
        "predicted_a0_tt": best["a0_tt"],
        "table_tau_leak": best["tau"],
        "simulated_gain_db_tt": best.get("simulated_db"),
        "simulated_a0_tt": best.get("a0_tt_sim"),
        "simulated_current_tt": best.get("current_sim"),
        "predicted_tau_leak": best.get("tau_sim", best["tau"]),
        "tau_leak_miss_pct": 100 * miss,
        "operating_points": best["points"],
        "notes": ["tau_leak from Razavi's form (C_r = C_p = 0): the integrator is not laid out yet",
                  "A0 at tt is the harmonic mean of the gain over the membrane swing",
                  "predicted_tau_leak takes A0 from the ota_dc bench on the schematic at tt where it was run "
                  "(simulated_a0_tt), else from the tables (predicted_a0_tt)"],
    }


def report(design):
    lines = [f"ota_fc for point {design['point']}: tail {design['currents']['tail'] * 1e6:.2f} uA, "
             f"folds {design['currents']['fold'] * 1e6:.2f} uA each, bias {design['currents']['bias'] * 1e6:.2f} uA, "
             f"total {design['currents']['total'] * 1e6:.2f} uA"]
    if design.get("candidates_left_out"):
        lines.append(f"  {len(design['candidates_left_out'])} candidates left out: their operating point leaves the "
                     f"tables (design.json, candidates_left_out)")
    for corner, gain in design["predicted_gain_db"].items():
        lines.append(f"  predicted least gain over {design['swing_low']:.3f} V to {design['swing_high']:.3f} V at {corner}: {gain:.1f} dB")
    lines.append(f"  predicted A0 at tt from the tables (harmonic mean over the swing): {design['predicted_a0_tt']:.0f} "
                 f"({db(design['predicted_a0_tt']):.1f} dB)")
    if design.get("simulated_a0_tt"):
        lines.append(f"  A0 at tt from ota_dc on the schematic: {design['simulated_a0_tt']:.0f} "
                     f"({db(design['simulated_a0_tt']):.1f} dB); least {min(design['simulated_gain_db_tt']):.1f} dB")
    if design.get("simulated_current_tt"):
        lines.append(f"  current from VDD with IBIAS at tt on the schematic: {design['simulated_current_tt'] * 1e6:.2f} uA")
    lines.append(f"  leak tau {design['predicted_tau_leak'] * 1e3:.1f} ms against the requested "
                 f"{design['spec']['tau_leak'] * 1e3:g} ms ({design['tau_leak_miss_pct']:+.1f} %)")
    return lines


def bench_context(design, netlist_path):
    return {"model_lib": str(sky130.model_lib()), "netlist": str(netlist_path), "vcm": design["vcm"],
            "ibias": design["ibias"], "c_load": design["c_load"], "levels": design["levels"],
            "weight": design["spec"]["weight"], "fclk": design["spec"]["fclk"], "tau_request": design["spec"]["tau_leak"]}
