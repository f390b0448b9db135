# ------------------------------------------------------------------
# ota.py: gm/ID sizing of the folded-cascode OTA
# ------------------------------------------------------------------

import itertools
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import benches, ngspice
from ..benches import ota_dc
from ..errors import Infeasible, UlucapError
from ..kit import sky130
from ..render import environment
from ..tables import WIDTHS, Table

# ------------------------------------------------------------------
# Targets and candidates
# ------------------------------------------------------------------
GAIN_FLOOR_DB   = 60.0    # ota_gain of the specification
MODEL_MARGIN_DB = 3.0     # tables' margin over the floor
TAU_TOLERANCE   = 0.10    # predicted leak against the request
LEVELS          = 12      # output levels, ends included

GM_ID      = {"source": 8.0, "pair": 18.0, "cascode": 12.0, "top": 8.0}   # 1/V
L_PAIR     = 1.0                       # um
L_WEAK     = 4.0                       # um, weak diodes MB5 and MB7
W_MIN      = 0.6                       # um, smallest drawn unit
W_TABLE    = 10.0                      # um, widest table width
UNIT_ERROR = 0.15                      # log error of whole units, fewest units first
SAT_MARGIN = 0.20                      # V above vdsat under the cascodes
L_CASCODE  = (0.8, 1.0, 1.5, 2.0, 3.0)
L_SOURCE   = (1.0, 2.0, 3.0)
FOLD_UNITS = (1, 2, 3, 4)              # units of IBIAS/2
TAIL_UNITS = (8, 6, 4)                 # units of IBIAS/2, the largest that fits is taken
# Slewing: each folding source carries at least the whole tail (fold units >= tail units / 2), so that the
# cascodes keep their current when the pair is fully steered. A tail of 8 units on folds of 2 cut the output
# cascode off on the largest step and the extracted integrator overshot by 42 % (the OTA's datasheet, section 6).
SHORTLIST  = 40                        # nearest the leak at tt, judged at every corner
SIMULATED  = 3                         # ngspice runs a round, at once
ROUNDS     = 3
# The tables' least gain read 0.2 to 1.1 dB under ngspice over the default point's corners, and 3 dB before
# the folded current was read at its own VDS; a refusal decided on the tables alone allows a factor of 2.
TABLE_FACTOR = 2.0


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
    return min(max(w, W_MIN), W_TABLE)


def _w_for(table, gm_id, current, l, vds, vsb=0.0):
    w = W_TABLE
    for _ in range(3):
        vgs = table.vgs_for("gm_id", gm_id, l, vds, vsb, w=_tw(w))
        w = current / table.lookup("id", l, vgs, vds, vsb, w=_tw(w))
    return w


def _vgs(table, current, w, l, vds, vsb=0.0, m=1):
    return table.vgs_for("id", current / (w * m), l, vds, vsb, tol=1e-4, w=_tw(w))


def _diode(table, current, w, l, m=1):
    v = 1.0
    for _ in range(6):
        v = _vgs(table, current, w, l, v, 0.0, m)
    return v


def _stack(table, current, vgs):
    # K units of W_MIN/L_WEAK in series taken as one device of W_MIN/K
    w_eq = current / table.lookup("id", L_WEAK, vgs, vgs, 0.0, w=W_MIN)
    return max(1, min(8, round(W_MIN / w_eq)))


def _series(name, kind, count, rail, top, gate):
    nets = [rail] + [f"{top}_s{i}" for i in range(1, count)] + [top]
    bulk = "VDD" if kind == "pfet" else "VSS"
    found = []
    for i in range(count):
        # source on the rail's side
        found.append(dict(name=f"{name}_{i + 1}" if count > 1 else name, kind=kind, w=W_MIN, l=L_WEAK, m=1,
                          d=nets[i + 1], g=gate, s=nets[i], b=bulk))
    return found


_STACKS = {}


def _weak_diode(table, current, count):
    # Each unit of the stack is read at its own VGS, VDS and VSB, because the upper ones carry body effect;
    # the gate is bisected until the top node meets it.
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
    step = 2 if even else 1
    found = []
    for w in WIDTHS:
        m = max(step, step * round(w_total / w / step))
        found.append((abs(math.log(m * w / w_total)), m, w))
    close = [(m, error, w) for error, m, w in found if error <= UNIT_ERROR]
    m, _, w = min(close) if close else min((m, e, w) for e, m, w in [min(found)])
    return w, m


