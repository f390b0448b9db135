# ------------------------------------------------------------------
# switches.py: sizing of the integrator's transmission gates
# ------------------------------------------------------------------

import itertools
import math

import numpy as np

from ..errors import BadInput, Infeasible
from ..kit import sky130
from .ota import Tables

# ------------------------------------------------------------------
# Budget and candidates
# ------------------------------------------------------------------
SETTLE_TIME  = 200e-9    # s, settling row of the specification
SETTLE_BAND  = 1e-3      # of the largest step
SWITCH_SHARE = 0.10      # of the row's time constant, for one phase's switches in series with C_s
RESET_SHARE  = 1.00      # of the row's time constant, for R_on C_f of the reset switch
L_SWITCH     = 0.5       # um
W_MAX        = 10.0      # um, the widest table width
LEVELS       = 11        # levels over a passed range, ends included
VDS_REACH    = 0.1       # V, the tables' lowest VDS must lie at or below
VGS_STRONG   = 3.0       # V, strong inversion for C_ox
L_SECOND     = 1.0       # um, second L of the C_ox slope
VSB_EXTEND   = 1.0       # V, VTH extended past the tables' VSB
RESOLUTION   = 10e-6     # V per step, injection figures that tie in the choice

# ------------------------------------------------------------------
# Model
#   R_on          1/(gds_n + gds_p), gds extrapolated to VDS = 0 from the tables' two lowest VDS
#   nfet          VGS = VDD - V, VSB = V
#   pfet          VSG = V, VBS = VDD - V
#   past the VSB  conductance counted as 0; VTH extended linearly, at most VSB_EXTEND
#   Q_ch          C_ox W (L - dL)(VGS - VTH), half to each side at turn-off
#   C_ox, dL      L-slope and intercept of cgg in strong inversion, against two overlaps
#   feedthrough   C_ov W times the gate swing left after the gate cuts off
#   cut-off       nfet gate at min(V + VTH_n, VDD - V + VTH_p), complementary edges
#   S3            its B-side share rides on C_s into X in p2
#   S2            its B-side share is lost from X (drawn from X at turn-on, reset in p1)
#   S4            its A-side share reaches X only where S4 cuts off before S2, on their common edge
#   S1            opens after S3, so nothing reaches C_s
#   d_inj         -(inj_S3 - inj_S2 + inj_S4 early) / C_f per step at VIN = VCM
#   d_inj range   the B-side shares of S2 and S3 each from 0 to 1/2, the uneven splits of slower edges
# ------------------------------------------------------------------

# nets, nfet gate and pfet gate of each switch
SWITCHES = {
    "S1": ("VIN", "A",   "P1",  "P1B"),
    "S2": ("B",   "X",   "P2",  "P2B"),
    "S3": ("B",   "VCM", "P1E", "P1EB"),
    "S4": ("A",   "VCM", "P2",  "P2B"),
    "SR": ("X",   "MEM", "R",   "RB"),
}


# ------------------------------------------------------------------
# Device figures from the tables
# ------------------------------------------------------------------

# two lowest VDS of a table
def low_vds(table):
    v1, v2 = (float(v) for v in table.grid["vds"][:2])
    if v1 > VDS_REACH:
        raise BadInput(f"{table.where}: the tables start at VDS = {v1:g} V; R_on needs a table that reaches "
                       f"{VDS_REACH:g} V or lower, such as the full tables of `ulucap tables`")
    return v1, v2


def _vsb_top(table):
    return float(table.grid["vsb"][-1])


