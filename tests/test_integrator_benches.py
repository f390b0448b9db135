# ------------------------------------------------------------------
# test_integrator_benches.py: weight, settle, leak, drift, supply on macromodels
# ------------------------------------------------------------------

import copy
import math
import re
from pathlib import Path

import pytest

from ulucap import benches, ngspice
from ulucap.benches import integrator, leak
from ulucap.benches.inputs import KIT
from ulucap.errors import UlucapError
from ulucap.kit import sky130

CASES = Path(__file__).parent / "cases" / "integrator"
VCM, VTH  = 1.2, 2.2    # V
SWING     = VTH - VCM
MID_SWING = SWING / 2
PERIOD    = 1e-6        # s
C_F       = 1e-12       # F, every macromodel's C_f
INTEGRATOR = ("weight", "settle", "leak", "drift")
NEURON     = INTEGRATOR + ("supply",)
DUTS       = ("integrator", "lif_neuron")

# lif_neuron around a macromodel, and the nets of its .ic start inside it: the macromodel's X, and in the settle
# cases the integrating node ahead of MEM's lag
WRAPPER = CASES / "neuron_wrapper.spice"
WRAPPED = {"settle_inside": ("xint.core", "xint.x"), "settle_outside": ("xint.core", "xint.x")}

# ngspice's ideal switches stop on 'Timestep too small' at reltol 1e-5, and at reltol 1e-3 the wrapper's clocks move
# the weight by 0.3 %, so the macromodels built on them run at reltol 1e-4; the kit's switches run at the benches' own.
MACROMODEL = {"reltol": 1e-4, "trtol": 7}

DESIGN = {"vdd": 3.3, "vcm": VCM, "ibias": 1e-6, "c_load": 2e-13,
          "spec": {"fclk": 1 / PERIOD, "vth": VTH, "input_max": 0.5, "tau_leak": 0.1, "vddd": 1.8},
          "integrator": {"weight_design": 0.1,
                         "predictions": {"weight": 0.101, "settle_s": 100e-9, "tau_s": 300e-6, "r": 0.9999,
                                         "rest_v": 1.3}}}


# ------------------------------------------------------------------
# running a bench
# ------------------------------------------------------------------

def design(spec=None, **predictions):
    found = copy.deepcopy(DESIGN)
    found["spec"].update(spec or {})
    found["integrator"]["predictions"].update(predictions)
    return found


# The supply cases are whole lif_neurons; every other case on lif_neuron sits in the wrapper.
def context(name, case, found=None, dut="integrator", model_lib=None, **overrides):
    netlists = [CASES / f"{case}.spice"]
    wrapped = dut == "lif_neuron" and not case.startswith("supply")
    if wrapped:
        netlists.append(WRAPPER)
    plan = benches.integrator_bench(name).context(found or design(), netlists, dut=dut, model_lib=model_lib)
    if wrapped:
        plan["start_nets"] = WRAPPED.get(case, ("mem", "xint.x"))
    plan.update(overrides)
    return plan


# On the macromodels KLU takes over 30 times as long as Sparse 1.3 (21 periods of the leak deck with the kit's
# gates took 9.9 s with Sparse 1.3, and KLU had run a third of them after 300 s), so the leak method runs on Sparse 1.3
def run(tmp_path, name, case, found=None, dut="integrator", **options):
    if options.get("model_lib") is None:
        options = {**MACROMODEL, **options}
    if name == "leak":
        options = {"solver": "sparse", **options}
    deck = benches.render(name, context(name, case, found, dut, **options))
    return ngspice.values(ngspice.run(deck, tmp_path / f"{name}_{case}_{dut}", sky130.spiceinit_lines()))


# ten times tighter in reltol and trtol
def tighter(tolerance):
    return {key: value / 10 for key, value in tolerance.items()}


# ------------------------------------------------------------------
# the ideal integrator's charge balance at X, for the known answers
# ------------------------------------------------------------------