def _unit_width(w):
    return min(WIDTHS, key=lambda x: abs(math.log(x / w)))


def candidate_devices(spec, tables, l_cascode_n, l_cascode_p, l_source, fold_units, tail_units):
    # Every unit is drawn at one of the tables' widths, so that no prediction reads between widths.
    n, p = tables("nfet", "tt"), tables("pfet", "tt")
    unit = spec.ibias / 2
    i_tail, i_fold = tail_units * unit, fold_units * unit
    source_units = tail_units // 2 + fold_units
    w_ns = _unit_width(_w_for(n, GM_ID["source"], unit, l_source, 0.5))
    w_ps = _unit_width(_w_for(p, GM_ID["source"], unit, l_source, 0.6))
    w_pair, m_pair = _units(_w_for(p, GM_ID["pair"], i_tail / 2, L_PAIR, 1.5, 0.8), even=True)
    w_nc, m_nc = _units(_w_for(n, GM_ID["cascode"], i_fold, l_cascode_n, 1.0, 0.4))
    w_pc, m_pc = _units(_w_for(p, GM_ID["cascode"], i_fold, l_cascode_p, 0.6, 0.4))
    w_top, m_top = _units(_w_for(p, GM_ID["top"], i_fold, l_source, 0.4))
    # cascode biases cn and cp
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
        D("MT", "pfet", w_ps, l_source, tail_units, "tail", "pb", "VDD"),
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


def currents(spec, fold_units, tail_units):
    unit = spec.ibias / 2
    tail, fold = tail_units * unit, fold_units * unit
    bias = spec.ibias + 3 * unit
    return {"unit": unit, "tail": tail, "fold": fold, "bias": bias, "total": bias + tail + 2 * fold}


def levels(spec):
    return [float(v) for v in np.linspace(spec.swing_low, spec.swing_high, LEVELS)]


def predict_gain(spec, tables, devices, corner):
    facts = sky130.CORNERS[corner]
    vdd, process = facts["vdd"], facts["process"]
    n, p = tables("nfet", process), tables("pfet", process)
    d = {x["name"]: x for x in devices}
    unit = spec.ibias / 2
    i_fold = currents(spec, _fold_units(d), d["MT"]["m"])["fold"]
    i_half = d["MT"]["m"] * unit / 2

    def vgs(table, name, current, vds, vsb=0.0):
        return _vgs(table, current, d[name]["w"], d[name]["l"], vds, vsb, d[name]["m"])

    def small(table, quantity, name, vgs_, vds, vsb):
        x = d[name]
        return table.lookup(quantity, x["l"], vgs_, vds, vsb, w=_tw(x["w"])) * x["w"] * x["m"]

    def slope(table, name, vgs_, vds, vsb, h=0.05):
        low, high = max(0.05, vds - h), vds + h
        return (small(table, "isub", name, vgs_, high, vsb) - small(table, "isub", name, vgs_, low, vsb)) / (high - low)

    vbn = _diode(n, unit * d["MB1"]["m"], d["MB1"]["w"], d["MB1"]["l"], d["MB1"]["m"])
    # bias nodes
    cn = _weak_diode(n, unit, _stack_count(devices, "MB7"))
    cp = vdd - _weak_diode(p, unit, _stack_count(devices, "MB5"))
    i_pb = unit
    for _ in range(8):
        vsg_tail_bias = _diode(p, i_pb, d["MB3"]["w"], d["MB3"]["l"], d["MB3"]["m"])
        i_pb = small(n, "id", "MB2", vbn, vdd - vsg_tail_bias, 0.0)

    # folded node, mirror and tail
    # Read M4, MT and MB2 at their own VDS, because the folded current is the small difference of M4's and
    # half the tail's: a few per cent off in either mirror moves it by a third.
    f, m, p1 = 0.3, vdd - 1.2, vdd - 0.4
    tail = spec.vcm + 1.0
    for _ in range(16):
        f = cn - vgs(n, "M5", i_fold, max(0.05, m - f), min(1.8, f))
        p1 = cp + vgs(p, "M7", i_fold, max(0.05, p1 - m), min(1.8, vdd - p1))
        m = vdd - vgs(p, "M9", i_fold, max(0.05, vdd - p1))
        tail = spec.vcm + vgs(p, "M1", i_half, max(0.05, tail - f), min(1.8, vdd - tail))
        i_half = small(p, "id", "MT", vsg_tail_bias, vdd - tail, 0.0) / 2
        i_fold = small(n, "id", "M4", vbn, f, 0.0) - i_half
        if i_fold <= 0:
            raise Infeasible(f"{corner}: half the tail, {i_half * 1e6:.2f} uA, takes all of M4's "
                             f"{(i_fold + i_half) * 1e6:.2f} uA; the cascodes carry none")
    # gain at each output level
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
        # The cascodes' impact-ionisation current to bulk grows with VDS, and its slope loads OUT.
        g_sub = slope(n, "M6", vgs6, vds6, f) + slope(p, "M8", vsg8, vsd8, vdd - p1)
        gains.append(gm1 / (1 / up + 1 / down + g_sub))
    point = {"vbn": vbn, "cn": cn, "cp": cp, "pb": vdd - vsg_tail_bias, "f": f, "m": m, "p1": p1, "tail": tail,
             "gm1": gm1, "i_fold": i_fold, "i_half": i_half}
    return gains, point


