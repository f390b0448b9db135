# ------------------------------------------------------------------
# clkgen.py: sizing of the two-phase clock generator
# ------------------------------------------------------------------

import math

import jinja2

from ..errors import BadInput, Infeasible
from ..kit import sky130
from .. import render
from .ota import Tables

# ------------------------------------------------------------------
# Targets and fixed stages
# ------------------------------------------------------------------
GAP_MIN   = 5e-9      # s, least gap at every corner
GAP_AIM   = 10e-9     # s, least gap at tt
LEAD_MIN  = 2e-9      # s, least lead of p1e at every corner
LEAD_AIM  = 5e-9      # s, lead at tt
TURN_ON   = 0.9       # V over VCM, where a switch's nfet gate turns on
CK_EDGE   = 1e-9      # s, edge of CK
EXTRA     = 10e-15    # F, comparator and wiring on each phase
JUNCTION  = 1.0e-15   # F per um of W, drain junction of a stage
RAMP      = 0.25      # of an input's transition, added to a stage's delay
RISE_L    = (2.0, 3.0, 4.0)      # um, rising-edge chain
RISE_N    = (2, 4, 6, 8, 10, 12)
LEAD_L    = (1.0, 1.5, 2.0)      # um, lead chain
LEAD_N    = (2, 4)

# wn, wp, ln, lp in um
LOGIC      = {"wn": 1.0,  "wp": 2.0,  "ln": 0.5, "lp": 0.5}
GATE       = {"wn": 1.0,  "wp": 0.42, "ln": 0.5, "lp": 2.0}
DRIVER     = {"wn": 0.42, "wp": 2.0,  "ln": 4.0, "lp": 0.5}
DRIVER_BAR = {"wn": 1.0,  "wp": 0.42, "ln": 0.5, "lp": 4.0}

OUTPUTS = ("P1", "P1B", "P1E", "P1EB", "P2", "P2B")

# switch gates on each output: (switch, device)
GATES = {"P1": [("S1", "n")], "P1B": [("S1", "p")], "P1E": [("S3", "n")], "P1EB": [("S3", "p")],
         "P2": [("S2", "n"), ("S4", "n")], "P2B": [("S2", "p"), ("S4", "p")]}

# ------------------------------------------------------------------
# Model
#   drive      I = W id(VGS = VDD) averaged over VDS = VDD and VDD/2, halved for two in series
#   gate C     W cgg averaged over VGS = 0, VDD/2 and VDD at the tables' least VDS
#   drain C    W cgd at VGS = 0, VDS = VDD/2, plus JUNCTION per um of W
#   stage      C dV / I to the level read, plus RAMP of the input's transition C VDD / I
#   widths     below the tables' least W, per-um figures of the least W; VGS past 3.6 V as 3.6 V
#   gap        rising transition: p1e's rise to VCM + TURN_ON after p2's fall to it
#              falling transition: p2's rise after p1's fall; lead: p1e's fall before p1's at VDD/2
#   current    every node charged once a period, C VDD fclk; the crowbar current is left out
# ------------------------------------------------------------------


class Model:
    def __init__(self, tables, process, vdd):
        self.tables, self.process, self.vdd = tables, process, vdd
        self.vgs = min(vdd, 3.6)

    def _table(self, kind):
        return self.tables("nfet" if kind == "n" else "pfet", self.process)

    def _w(self, table, w):
        return min(max(w, table.widths[0]), table.widths[-1])

    def drive(self, kind, w, l, stack=1):
        table = self._table(kind)
        low = float(table.grid["vds"][0])
        ids = [table.lookup("id", l, self.vgs, max(v, low), 0.0, w=self._w(table, w)) for v in (self.vdd, self.vdd / 2)]
        return w * sum(ids) / 2 / stack

    def gate(self, kind, w, l):
        table = self._table(kind)
        low = float(table.grid["vds"][0])
        cgg = [table.lookup("cgg", l, v, low, 0.0, w=self._w(table, w)) for v in (0.0, self.vgs / 2, self.vgs)]
        return w * sum(cgg) / 3

    def drain(self, kind, w, l):
        table = self._table(kind)
        return w * (table.lookup("cgd", l, 0.0, self.vdd / 2, 0.0, w=self._w(table, w)) + JUNCTION)

    # gate C of an inverter-like input with sizes s
    def input(self, s, inputs=1):
        return inputs * (self.gate("n", s["wn"], s["ln"]) + self.gate("p", s["wp"], s["lp"]))

    def drains(self, s, n=1, p=1):
        return n * self.drain("n", s["wn"], s["ln"]) + p * self.drain("p", s["wp"], s["lp"])