class Ideal:
    """MEM - VCM after each p2 of the four-switch integrator: OTA gain a0, input offset v_os, C_r on B."""

    def __init__(self, a0, c_s, v_os=0.0, c_r=0.0):
        self.a0, self.v_os, self.share = a0, v_os, (c_s + c_r) / C_F
        total = C_F * (a0 + 1) + c_s + c_r
        self.r = C_F * (a0 + 1) / total
        self.weight = a0 * c_s / total
        self.drift = a0 * (c_s + c_r) * v_os / total
        self.reset = a0 * v_os / (a0 + 1)
        self.rest = self.drift / (1 - self.r)

    # MEM - VCM once the OTA holds X again after an .ic start at LEVEL with X and B at VCM, in p2
    def released(self, level):
        return (level + (1 + self.share) * self.v_os) / (1 + (1 + self.share) / self.a0)

    def trace(self, inputs, level=None):
        level, found = self.reset if level is None else level, []
        for v_in in inputs:
            level = self.r * level + self.weight * v_in + self.drift
            found.append(level)
        return found


# ------------------------------------------------------------------
# weight
# ------------------------------------------------------------------

# C_s of 102.1 fF and 97.9 fF against the design's 0.1, with OTA offsets of each sign that must cancel. On
# lif_neuron MEM starts at mid-swing with X at VCM, and the offset moves both as the OTA takes X back.
@pytest.mark.parametrize("dut", DUTS)
@pytest.mark.parametrize("case, c_s, v_os", [("weight_up", 102.1e-15, 5e-3), ("weight_down", 97.9e-15, -5e-3)])
def test_weight_of_known_w(tmp_path, case, c_s, v_os, dut):
    figures = run(tmp_path, "weight", case, dut=dut)
    plan = context("weight", case, dut=dut)
    ideal = Ideal(1e6, c_s, v_os)
    if dut == "integrator":
        start = ideal.trace([plan["preset_input"]] * plan["preset_steps"])[-1]
    else:
        start = ideal.trace([0.0], ideal.released(MID_SWING))[-1]
    assert figures["weight"] == pytest.approx(ideal.weight, rel=1e-4)
    assert figures["weight_err_pct"] == pytest.approx(100 * (ideal.weight / 0.1 - 1), abs=0.01)
    assert figures["pred_err_pct"] == pytest.approx(100 * (ideal.weight / 0.101 - 1), abs=0.01)
    assert figures["start_v"] == pytest.approx(VCM + start, abs=1e-4)


# Offsets of +-26.39 mV and +-29.17 mV end the VCM + a trace 5 mV either side of VTH, or the VCM - a trace
# 5 mV either side of VCM; w is 0.1 in every case.
@pytest.mark.parametrize("case, end, inside", [
    ("weight_top_in", "plus_end_v", True),
    ("weight_top_out", "plus_end_v", False),
    ("weight_bottom_in", "minus_end_v", True),
    ("weight_bottom_out", "minus_end_v", False),
])
def test_weight_trace_just_inside_and_past_the_swing(tmp_path, case, end, inside):
    figures = run(tmp_path, "weight", case)
    edge = VTH if end == "plus_end_v" else VCM
    past = (figures[end] - edge) * (1 if end == "plus_end_v" else -1)
    assert past == pytest.approx(-0.005 if inside else 0.005, abs=5e-4)
    assert figures["weight"] == pytest.approx(0.1, rel=1e-4)
    if inside:
        assert figures["weight_err_pct"] == pytest.approx(0.0, abs=0.01)
    else:
        assert figures["weight_err_pct"] == 1000
        assert figures["pred_err_pct"] == 1000


# ------------------------------------------------------------------
# settle
# ------------------------------------------------------------------

