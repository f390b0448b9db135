# ------------------------------------------------------------------
# integrator.py: predictions of the integrator
# ------------------------------------------------------------------

import math
from pathlib import Path

from .. import benches, ngspice, relations
from ..benches import drift
from ..errors import UlucapError
from ..kit import sky130
from ..render import environment

FREQUENCY  = 1e6      # Hz, ac drive of node_caps
NODES      = ("a", "b", "x", "m")


# ------------------------------------------------------------------
# Simulations at tt
# ------------------------------------------------------------------

def ota_offset(design, netlist, folder):
    context = {"model_lib": str(sky130.model_lib()), "netlist": str(Path(netlist).resolve()),
               "vdd": design["vdd"], "vcm": design["vcm"], "ibias": design["ibias"], "c_load": design["c_load"]}
    found = ngspice.values(ngspice.run(benches.render("ota_offset", context), folder, sky130.spiceinit_lines()))
    if "offset_mv" not in found:
        raise UlucapError(f"ota_offset printed no offset_mv; see {folder}")
    return found["offset_mv"] * 1e-3


# {drive: {node: capacitance}} with every switch open; the driven node reads its total, the others the
# coupling to it as a negative number
def node_caps(design, netlists, folder, mem_level):
    context = {"model_lib": str(sky130.model_lib()), "netlists": [str(Path(n).resolve()) for n in netlists],
               "vdd": design["vdd"], "vcm": design["vcm"], "ibias": design["ibias"], "mem": mem_level,
               "frequency": FREQUENCY}
    found = ngspice.values(ngspice.run(benches.render("node_caps", context), folder, sky130.spiceinit_lines()))
    table = {}
    for drive in NODES:
        table[drive] = {}
        for node in NODES:
            key = f"drive_{drive}_{node}"
            if key not in found:
                raise UlucapError(f"node_caps printed no {key}; see {folder}")
            table[drive][node] = found[key]
    return table


# C_s and C_f as drawn and coupled, C_r at B, C_p at X and C_L at MEM (DR-4, DR-5)
def parasitics(table, c_load):
    coupling = lambda one, other: -0.5 * (table[one][other] + table[other][one])
    c_s = coupling("a", "b")

    # Driving X moves the OTA's output current too, so C_f is read with MEM driven and X held.
    c_f = -table["m"]["x"]
    c_bx = coupling("b", "x")
    c_r = table["b"]["b"] - c_s - c_bx - coupling("b", "m")
    c_p = table["x"]["x"] - c_f - c_bx - coupling("x", "a")
    c_l = table["m"]["m"] - c_f - coupling("m", "a") - coupling("m", "b") + c_load
    for name, value in (("C_s", c_s), ("C_f", c_f), ("C_r", c_r), ("C_p", c_p), ("C_L", c_l)):
        if not value > 0:
            raise UlucapError(f"node_caps: {name} reads {value:g} F, not above 0")
    return {"c_s_eff": c_s, "c_f_eff": c_f, "c_r": c_r, "c_p": c_p, "c_l": c_l, "c_bx": c_bx}


# The switches' net charge on X and B a step, from the drift bench run on the extracted cap_array and switches
# around a linear amplifier of the OTA's G_m and A0: the charge-split model of the switches' sizing misses it
# (tests/test_switches.py), and an amplifier much faster than the OTA splits S2's charge otherwise.
def switch_charge(design, extracted, folder, c_f):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    g_m = design["operating_points"]["tt"]["gm1"]
    a0 = design["simulated_a0_tt"] or design["predicted_a0_tt"]
    cell = folder / "integrator_linear.spice"
    cell.write_text(environment().get_template("cells/integrator_linear.spice.j2")
                    .render(gm=g_m, r_out=a0 / g_m))
    netlists = [str(Path(n).resolve()) for n in extracted] + [str(cell.resolve())]
    deck = benches.render(drift.NAME, drift.context(design, netlists))
    found = ngspice.values(ngspice.run(deck, folder / "drift", sky130.spiceinit_lines()))
    if "d_uv" not in found or abs(found["d_uv"]) >= 1e5:
        raise UlucapError(f"the drift bench around the linear amplifier read no change a step; see {folder}")
    return -found["d_uv"] * 1e-6 * c_f


# ------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------