# C_ox (F/um2), overlap per side (F/um) and effective L (um)
def oxide(table, w, l):
    v1, _ = low_vds(table)
    second = L_SECOND if L_SECOND > l else 2 * l
    c1 = table.lookup("cgg", l, VGS_STRONG, v1, 0.0, w=w)
    c2 = table.lookup("cgg", second, VGS_STRONG, v1, 0.0, w=w)
    c_ox = (c2 - c1) / (second - l)
    c_ov = table.lookup("cgs", l, 0.0, v1, 0.0, w=w)
    if not (c_ox > 0 and c_ov > 0):
        raise BadInput(f"{table.where}: C_ox = {c_ox:g} F/um2 and C_ov = {c_ov:g} F/um from cgg and cgs are not "
                       f"both positive")
    dl = (2 * c_ov - (c1 - c_ox * l)) / c_ox
    if not 0 <= dl < l / 2:
        raise BadInput(f"{table.where}: dL = {dl:.3f} um from cgg's intercept lies outside 0 to {l / 2:g} um")
    return c_ox, c_ov, l - dl


# VGS and VSB in the tables' convention at level V
def bias(kind, vdd, level):
    return (vdd - level, level) if kind == "nfet" else (level, vdd - level)


# VTH, extended linearly past the tables' VSB by up to VSB_EXTEND
def threshold(table, w, l, vgs, vsb, where=""):
    v1, _ = low_vds(table)
    vgs = min(max(vgs, 0.0), float(table.grid["vgs"][-1]))
    top = _vsb_top(table)
    if vsb <= top:
        return table.lookup("vth", l, vgs, v1, vsb, w=w)
    if vsb > top + VSB_EXTEND:
        raise BadInput(f"{where}: the {table.device} needs VSB = {vsb:.2f} V, more than {VSB_EXTEND:g} V past "
                       f"the tables' {top:g} V")
    below = float(table.grid["vsb"][-2])
    high, low = (table.lookup("vth", l, vgs, v1, x, w=w) for x in (top, below))
    return high + (high - low) * (vsb - top) / (top - below)


# conductance at VDS = 0, S
def conductance(table, w, l, vgs, vsb):
    if vgs <= 0 or vsb > _vsb_top(table):
        return 0.0
    v1, v2 = low_vds(table)
    g1 = table.lookup("gds", l, vgs, v1, vsb, w=w)
    g2 = table.lookup("gds", l, vgs, v2, vsb, w=w)
    return max(0.0, g1 + (g1 - g2) * v1 / (v2 - v1)) * w


# channel charge magnitude, C; None where the device never conducts
def channel(table, w, l, vgs, vsb, where):
    vth = threshold(table, w, l, vgs, vsb, where)
    if vgs <= vth:
        return None
    c_ox, _, l_eff = oxide(table, w, l)
    return c_ox * w * l_eff * (vgs - vth)


# one side's charge at turn-off of a gate at level V, C
def injection(tables, process, vdd, size, level, where=""):
    n, p = tables("nfet", process), tables("pfet", process)
    wn, wp, l = size["wn"], size["wp"], size["l"]
    vgs_n, vsb_n = bias("nfet", vdd, level)
    vgs_p, vsb_p = bias("pfet", vdd, level)
    q_n = channel(n, wn, l, vgs_n, vsb_n, where)
    q_p = channel(p, wp, l, vgs_p, vsb_p, where)

    # cut-off in the nfet gate's level
    cut_n = level + threshold(n, wn, l, vgs_n, vsb_n, where) if q_n is not None else vdd
    cut_p = vdd - level + threshold(p, wp, l, vgs_p, vsb_p, where) if q_p is not None else vdd
    swing = min(max(min(cut_n, cut_p), 0.0), vdd)
    c_ov_n, c_ov_p = oxide(n, wn, l)[1], oxide(p, wp, l)[1]

    coupling = c_ov_p * wp - c_ov_n * wn
    charge = ((q_p or 0.0) - (q_n or 0.0)) / 2
    return {"channel": charge, "feedthrough": swing * coupling, "total": charge + swing * coupling,
            "swing": swing, "coupling": coupling}


# R_on at level V, ohm
def r_on(tables, process, vdd, size, level):
    g = 0.0
    for kind, w in (("nfet", size["wn"]), ("pfet", size["wp"])):
        g += conductance(tables(kind, process), w, size["l"], *bias(kind, vdd, level))
    return 1 / g if g > 0 else math.inf


# ------------------------------------------------------------------
# Levels and corners
# ------------------------------------------------------------------