# one edge: (delay, transition) from C, the swing to the level read and the drive
def _edge(c, swing, current, vdd, ramp_in):
    return c * swing / current + RAMP * ramp_in, c * vdd / current


# ------------------------------------------------------------------
# Node capacitances
# ------------------------------------------------------------------

def _chain_stage(l):
    return {"wn": sky130.W_MIN, "wp": sky130.W_MIN, "ln": l, "lp": l, "cap_w": sky130.W_MIN, "cap_l": l}


def _cap(model, s):
    return model.gate("n", s["cap_w"], s["cap_l"]) + model.gate("p", s["cap_w"], s["cap_l"])


def nodes(model, part, loads, fault=False):
    """Capacitance of every node that toggles each period, F."""
    rise_p1, rise_p2, lead = part["rise_p1"], part["rise_p2"], part["lead"]
    nand_in, stage = model.input(GATE), lambda s: model.input(s) + _cap(model, s) + model.drains(s)
    found = {"ck": model.input(LOGIC) + model.input(rise_p1) + nand_in * (2 if fault else 1),
             "ckb": model.input(rise_p2) + nand_in * (2 if fault else 1) + model.drains(LOGIC)}
    for name, s in (("cka", rise_p1), ("ckbd", rise_p2), ("p1e_d", lead)):
        for k in range(1, s["stages"]):
            found[f"{name}{k}"] = stage(s)
        found[name] = _cap(model, s) + model.drains(s) + nand_in
    gate_drains = model.drains(GATE, n=1, p=2)
    found["p1e_nb"] = model.input(DRIVER) + model.input(LOGIC) + gate_drains
    found["p2_nb"] = model.input(DRIVER) + model.input(LOGIC) + gate_drains
    found["p1e_n"] = model.input(DRIVER_BAR) + model.input(lead) + nand_in + model.drains(LOGIC)
    found["p1_nb"] = model.input(DRIVER) + model.input(LOGIC) + model.drains(GATE, n=2, p=1)
    found["p1_n"] = model.input(DRIVER_BAR) + model.drains(LOGIC)
    found["p2_n"] = model.input(DRIVER_BAR) + model.drains(LOGIC)
    for output in OUTPUTS:
        found[output] = loads[output] + model.drains(DRIVER_BAR if output.endswith("B") else DRIVER)
    return found


# ------------------------------------------------------------------
# Edges at one corner
# ------------------------------------------------------------------

def _chain(model, c, s, ramp, rising):
    """Delay and output transition of an even chain whose input rises (rising) or falls."""
    delay = 0.0
    for k in range(1, s["stages"] + 1):
        node = c[f"{s['name']}{k}"] if k < s["stages"] else c[s["name"]]
        falls = (k % 2 == 1) == rising
        current = model.drive("n", s["wn"], s["ln"]) if falls else model.drive("p", s["wp"], s["lp"])
        step, ramp = _edge(node, model.vdd / 2, current, model.vdd, ramp)
        delay += step
    return delay, ramp