def _fold_units(d):
    return d["M3"]["m"] - d["MT"]["m"] // 2


def db(gain):
    return 20 * math.log10(gain)


def tau_for(spec, a0):
    # finite-gain leak with C_r = C_p = 0
    return (a0 + 1) / spec.weight / spec.fclk


def a0_for(spec, tau):
    return tau * spec.weight * spec.fclk - 1


def evaluate(spec, tables, choice, corners=tuple(sky130.CORNERS)):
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
    # The leak adds 1/(A0 + 1) of the membrane each cycle, so A0 over the swing is a harmonic mean.
    return len(gains) / sum(1 / g for g in gains)


def size(spec, folder, run_folder=None):
    tables = Tables(folder)

    # floor and budget
    need_a0 = a0_for(spec, spec.tau_leak)
    floor = 10 ** (GAIN_FLOOR_DB / 20)
    if need_a0 < floor:
        raise Infeasible(f"integrator.tau_leak = {spec.tau_leak * 1e3:g} ms needs A0 = {need_a0:.0f} "
                         f"({db(max(need_a0, 1)):.1f} dB) at tt, below the {GAIN_FLOOR_DB:g} dB floor of ota_gain; "
                         f"the shortest leak the floor allows is {tau_for(spec, floor) * 1e3:.1f} ms")
    fitting = slewing_currents(spec)

    # tables at tt, then at every corner
    at_tt, left_out = [], []
    choices = [(*lengths, fold, tail) for lengths in itertools.product(L_CASCODE, L_CASCODE, L_SOURCE)
               for fold, tail in fitting]
    print(f"sizing: the tables rank {len(choices)} candidates at tt, then judge the {SHORTLIST} nearest the leak "
          f"at {len(sky130.CORNERS)} corners", flush=True)
    for choice in choices:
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

    out_of_reach = reach_by_tables(spec, holding, need_a0)
    if out_of_reach:
        raise Infeasible(out_of_reach)
    key = "tau"
    if run_folder is not None:
        # The tables rank; ngspice decides. Each round simulates the candidates nearest the request that are not
        # simulated yet, ranked by the tables' A0 times the factor that the rounds before found between the
        # simulated and the tables' A0 (1 in the first round).
        simulated, factor = [], 1.0
        for number in range(ROUNDS):
            ranked = sorted((r for r in holding if r not in simulated),
                            key=lambda r: abs(math.log(tau_for(spec, r["a0_tt"] * factor) / spec.tau_leak)))
            batch = ranked[:SIMULATED]
            print(f"sizing: round {number + 1} of {ROUNDS}: ota_dc at tt on {len(batch)} candidates "
                  f"(L cascode n, L cascode p, L source, fold units, tail units) {', '.join(str(r['choice']) for r in batch)}: "
                  f"{len(batch)} ngspice runs", flush=True)
            with ThreadPoolExecutor(max_workers=len(batch) or 1) as pool:
                list(pool.map(lambda job: _simulated(spec, job[1], run_folder, len(simulated) + job[0]), enumerate(batch)))
            simulated += batch
            factor = math.exp(sum(math.log(r["a0_tt_sim"] / r["a0_tt"]) for r in simulated) / len(simulated))
        holding, key = simulated, "tau_sim"

    # nearest the request
    best = min(holding, key=lambda r: (abs(math.log(r[key] / spec.tau_leak)), currents(spec, *r["choice"][3:])["total"]))
    miss = best[key] / spec.tau_leak - 1
    if abs(miss) > TAU_TOLERANCE:
        low, high = min(r[key] for r in holding), max(r[key] for r in holding)
        raise Infeasible(f"integrator.tau_leak = {spec.tau_leak * 1e3:g} ms needs A0 = {need_a0:.0f} at tt; "
                         f"the candidates nearest it that hold {GAIN_FLOOR_DB + MODEL_MARGIN_DB:g} dB at every corner give "
                         f"{low * 1e3:.1f} ms to {high * 1e3:.1f} ms; the nearest misses by {100 * miss:+.0f} %")
    found = design(spec, best, miss)
    found["candidates_left_out"] = left_out
    return found