# levels each switch passes
def levels(spec):
    span = lambda low, high: [float(v) for v in np.linspace(low, high, LEVELS)]
    return {"S1": span(spec.vcm - spec.input_max, spec.vcm + spec.input_max),
            "S2": [spec.vcm], "S3": [spec.vcm], "S4": [spec.vcm],
            "SR": span(spec.vcm, spec.swing_high)}


# worst R_on over the levels at each corner: {corner: (ohm, level)}
def worst_r_on(tables, size, passed):
    found = {}
    for corner, facts in sky130.CORNERS.items():
        found[corner] = max((r_on(tables, facts["process"], facts["vdd"], size, v), v) for v in passed)
    return found


def _worst(by_corner):
    return max(value for value, _ in by_corner.values())


def _tie(volts):
    return round(volts / RESOLUTION)


def _pair(wn, wp):
    return {"wn": wn, "wp": wp, "l": L_SWITCH}


# d_inj, its parts and its range at each corner
def net_injection(tables, spec, sizes, c_f):
    found = {}
    for corner, facts in sky130.CORNERS.items():
        process, vdd = facts["process"], facts["vdd"]
        inj = {name: injection(tables, process, vdd, sizes[name], spec.vcm, f"{name} at {corner}")
               for name in ("S2", "S3", "S4")}

        # S4's share while S2 still conducts
        early = inj["S4"]["swing"] - inj["S2"]["swing"]
        s4 = inj["S4"]["channel"] + early * inj["S4"]["coupling"] if early > 0 else 0.0
        parts = {"S3": inj["S3"]["total"], "S2": -inj["S2"]["total"], "S4": s4}

        # B-side shares from 0 to 1/2
        spread = []
        for share3, share2 in itertools.product((0.0, 0.5), repeat=2):
            charge = (2 * share3 * inj["S3"]["channel"] + inj["S3"]["feedthrough"]
                      - 2 * share2 * inj["S2"]["channel"] - inj["S2"]["feedthrough"] + s4)
            spread.append(-charge / c_f)
        found[corner] = {"d_inj": -sum(parts.values()) / c_f + 0.0, "parts": parts,
                         "range": (min(spread), max(spread))}
    return found


# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------
def limits(c_s, c_f):
    tau_row = SETTLE_TIME / math.log(1 / SETTLE_BAND)
    return {"tau_row": tau_row, "tau_phase": SWITCH_SHARE * tau_row, "tau_reset": RESET_SHARE * tau_row,
            "r_phase": SWITCH_SHARE * tau_row / c_s, "r_reset": RESET_SHARE * tau_row / c_f}


def _widths(tables):
    common = sorted(set(tables("nfet", "tt").widths) & set(tables("pfet", "tt").widths))
    found = [w for w in common if sky130.W_MIN <= w <= W_MAX]
    if not found:
        raise BadInput(f"the tables hold no width from {sky130.W_MIN:g} um to {W_MAX:g} um")
    return found


def _show(r_by_corner):
    corner = max(r_by_corner, key=lambda c: r_by_corner[c][0])
    r, level = r_by_corner[corner]
    return f"{r / 1e3:.2f} kOhm at {corner}, {level:.2f} V"