def timing(model, part, loads, vgap, fault=False):
    """Gap at both transitions, lead and the edges they come from, s."""
    vdd, c = model.vdd, nodes(model, part, loads, fault)
    half = vdd / 2
    chains = {key: dict(part[key], name=name) for key, name in
              (("rise_p1", "cka"), ("rise_p2", "ckbd"), ("lead", "p1e_d"))}
    nand_down, nand_up = model.drive("n", GATE["wn"], GATE["ln"], stack=2), model.drive("p", GATE["wp"], GATE["lp"])
    nand_up_both = 2 * nand_up if fault else nand_up
    nor_up, nor_down = model.drive("p", GATE["wp"], GATE["lp"], stack=2), model.drive("n", GATE["wn"], GATE["ln"])
    logic_n, logic_p = model.drive("n", LOGIC["wn"], LOGIC["ln"]), model.drive("p", LOGIC["wp"], LOGIC["lp"])
    drive_up, drive_down = model.drive("p", DRIVER["wp"], DRIVER["lp"]), model.drive("n", DRIVER["wn"], DRIVER["ln"])

    # rising transition: p1e and p1 rise, p2 falls
    if fault:
        t_a, r_a = _edge(c["p1e_nb"], half, nand_down, vdd, CK_EDGE)
    else:
        t_chain, r_chain = _chain(model, c, chains["rise_p1"], CK_EDGE, True)
        t_nand, r_a = _edge(c["p1e_nb"], half, nand_down, vdd, r_chain)
        t_a = t_chain + t_nand
    t_p1e, _ = _edge(c["P1E"], vgap, drive_up, vdd, r_a)
    t_i1e, r_i1e = _edge(c["p1e_n"], half, logic_p, vdd, r_a)
    t_nor, r_nor = _edge(c["p1_nb"], half, nor_down, vdd, r_i1e)
    t_p1, _ = _edge(c["P1"], vgap, drive_up, vdd, r_nor)
    rise_p1e, rise_p1 = t_a + t_p1e, t_a + t_i1e + t_nor + t_p1
    t_ckb, r_ckb = _edge(c["ckb"], half, logic_n, vdd, CK_EDGE)
    t_b, r_b = _edge(c["p2_nb"], half, nand_up_both, vdd, r_ckb)
    t_p2, _ = _edge(c["P2"], vdd - vgap, drive_down, vdd, r_b)
    fall_p2 = t_ckb + t_b + t_p2
    gap_rise = min(rise_p1e, rise_p1) - fall_p2

    # falling transition: p1e falls, then p1; p2 rises
    t_a, r_a = _edge(c["p1e_nb"], half, nand_up_both, vdd, CK_EDGE)
    fall_p1e = {level: t_a + _edge(c["P1E"], vdd - level, drive_down, vdd, r_a)[0] for level in (vgap, half)}
    t_i1e, r_i1e = _edge(c["p1e_n"], half, logic_n, vdd, r_a)
    t_lead, r_lead = _chain(model, c, chains["lead"], r_i1e, False)
    t_nor, r_nor = _edge(c["p1_nb"], half, nor_up, vdd, r_lead)
    before = t_a + t_i1e + t_lead + t_nor
    fall_p1 = {level: before + _edge(c["P1"], vdd - level, drive_down, vdd, r_nor)[0] for level in (vgap, half)}
    t_ckb, r_ckb = _edge(c["ckb"], half, logic_p, vdd, CK_EDGE)
    if fault:
        t_b, r_b = _edge(c["p2_nb"], half, nand_down, vdd, r_ckb)
    else:
        t_chain, r_chain = _chain(model, c, chains["rise_p2"], r_ckb, True)
        t_nand, r_b = _edge(c["p2_nb"], half, nand_down, vdd, r_chain)
        t_b = t_chain + t_nand
    rise_p2 = t_ckb + t_b + _edge(c["P2"], vgap, drive_up, vdd, r_b)[0]
    gap_fall = rise_p2 - max(fall_p1[vgap], fall_p1e[vgap])
    return {"gap_rise": gap_rise, "gap_fall": gap_fall, "gap": min(gap_rise, gap_fall),
            "lead": fall_p1[half] - fall_p1e[half], "delay_p1e": rise_p1e}


# ------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------

def switch_loads(switches, tables_folder, process="tt", vdd=3.3):
    """Capacitance on each output, F: the integrator's switch gates from design.json plus EXTRA."""
    tables = tables_folder if isinstance(tables_folder, Tables) else Tables(tables_folder)
    model = Model(tables, process, vdd)
    found = {}
    try:
        for output, gates in GATES.items():
            found[output] = EXTRA + sum(model.gate(kind, float(switches[name][f"w{kind}"]), float(switches[name]["l"]))
                                        for name, kind in gates)
    except (KeyError, TypeError, ValueError) as error:
        raise BadInput(f"clock loads need integrator.switches S1 to S4 with wn, wp and l: {error!r}") from None
    return found


def _check_loads(loads):
    if not isinstance(loads, dict) or set(loads) != set(OUTPUTS):
        raise BadInput(f"clkgen loads must name exactly {', '.join(OUTPUTS)}; got {loads!r}")
    for output, value in loads.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 10e-12:
            raise BadInput(f"clkgen load on {output} is {value!r}; it must be a capacitance from 0 F to 10 pF")
    return {output: float(value) for output, value in loads.items()}


# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------

def _part(l_rise, n_p1, n_p2, l_lead, n_lead):
    return {"logic": dict(LOGIC), "gate": dict(GATE), "driver": dict(DRIVER), "driver_bar": dict(DRIVER_BAR),
            "rise_p1": dict(_chain_stage(l_rise), stages=n_p1), "rise_p2": dict(_chain_stage(l_rise), stages=n_p2),
            "lead": dict(_chain_stage(l_lead), stages=n_lead)}


def _corners(tables, part, loads, vgap, fault=False):
    return {corner: timing(Model(tables, facts["process"], facts["vdd"]), part, loads, vgap, fault)
            for corner, facts in sky130.CORNERS.items()}