def predict(spec, design, node, v_os, q_x):
    a0 = design["simulated_a0_tt"] or design["predicted_a0_tt"]
    point = design["operating_points"]["tt"]
    # Fully steered, the output carries the whole tail while the folding sources keep the cascodes on, and M4's
    # current alone once the tail takes all of it: I_max is the lesser.
    g_m, i_max = point["gm1"], min(2 * point["i_half"], point["i_half"] + point["i_fold"])
    c_s, c_f, c_r, c_p, c_l = node["c_s_eff"], node["c_f_eff"], node["c_r"], node["c_p"], node["c_l"]
    period = 1 / spec.fclk

    w = relations.weight(c_s, c_f, a0, c_r, c_p)
    r = relations.leak_factor(c_s, c_f, a0, c_r, c_p)
    d = relations.step_offset(c_s, c_f, a0, c_r, c_p, v_os=v_os, q_x=q_x)
    rest = relations.rest_level(spec.vcm, d, r)
    step = w * spec.input_max
    return {
        "weight":   w,
        "r":        r,
        "tau_s":    relations.leak_tau(c_s, c_f, a0, period, c_r, c_p),
        "settle_s": relations.settle_time(step, c_s, c_f, c_l, g_m, a0, c_r, c_p, i_max=i_max),
        "d_v":      d,
        "d_offset_v": relations.step_offset(c_s, c_f, a0, c_r, c_p, v_os=v_os),
        "d_charge_v": relations.step_offset(c_s, c_f, a0, c_r, c_p, q_x=q_x),
        "rest_v":   rest,
        "rest_pct": relations.rest_pct(rest, spec.vcm, spec.vth),
        "noise_v":  relations.noise_rms(c_s, c_f, max(c["temp"] for c in sky130.CORNERS.values()), c_r),
        "c_s":      c_s,
        "c_f":      c_f,
        "c_r":      c_r,
        "c_p":      c_p,
        "c_l":      c_l,
        "gm":       g_m,
        "i_max":    i_max,
        "a0":       a0,
        "v_os":     v_os,
        "q_x":      q_x,
        "step_v":   step,
        "firing_interval_s": _interval(spec, rest, r, period),
    }


# cycles from VCM to VTH at rest, None where the rest level lies below VTH
def _interval(spec, rest, r, period):
    if rest <= spec.vth:
        return None
    return period * math.log((rest - spec.vcm) / (rest - spec.vth)) / -math.log(r)


def report(integrator):
    p = integrator["predictions"]
    lines = [f"integrator: C_s {integrator['n_s']} x {integrator['unit']['c_f'] * 1e15:.1f} fF, "
             f"C_f {integrator['n_f']} units, weight {integrator['weight_design']:.4f} by the drawn units",
             f"  C_s {p['c_s'] * 1e15:.1f} fF, C_f {p['c_f'] * 1e15:.1f} fF, C_r {p['c_r'] * 1e15:.2f} fF, "
             f"C_p {p['c_p'] * 1e15:.2f} fF, C_L {p['c_l'] * 1e15:.1f} fF (node_caps, extracted cells at tt)",
             f"  OTA at tt: A0 {p['a0']:.0f}, G_m {p['gm'] * 1e6:.1f} uS, I_max {p['i_max'] * 1e6:.2f} uA, "
             f"offset {p['v_os'] * 1e3:+.3f} mV; switches' net charge on X {p['q_x'] * 1e15:+.3f} fC a step",
             f"  predicted weight {p['weight']:.5f} ({100 * (p['weight'] / integrator['weight_design'] - 1):+.2f} % on "
             f"the drawn ratio), leak tau {p['tau_s'] * 1e3:.1f} ms, settling {p['settle_s'] * 1e9:.1f} ns "
             f"for a {p['step_v'] * 1e3:.0f} mV step, noise {p['noise_v'] * 1e6:.1f} uV rms a step",
             f"  predicted change a step at VIN = VCM {p['d_v'] * 1e6:+.1f} uV, rest level {p['rest_v']:.3f} V "
             f"({p['rest_pct']:+.0f} % of the reset-to-threshold swing)"]
    if "d_offset_v" in p:
        larger = "the switches' net charge" if abs(p["d_charge_v"]) > abs(p["d_offset_v"]) else "the OTA's offset"
        lines.append(f"  of that change, the OTA's offset gives {p['d_offset_v'] * 1e6:+.1f} uV and the switches' net "
                     f"charge {p['d_charge_v'] * 1e6:+.1f} uV: {larger} sets it")
    if p["firing_interval_s"] is not None:
        lines.append(f"  the rest level lies above VTH: the neuron fires with no input every "
                     f"{p['firing_interval_s'] * 1e3:.2f} ms")
    return lines