def size(spec, caps, ota_design, tables):
    if not isinstance(tables, Tables):
        tables = Tables(tables)
    try:
        c_s, c_f = float(caps["c_s"]), float(caps["c_f"])
        vcm = float(ota_design["vcm"])
    except (KeyError, TypeError, ValueError) as error:
        raise BadInput(f"switch sizing needs caps c_s and c_f and the OTA design's vcm: {error!r}") from None
    if not (c_s > 0 and c_f > 0):
        raise BadInput(f"switch sizing needs positive C_s and C_f, not {c_s:g} F and {c_f:g} F")
    if abs(vcm - spec.vcm) > 1e-9:
        raise BadInput(f"the OTA design's vcm = {vcm:g} V is not the spec's {spec.vcm:g} V")
    bound = limits(c_s, c_f)
    passed = levels(spec)
    widths = _widths(tables)
    pairs = [_pair(wn, wp) for wn, wp in itertools.product(widths, widths)]
    widest = _pair(widths[-1], widths[-1])
    share = f"{100 * SWITCH_SHARE:g} % of the {bound['tau_row'] * 1e9:.1f} ns time constant that " \
            f"{SETTLE_TIME * 1e9:g} ns to {100 * SETTLE_BAND:g} % allows"

    # R_on of every pair at its levels
    r_vcm = {i: worst_r_on(tables, pair, passed["S2"]) for i, pair in enumerate(pairs)}
    r_vin = {i: worst_r_on(tables, pair, passed["S1"]) for i, pair in enumerate(pairs)}
    r_sr = {i: worst_r_on(tables, pair, passed["SR"]) for i, pair in enumerate(pairs)}
    top = pairs.index(widest)

    # refusals at the widest pair
    wide = f"the widest switch drawn (wn = wp = {widest['wn']:g} um, L = {L_SWITCH:g} um)"
    if 2 * _worst(r_vcm[top]) > bound["r_phase"]:
        raise Infeasible(f"settling: S2 and S4 in series with C_s = {c_s * 1e15:.0f} fF must keep their R_on C_s "
                         f"within {bound['tau_phase'] * 1e9:.2f} ns ({share}), so R_on <= "
                         f"{bound['r_phase'] / 2e3:.2f} kOhm each; {wide} reaches {_show(r_vcm[top])}")
    if _worst(r_vin[top]) + _worst(r_vcm[top]) > bound["r_phase"]:
        raise Infeasible(f"settling: S1 and S3 in series with C_s = {c_s * 1e15:.0f} fF must keep their R_on C_s "
                         f"within {bound['tau_phase'] * 1e9:.2f} ns ({share}), so R_on <= "
                         f"{bound['r_phase'] / 1e3:.2f} kOhm together; {wide} reaches {_show(r_vin[top])} (S1) "
                         f"and {_show(r_vcm[top])} (S3)")
    if _worst(r_sr[top]) > bound["r_reset"]:
        raise Infeasible(f"reset: SR must clear C_f = {c_f * 1e15:.0f} fF with R_on C_f within "
                         f"{bound['tau_reset'] * 1e9:.1f} ns, so R_on <= {bound['r_reset'] / 1e3:.2f} kOhm over "
                         f"{spec.vcm:.2f} V to {spec.swing_high:.2f} V; {wide} reaches {_show(r_sr[top])}")

    # S2 = S3 and S4 for the least d_inj, then the narrowest range, then balance; S1 for the least area
    injected = {}
    for s4, s23 in itertools.product(range(len(pairs)), repeat=2):
        if _worst(r_vcm[s4]) + _worst(r_vcm[s23]) <= bound["r_phase"]:
            sizes = {"S2": pairs[s23], "S3": pairs[s23], "S4": pairs[s4]}
            by_corner = net_injection(tables, spec, sizes, c_f).values()
            injected[s4, s23] = (_tie(max(abs(v["d_inj"]) for v in by_corner)),
                                 _tie(max(v["range"][1] - v["range"][0] for v in by_corner)))

    def balance(i):
        worst = 0.0
        for corner, facts in sky130.CORNERS.items():
            inj = injection(tables, facts["process"], facts["vdd"], pairs[i], spec.vcm, f"S2 at {corner}")
            worst = max(worst, abs(inj["total"]))
        return _tie(worst / c_f)

    area = lambda i: pairs[i]["wn"] + pairs[i]["wp"]
    balanced = {i: balance(i) for i in {s23 for _, s23 in injected}}
    best = None
    for (s4, s23), (d_inj, spread) in injected.items():
        for s1 in range(len(pairs)):
            if _worst(r_vin[s1]) + _worst(r_vcm[s23]) > bound["r_phase"]:
                continue
            key = (d_inj, spread, balanced[s23], area(s4) + 2 * area(s23) + area(s1), s4, s23, s1)
            if best is None or key < best[0]:
                best = (key, s4, s23, s1)
    _, s4, s23, s1 = best
    sr = min((i for i in range(len(pairs)) if _worst(r_sr[i]) <= bound["r_reset"]), key=lambda i: (area(i), i))
    chosen = {"S1": s1, "S2": s23, "S3": s23, "S4": s4, "SR": sr}
    sizes = {name: dict(pairs[i]) for name, i in chosen.items()}

    # predictions
    r_table = {"S1": r_vin, "S2": r_vcm, "S3": r_vcm, "S4": r_vcm, "SR": r_sr}
    r_worst = {name: r_table[name][i] for name, i in chosen.items()}
    tau = {}
    for corner in sky130.CORNERS:
        r = {name: r_worst[name][corner][0] for name in chosen}
        tau[corner] = {"sample": (r["S1"] + r["S3"]) * c_s, "integrate": (r["S2"] + r["S4"]) * c_s,
                       "reset": r["SR"] * c_f}
    injected = net_injection(tables, spec, sizes, c_f)
    return {
        "switches": sizes,
        "predictions": {
            "r_on": {name: {c: value[0] for c, value in by.items()} for name, by in r_worst.items()},
            "r_on_level": {name: {c: value[1] for c, value in by.items()} for name, by in r_worst.items()},
            "tau": tau,
            "tau_limit": {"sample": bound["tau_phase"], "integrate": bound["tau_phase"], "reset": bound["tau_reset"]},
            "d_inj": {c: v["d_inj"] for c, v in injected.items()},
            "d_inj_parts": {c: {k: -q / c_f for k, q in v["parts"].items()} for c, v in injected.items()},
            "d_inj_range": {c: list(v["range"]) for c, v in injected.items()},
        },
        "levels": passed,
        "model": [
            "R_on = 1/(gds_n + gds_p) at VDS = 0, worst over the levels passed, at each corner",
            "sample = (R_S1 + R_S3) C_s, integrate = (R_S2 + R_S4) C_s, reset = R_SR C_f, each at most its limit",
            "Q_ch = C_ox W (L - dL)(VGS - VTH), half to each side; feedthrough C_ov W times the swing after cut-off",
            "d_inj = -(inj_S3 - inj_S2 + inj_S4 where S4 cuts off first)/C_f per step at VIN = VCM (V); "
            "S1 does not reach C_s",
            "d_inj_range: the B-side shares of S2 and S3 each from 0 to 1/2 instead of 1/2",
            "S2 and S3 are alike, so their shares cancel in this model; each is balanced by wp/wn",
            "S2 opens on P2's edge with S4, so B floats and S2 sends less than half its channel to B; "
            "the even split then reads d_inj low, and d_inj_range bounds the splits",
            "past the tables' VSB a device is counted off for R_on, and its VTH is extended linearly",
        ],
    }


def report(found):
    p = found["predictions"]
    lines = ["switches (wn/wp/L um): " + ", ".join(f"{n} {s['wn']:g}/{s['wp']:g}/{s['l']:g}"
                                                  for n, s in found["switches"].items())]
    for name, by in p["r_on"].items():
        lines.append(f"  R_on {name}: " + ", ".join(f"{c} {r / 1e3:.2f} kOhm" for c, r in by.items()))
    for phase, limit in p["tau_limit"].items():
        worst = max(p["tau"], key=lambda c: p["tau"][c][phase])
        lines.append(f"  {phase} R_on C: {p['tau'][worst][phase] * 1e9:.2f} ns at {worst}, limit {limit * 1e9:.2f} ns")
    lines.append("  d_inj per step at VIN = VCM: " + ", ".join(f"{c} {v * 1e3:+.3f} mV" for c, v in p["d_inj"].items()))
    lines.append("  d_inj over uneven splits: " + ", ".join(f"{c} {low * 1e3:+.3f} to {high * 1e3:+.3f} mV"
                                                         for c, (low, high) in p["d_inj_range"].items()))
    return lines