def size(spec, tables_folder, loads):
    tables = tables_folder if isinstance(tables_folder, Tables) else Tables(tables_folder)
    loads = _check_loads(loads)
    vgap = spec.vcm + TURN_ON

    # lead chain: nearest LEAD_AIM at tt, LEAD_MIN everywhere
    leads = []
    for l_lead in LEAD_L:
        for n_lead in LEAD_N:
            found = _corners(tables, _part(RISE_L[0], RISE_N[0], RISE_N[0], l_lead, n_lead), loads, vgap)
            if min(v["lead"] for v in found.values()) >= LEAD_MIN:
                leads.append((abs(found["tt"]["lead"] - LEAD_AIM), n_lead, l_lead))
    if not leads:
        raise Infeasible(f"no lead chain of {LEAD_N} stages at L {LEAD_L} um keeps p1e's lead at "
                         f"{LEAD_MIN * 1e9:g} ns or more at every corner")
    _, n_lead, l_lead = min(leads)

    # rising-edge chains: fewest stages with GAP_AIM at tt and GAP_MIN everywhere, each transition alone
    choices = []
    for l_rise in RISE_L:
        for n_p1 in RISE_N:
            for n_p2 in RISE_N:
                found = _corners(tables, _part(l_rise, n_p1, n_p2, l_lead, n_lead), loads, vgap)
                least = {key: min(v[key] for v in found.values()) for key in ("gap_rise", "gap_fall")}
                at_tt = {key: found["tt"][key] for key in ("gap_rise", "gap_fall")}
                if min(least.values()) >= GAP_MIN and min(at_tt.values()) >= GAP_AIM:
                    choices.append(((n_p1 + n_p2) * l_rise, n_p1 + n_p2, l_rise, n_p1, n_p2))
    if not choices:
        raise Infeasible(f"no rising-edge chain of {RISE_N[-1]} stages or fewer at L {RISE_L} um gives a gap of "
                         f"{GAP_AIM * 1e9:g} ns at tt and {GAP_MIN * 1e9:g} ns at every corner")
    _, _, l_rise, n_p1, n_p2 = min(choices)
    part = _part(l_rise, n_p1, n_p2, l_lead, n_lead)

    # predictions
    with_delay = _corners(tables, part, loads, vgap)
    without = _corners(tables, part, loads, vgap, fault=True)
    typical = Model(tables, "tt", spec.vdd)
    switched = nodes(typical, part, loads)
    part.update({
        "loads": loads, "vgap": vgap, "ck_input_c": switched.pop("ck"), "switched_c": sum(switched.values()),
        "predictions": {corner: {"gap_ns": 1e9 * v["gap"], "gap_rise_ns": 1e9 * v["gap_rise"],
                                 "gap_fall_ns": 1e9 * v["gap_fall"], "lead_ns": 1e9 * v["lead"],
                                 "overlap_without_delay_ns": 1e9 * max(0.0, -without[corner]["gap"])}
                        for corner, v in with_delay.items()},
        "model": [
            "stage delay C dV / I plus a quarter of the input's transition C VDD / I",
            "I: W id at VGS = VDD averaged over VDS = VDD and VDD/2; C: gate cgg averaged over VGS, drain cgd plus "
            f"{JUNCTION * 1e15:g} fF/um",
            f"gap read at VCM + {TURN_ON:g} V = {vgap:.2f} V, lead at VDD/2",
            "current: C VDD fclk over every node but CK, which the level shifter charges; crowbar current left out",
        ],
    })
    return part


def report(part):
    p = part["predictions"]
    lines = [f"clkgen: rising-edge chains {part['rise_p1']['stages']} and {part['rise_p2']['stages']} stages at "
             f"L {part['rise_p1']['ln']:g} um, lead chain {part['lead']['stages']} stages at L {part['lead']['ln']:g} um"]
    lines.append("  predicted gap (ns): " + ", ".join(f"{c} {v['gap_ns']:.1f}" for c, v in p.items()))
    lines.append("  predicted lead (ns): " + ", ".join(f"{c} {v['lead_ns']:.1f}" for c, v in p.items()))
    lines.append("  predicted overlap without the delay (ns): "
                 + ", ".join(f"{c} {v['overlap_without_delay_ns']:.1f}" for c, v in p.items()))
    return lines


def current(part, spec):
    """Mean supply current while clocked at fclk, {"vdd": A, "vddd": A}."""
    try:
        switched = float(part["switched_c"])
    except (KeyError, TypeError, ValueError):
        raise BadInput("clkgen current needs the sized part's switched_c, which size() writes") from None
    return {"vdd": switched * spec.vdd * spec.fclk, "vddd": 0.0}


def netlist(part, point, templates=None):
    environment = render.environment()
    if templates is not None:
        environment.loader = jinja2.FileSystemLoader(str(templates))
    template = environment.get_template("cells/clkgen.spice.j2")
    return template.render(point=point, nfet=sky130.NFET, pfet=sky130.PFET,
                           **{key: part[key] for key in ("logic", "gate", "rise_p1", "rise_p2", "lead", "driver",
                                                         "driver_bar")})