# MEM follows the step with 10 ns, less a tail of 0.9 or 1.1 times the band that ends 300 ns after it. With ideal
# clocks the switch closes 0.5 ns into p2's rising edge; on lif_neuron the bench reads p2 at the switch's threshold.
@pytest.mark.parametrize("dut", DUTS)
@pytest.mark.parametrize("case, known_ns", [("settle_inside", 10 * math.log(1e4)), ("settle_outside", 300.0)])
def test_settle_tail_just_inside_and_outside_the_band(tmp_path, case, known_ns, dut):
    figures = run(tmp_path, "settle", case, dut=dut)
    known_ns += 0.5 if dut == "integrator" else 0.0
    assert figures["step_mv"] == pytest.approx(50.0, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(known_ns, abs=1.0)
    assert figures["pred_err_pct"] == pytest.approx(100 * (figures["settle_ns"] / 100 - 1), abs=1e-3)


# ------------------------------------------------------------------
# leak
# ------------------------------------------------------------------

# OTA gain 30 and C_s 100 fF give tau = -T / ln r of 310.5 us, and 282.3 us with 10 fF on B (DR-4); an offset of
# 5 mV puts the rest level at VCM + 30 x 5 mV, 15 % of the swing. On lif_neuron the start levels hold within 2 mV
# of Ideal.released, because this OTA of 100 uS finishes taking X back after p2 opens.
@pytest.mark.parametrize("dut", DUTS)
@pytest.mark.parametrize("case, c_r", [("leak_a0_30", 0.0), ("leak_cr_10f", 10e-15)])
def test_leak_of_known_tau(tmp_path, case, c_r, dut):
    found = design(spec={"tau_leak": 320e-6})
    figures = run(tmp_path, "leak", case, found, dut=dut)
    plan = context("leak", case, found, dut=dut)
    ideal = Ideal(30, 100e-15, 5e-3, c_r)
    tau_us = -1e6 * PERIOD / math.log(ideal.r)
    assert tau_us == pytest.approx(310.50 if c_r == 0 else 282.32, abs=0.01)
    assert figures["tau_us"] == pytest.approx(tau_us, rel=0.01)
    assert figures["leak_ppm"] == pytest.approx(-1e6 * math.log(ideal.r), rel=0.01)
    assert figures["tau_err_pct"] == pytest.approx(100 * (tau_us / 300 - 1), abs=1.0)
    assert figures["tau_req_err_pct"] == pytest.approx(100 * (tau_us / 320 - 1), abs=1.0)
    assert figures["rest_v"] == pytest.approx(VCM + 0.15, abs=1e-3)
    assert figures["rest_pct"] == pytest.approx(15.0, abs=0.1)
    for figure, preset in (("high_v", plan["input_high"]), ("low_v", plan["input_low"])):
        if dut == "integrator":
            level = ideal.trace([preset] * plan["preset_steps"])[-1]
            assert figures[figure] == pytest.approx(VCM + level, abs=2e-4)
        else:
            level = ideal.trace([0.0], ideal.released(plan["preset_steps"] * plan["weight_design"] * preset))[-1]
            assert figures[figure] == pytest.approx(VCM + level, abs=2e-3)


# Kit transmission gates, ideal capacitors and an OTA of gain 1e4: tau is near (A0 + 1) T / w = 100.01 ms, less
# for the gates' junctions on B and X (DR-4), and must not move at ten times tighter tolerance (DR-3).
@pytest.mark.parametrize("dut, tolerance", [("integrator", integrator.INTEGRATOR_TOLERANCE),
                                            ("lif_neuron", leak.TOLERANCE)])
def test_leak_with_kit_switches_at_its_tolerance_and_ten_times_tighter(tmp_path, dut, tolerance):
    taus = []
    for options in (tolerance, tighter(tolerance)):
        label = "_".join(f"{key}{value:g}" for key, value in options.items())
        figures = run(tmp_path / label, "leak", "leak_kit_switches", dut=dut, model_lib=KIT, **options)
        print(f"{label}: tau {figures['tau_us']:.0f} us, rest {figures['rest_v']:.2f} V")
        taus.append(figures["tau_us"])
    assert taus[0] == pytest.approx(taus[1], rel=0.02)
    assert taus[1] == pytest.approx(100.01e3, rel=0.10)


# ------------------------------------------------------------------
# drift
# ------------------------------------------------------------------

# OTA gain 1000 and offsets of +-2 mV: d = +-199.78 uV a step at VCM and a rest level 2 V either side of VCM. On
# lif_neuron the drift runs from the level that the warm-up leaves.
@pytest.mark.parametrize("dut", DUTS)
@pytest.mark.parametrize("case, v_os", [("drift_up", 2e-3), ("drift_down", -2e-3)])
def test_drift_of_each_sign(tmp_path, case, v_os, dut):
    ideal = Ideal(1000, 100e-15, v_os)
    found = design(r=ideal.r, rest_v=VCM + ideal.rest)
    figures = run(tmp_path, "drift", case, found, dut=dut)
    plan = context("drift", case, found, dut=dut)
    assert ideal.rest == pytest.approx(1000 * v_os, rel=1e-9)
    if dut == "integrator":
        levels = ideal.trace([plan["preset_input"]] * plan["preset_steps"] + [0.0] * plan["steps"])
        start = levels[plan["preset_steps"] - 1]
        assert 1e6 * (levels[-1] - start) / plan["steps"] == pytest.approx(149.15 if v_os > 0 else -248.64, abs=0.05)
        assert figures["start_v"] == pytest.approx(VCM + start, abs=1e-4)
    else:
        start = ideal.trace([0.0], ideal.released(MID_SWING))[-1]
        levels = ideal.trace([0.0] * plan["steps"], start)
        assert figures["start_v"] == pytest.approx(VCM + start, abs=1e-4)
    assert figures["drift_uv"] == pytest.approx(1e6 * (levels[-1] - start) / plan["steps"], abs=0.2)
    assert figures["d_uv"] == pytest.approx(1e6 * ideal.drift, abs=0.2)
    assert figures["rest_pct"] == pytest.approx(math.copysign(200.0, v_os), abs=0.2)
    assert figures["rest_err_pct"] == pytest.approx(0.0, abs=0.2)


# C_s of 148 fF and 152 fF start the drift 0.239 and 0.259 of the swing above its target, either side of 0.25
@pytest.mark.parametrize("case, c_s, inside", [("level_inside", 148e-15, True), ("level_past", 152e-15, False)])
def test_drift_start_just_inside_and_past_its_tolerance(tmp_path, case, c_s, inside):
    ideal = Ideal(1000, c_s)
    found = design(r=ideal.r)
    figures = run(tmp_path, "drift", case, found)
    plan = context("drift", case, found)
    start = ideal.trace([plan["preset_input"]] * plan["preset_steps"])[-1]
    assert figures["start_v"] == pytest.approx(VCM + start, abs=1e-4)
    assert (start - MID_SWING) / SWING == pytest.approx(0.239 if inside else 0.259, abs=0.001)
    assert figures["rest_pct"] == (pytest.approx(0.0, abs=0.1) if inside else 1000)



# ------------------------------------------------------------------
# levels not reached, garbled and missing inputs
# ------------------------------------------------------------------

FAILING = {"weight": ("weight_err_pct", "pred_err_pct"),
           "settle": ("settle_ns", "pred_err_pct"),
           "leak":   ("tau_err_pct", "tau_req_err_pct", "rest_pct"),
           "drift":  ("rest_pct", "rest_err_pct")}


# MEM stops at VCM + 0.15 V, or falls from VCM (an inverting integrator)
@pytest.mark.parametrize("case", ["clipped", "swapped_sense"])
@pytest.mark.parametrize("name", INTEGRATOR)
def test_level_not_reached_prints_1000(tmp_path, name, case):
    figures = run(tmp_path, name, case)
    assert [figures[figure] for figure in FAILING[name]] == [1000] * len(FAILING[name])


@pytest.mark.parametrize("name", INTEGRATOR)
@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_bad_macromodel_fails(tmp_path, name, case):
    assert (CASES / f"{case}.spice").exists() == (case == "garbled")
    with pytest.raises(UlucapError):
        run(tmp_path, name, case)


@pytest.mark.parametrize("name", INTEGRATOR)
def test_missing_context_key_fails(name):
    found = context(name, "weight_up")
    for key in found:
        reduced = {other: value for other, value in found.items() if other != key}
        with pytest.raises(UlucapError, match=key):
            benches.render(name, reduced)


@pytest.mark.parametrize("name, keys", [
    ("weight", ("vdd",)),
    ("weight", ("vcm",)),
    ("weight", ("ibias",)),
    ("weight", ("c_load",)),
    ("weight", ("spec", "fclk")),
    ("weight", ("spec", "vth")),
    ("weight", ("spec", "input_max")),
    ("weight", ("integrator", "weight_design")),
    ("weight", ("integrator", "predictions", "weight")),
    ("settle", ("spec", "input_max")),
    ("settle", ("integrator", "predictions", "settle_s")),
    ("leak", ("spec", "tau_leak")),
    ("leak", ("integrator", "predictions", "tau_s")),
    ("drift", ("integrator", "predictions", "r")),
    ("drift", ("integrator", "predictions", "rest_v")),
    ("drift", ("integrator",)),
])
def test_missing_design_key_is_refused(name, keys):
    found = design()
    holder = found
    for key in keys[:-1]:
        holder = holder[key]
    del holder[keys[-1]]
    with pytest.raises(UlucapError, match=r"design\.json has no " + r"\.".join(keys)):
        context(name, "weight_up", found)


@pytest.mark.parametrize("keys, value", [
    (("integrator", "predictions", "r"), 1.0),
    (("integrator", "predictions", "r"), "0.9999"),
    (("spec", "vth"), VCM),
    (("vcm",), float("nan")),
    (("c_load",), -1e-15),
])
def test_bad_design_value_is_refused(keys, value):
    found = design()
    holder = found
    for key in keys[:-1]:
        holder = holder[key]
    holder[keys[-1]] = value
    with pytest.raises(UlucapError, match=re.escape(".".join(keys))):
        context("drift", "weight_up", found)


# ------------------------------------------------------------------
# limits of the plans and the decks
# ------------------------------------------------------------------

# the largest step w input_max against half the swing, 0.5 V
@pytest.mark.parametrize("input_max, refused", [(5.0, False), (5.01, True)])
def test_settle_step_of_half_the_swing(input_max, refused):
    found = design(spec={"input_max": input_max})
    if refused:
        with pytest.raises(UlucapError, match="more than half the swing"):
            context("settle", "weight_up", found)
    else:
        assert context("settle", "weight_up", found)["preset_steps"] == 1


@pytest.mark.parametrize("name, key, value, refused", [
    ("leak", "cycles", 199, True),
    ("leak", "cycles", 200, False),
    ("settle", "max_step", 2.01e-9, True),
    ("settle", "max_step", 2e-9, False),
    ("weight", "amplitude", 0.3126, True),
    ("weight", "amplitude", 0.3124, False),
])
def test_deck_limits(name, key, value, refused):
    found = dict(context(name, "weight_up"), **{key: value})
    if refused:
        with pytest.raises(UlucapError, match=f"bench {name}"):
            benches.render(name, found)
    else:
        assert benches.render(name, found).splitlines()[-1] == ".end"


@pytest.mark.parametrize("name, dut", [("leak", "no_such_dut"), ("nothing", "integrator")])
def test_unknown_bench_or_dut_is_refused(name, dut):
    with pytest.raises(UlucapError, match=dut if name == "leak" else name):
        benches.integrator_bench(name).context(design(), [CASES / "weight_up.spice"], dut=dut, model_lib=None)


def test_unknown_dut_fails_in_the_template():
    with pytest.raises(UlucapError, match="no_such_dut"):
        benches.render("drift", dict(context("drift", "weight_up"), dut="no_such_dut"))


@pytest.mark.parametrize("name", INTEGRATOR)
def test_deck_lines(name):
    lines = benches.render(name, context(name, "weight_up")).splitlines()
    assert lines[0].startswith(f"{name}: ")
    assert lines[-1] == ".end"
    assert lines.index(".param vdd=3.3") < lines.index("Vdd vdd 0 {vdd}")
    assert f".include {CASES / 'weight_up.spice'}" in lines
    assert not any(line.lower().startswith((".lib", ".temp")) for line in lines)
    clocks = [line for line in lines if line.split()[:1] in (["Vp1"], ["Vp1b"], ["Vp1e"], ["Vp1eb"], ["Vp2"], ["Vp2b"], ["Vr"], ["Vrb"])]
    assert len(clocks) == 8 and all("{vdd}" in line for line in clocks)
    if name in ("settle", "drift"):
        assert "xdut vdd vss vin vcm mem ibias p1 p1b p1e p1eb p2 p2b r rb integrator" in lines
    kit = benches.render(name, context(name, "weight_up", model_lib="models/kit.lib"))
    assert [line for line in kit.splitlines() if line.startswith((".lib", ".options"))] == \
        [".lib models/kit.lib tt", ".options reltol=1e-05 trtol=1"]


# p1 and p2 never high together, p1e falls before p1, and MEM is read before p2 falls
def test_clock_plan():
    plan = context("weight", "weight_up")
    half = PERIOD / 2
    assert plan["gap"] > plan["edge"] > 0
    assert 0 < plan["early"] < half - plan["gap"] - 2 * plan["edge"]
    assert plan["preset_steps"] * plan["weight_design"] * plan["preset_input"] == pytest.approx(MID_SWING)
    assert plan["steps"] * plan["weight_design"] * plan["amplitude"] == pytest.approx(0.4 * SWING)
    leak = context("leak", "weight_up")
    assert leak["preset_steps"] * 0.1 * leak["input_high"] == pytest.approx(0.75 * SWING)
    assert leak["preset_steps"] * 0.1 * leak["input_low"] == pytest.approx(0.25 * SWING)
    assert leak["cycles"] >= 200 and context("settle", "weight_up")["max_step"] <= 2e-9


# ------------------------------------------------------------------
# the same benches on lif_neuron
# ------------------------------------------------------------------

# The macromodel of each case inside a lif_neuron whose phases come from CLK (tests/cases/integrator/
# neuron_wrapper.spice): the figure must equal the integrator's with ideal clocks, within what the later p2
# edge, the 200 fF load of the wrapper and the .ic start move it. The integrator's settle counts from the start
# of p2's 1 ns ramp, 0.5 ns before the switches' threshold, where the neuron's reads p2 at half the supply.
@pytest.mark.parametrize("name, case, figure, tolerance", [
    ("weight", "weight_up", "weight_err_pct", 0.05),
    ("weight", "weight_down", "weight_err_pct", 0.05),
    ("settle", "settle_inside", "settle_ns", 1.5),
    ("settle", "settle_outside", "settle_ns", 1.5),
    ("leak", "leak_a0_30", "tau_err_pct", 0.5),
    ("drift", "drift_up", "d_uv", 0.5),
])
def test_neuron_reads_as_the_integrator(tmp_path, name, case, figure, tolerance):
    alone = run(tmp_path, name, case)
    inside = run(tmp_path, name, case, dut="lif_neuron")
    print(f"{name} {case}: {figure} {alone[figure]:.4f} alone, {inside[figure]:.4f} in lif_neuron")
    assert inside[figure] == pytest.approx(alone[figure], abs=tolerance)


def test_neuron_deck_lines():
    lines = benches.render("settle", context("settle", "settle_inside", dut="lif_neuron")).splitlines()
    assert "xdut vdd vss vddd clk rst vin vcm vth ibias spike lif_neuron" in lines
    assert any(line.startswith("meas tran begin_t when v(xdut.p2)=") for line in lines)
    assert not any(line.startswith(("Vp1", "Vp2", "Vr ")) for line in lines)
    assert "Vrst rst 0 0" in lines
    assert ".ic v(xdut.xint.core)=1.7 v(xdut.xint.x)=1.2" in lines


# A net of the .ic start that the netlist lacks fails the run, where ngspice alone would skip it; with the right
# nets the same cases read their known answers above.
@pytest.mark.parametrize("name, case", [("weight", "weight_up"), ("settle", "settle_inside"), ("leak", "leak_a0_30"),
                                        ("drift", "drift_up"), ("supply", "supply_known")])
@pytest.mark.parametrize("missing", [0, 1])
def test_missing_start_net_fails(tmp_path, name, case, missing):
    nets = list(context(name, case, dut="lif_neuron")["start_nets"])
    nets[missing] = "no_such_net"
    with pytest.raises(UlucapError, match="ngspice failed"):
        run(tmp_path, name, case, dut="lif_neuron", start_nets=tuple(nets))


@pytest.mark.parametrize("name", NEURON)
@pytest.mark.parametrize("key", ["vddd", "warm_up", "start_nets", "reltol", "trtol"])
def test_missing_neuron_context_key_fails(name, key):
    found = context(name, "supply_known", dut="lif_neuron")
    del found[key]
    with pytest.raises(UlucapError, match=key):
        benches.render(name, found)


# Each deck names reltol and trtol on its own .options line, after the cells, so that it overrides the sign-off
# configuration's line. The integrator's decks keep reltol 1e-5 and trtol 1; on lif_neuron weight and supply have
# the tolerance that their runs at ten times tighter allow, settle and drift that of their missed rows, and leak
# reltol 1e-5 (DR-3) with the default trtol, which its kit-switch test holds within 2 %.
@pytest.mark.parametrize("name, dut, line", [
    ("weight", "integrator", ".options reltol=1e-05 trtol=1"),
    ("settle", "integrator", ".options reltol=1e-05 trtol=1"),
    ("leak",   "integrator", ".options reltol=1e-05 trtol=1"),
    ("drift",  "integrator", ".options reltol=1e-05 trtol=1"),
    ("weight", "lif_neuron", ".options reltol=0.001 trtol=7"),
    ("settle", "lif_neuron", ".options reltol=1e-05 trtol=1"),
    ("leak",   "lif_neuron", ".options reltol=1e-05 trtol=7 klu"),
    ("drift",  "lif_neuron", ".options reltol=1e-05 trtol=1"),
    ("supply", "lif_neuron", ".options reltol=0.001 trtol=7"),
])
def test_options_line(name, dut, line):
    case = "supply_known" if dut == "lif_neuron" else "weight_up"
    lines = benches.render(name, context(name, case, dut=dut)).splitlines()
    assert [each for each in lines if each.lower().startswith((".option", "option"))] == [line]
    assert lines.index(line) > max(index for index, each in enumerate(lines) if each.startswith(".include"))
    assert lines[lines.index(".endc") - 1] == "rusage totalcputime"


# The leak deck names its solver on its .options line: KLU on lif_neuron, Sparse 1.3 on the integrator
@pytest.mark.parametrize("dut, case, line", [("integrator", "weight_up", ".options reltol=1e-05 trtol=1"),
                                             ("lif_neuron", "supply_known", ".options reltol=1e-05 trtol=7 klu")])
@pytest.mark.parametrize("solver", ["sparse", "klu"])
def test_leak_solver_on_the_options_line(dut, case, line, solver):
    lines = benches.render("leak", context("leak", case, dut=dut, solver=solver)).splitlines()
    found = [each for each in lines if each.startswith(".options")]
    assert found == [line.removesuffix(" klu") + (" klu" if solver == "klu" else "")]


@pytest.mark.parametrize("dut, case", [("integrator", "weight_up"), ("lif_neuron", "supply_known")])
@pytest.mark.parametrize("solver", [None, "", "KLU ", "umfpack"])
def test_leak_refuses_an_unknown_solver(dut, case, solver):
    with pytest.raises(UlucapError, match="bench leak: no solver"):
        benches.render("leak", context("leak", case, dut=dut, solver=solver))


def test_leak_without_a_solver_fails():
    found = context("leak", "supply_known", dut="lif_neuron")
    del found["solver"]
    with pytest.raises(UlucapError, match="solver"):
        benches.render("leak", found)


# 10 uA from VDD, 5 uA from VDDD and IBIAS's 1 uA, with SPIKE every 20 periods or never
@pytest.mark.parametrize("case, supply, spikes", [("supply_known", 16.0, 2), ("supply_silent", 1000, 0)])
def test_supply_of_known_currents(tmp_path, case, supply, spikes):
    found = run(tmp_path, "supply", case, dut="lif_neuron")
    assert found["spikes"] == spikes
    assert found["supply_ua"] == pytest.approx(supply, rel=1e-3)


def test_supply_needs_the_neuron():
    with pytest.raises(UlucapError, match="bench supply: no device under test 'integrator'"):
        benches.render("supply", context("supply", "weight_up"))


def test_supply_needs_50_cycles():
    found = context("supply", "supply_known", dut="lif_neuron")
    with pytest.raises(UlucapError, match="at least 50 cycles"):
        benches.render("supply", dict(found, cycles=49))