def slewing_currents(spec):
    # (fold, tail) units within the budget under the slewing rule, at the largest tail that fits
    budget = spec.ota_current * (1 + 1e-9)
    found = [(fold, tail) for tail in TAIL_UNITS for fold in FOLD_UNITS
             if 2 * fold >= tail and currents(spec, fold, tail)["total"] <= budget]
    if not found:
        tail = min(TAIL_UNITS)
        least = currents(spec, tail // 2, tail)["total"]
        raise Infeasible(f"current budget: the OTA and its bias need at least {least * 1e6:.2f} uA "
                         f"(tail {tail} and folds {tail // 2} units of IBIAS/2, each folding source carrying "
                         f"the whole tail); budget.ota_current gives {spec.ota_current * 1e6:.2f} uA")
    largest = max(tail for _, tail in found)
    return [(fold, tail) for fold, tail in found if tail == largest]


def reach_by_tables(spec, holding, need_a0):
    low = min(r["tau"] for r in holding)
    high = max(r["tau"] for r in holding)
    if low / TABLE_FACTOR / (1 + TAU_TOLERANCE) <= spec.tau_leak <= TABLE_FACTOR * high / (1 - TAU_TOLERANCE):
        return None
    nearest = min((r["tau"] for r in holding), key=lambda tau: abs(math.log(tau / spec.tau_leak)))
    return (f"integrator.tau_leak = {spec.tau_leak * 1e3:g} ms needs A0 = {need_a0:.0f} at tt; the candidates nearest "
            f"it that hold {GAIN_FLOOR_DB + MODEL_MARGIN_DB:g} dB at every corner give {low * 1e3:.1f} ms to "
            f"{high * 1e3:.1f} ms by the tables, out of reach even with the tables {TABLE_FACTOR:g} times off "
            f"ngspice's A0; the nearest misses by {100 * (nearest / spec.tau_leak - 1):+.0f} %")


def _simulated(spec, result, run_folder, index):
    result["simulated_db"] = simulate_tt(spec, result, Path(run_folder) / f"candidate{index + 1}")
    result["a0_tt_sim"] = harmonic([10 ** (g / 20) for g in result["simulated_db"]])
    result["tau_sim"] = tau_for(spec, result["a0_tt_sim"])
    return result


def simulate_tt(spec, result, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    draft = design(spec, result, 0.0)
    cell = folder / "ota_fc.spice"
    cell.write_text(netlist(draft))
    deck = benches.render(ota_dc.NAME, ota_dc.context(draft, cell.resolve()))
    values = ngspice.values(ngspice.run(deck, folder, sky130.spiceinit_lines()))
    gains = [values.get(f"gain_db_{k}") for k in range(1, len(draft["levels"]) + 1)]
    if any(g is None or g < 0 for g in gains) or "ota_current_ua" not in values:
        raise UlucapError(f"the ota_dc bench on a candidate held no level over the swing; see {folder}")
    result["current_sim"] = values["ota_current_ua"] * 1e-6
    return gains


def design(spec, best, miss):
    l_nc, l_pc, l_src, fold, tail = best["choice"]
    return {
        "point": spec.name, "kit": sky130.NAME, "spec": spec.as_dict(),
        "vdd": spec.vdd, "vcm": spec.vcm, "ibias": spec.ibias, "c_load": spec.c_load,
        "swing_low": spec.swing_low, "swing_high": spec.swing_high, "levels": levels(spec),
        "choice": {"l_cascode_n": l_nc, "l_cascode_p": l_pc, "l_source": l_src, "fold_units": fold,
                   "tail_units": tail},
        "currents": currents(spec, fold, tail),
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


# subcircuit ota_fc of a sized design
def netlist(design):
    template = environment().get_template("cells/ota_fc.spice.j2")
    return template.render(**design, kit_device={"nfet": sky130.NFET, "pfet": sky130.PFET})
