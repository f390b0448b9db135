# ------------------------------------------------------------------
# test_threshold_bench.py: threshold bench on lif_neuron macromodels
# ------------------------------------------------------------------

import copy
import math
from pathlib import Path

import pytest

from ulucap import benches, ngspice
from ulucap.benches import threshold as threshold_bench
from ulucap.errors import UlucapError
from ulucap.kit import sky130

CASES = Path(__file__).parent / "cases" / "threshold"
MODEL = CASES / "neuron_model.spice"
VCM, VTH = 1.2, 2.2          # V
OPTIONS  = "reltol=1e-5 trtol=1"

# the macromodel's integrator: OTA gain A0, C_s and C_f
A0, C_S, C_F = 1e4, 100e-15, 1e-12
R_TRUE = C_F * (A0 + 1) / (C_F * (A0 + 1) + C_S)
W_TRUE = A0 * C_S / (C_F * (A0 + 1) + C_S)

DESIGN = {"vdd": 3.3, "vcm": VCM, "ibias": 1e-6, "spec": {"fclk": 1e6, "vth": VTH},
          "integrator": {"weight_design": 0.1, "predictions": {"r": R_TRUE}}}


# ------------------------------------------------------------------
# running the bench
# ------------------------------------------------------------------

def design(**changes):
    found = copy.deepcopy(DESIGN)
    found["integrator"]["predictions"].update(changes)
    return found


def context(case, found=None, **options):
    return threshold_bench.context(found or DESIGN, netlists=[CASES / f"{case}.spice", MODEL], offset=0.0,
                                   spice_options=OPTIONS, **options)


def run(tmp_path, case, found=None, **changes):
    deck = benches.render("threshold", dict(context(case, found), **changes))
    return ngspice.run(deck, tmp_path / case, sky130.spiceinit_lines())


def net_step(v_os):
    return A0 * C_S * v_os / (C_F * (A0 + 1) + C_S)


# ------------------------------------------------------------------
# known thresholds, net steps of each sign
# ------------------------------------------------------------------

# The bench reads MEM at the first end of p2 above VTH + offset, so it lies above that level by at most its
# fine step.
@pytest.mark.parametrize("case, offset, v_os", [
    ("offset_up", 10e-3, 5e-3),
    ("offset_down", -10e-3, 5e-3),
    ("falling_up", 10e-3, -8e-3),
    ("falling_down", -10e-3, -8e-3),
])
def test_known_threshold(tmp_path, case, offset, v_os):
    figures = threshold_bench.figures(run(tmp_path, case))
    over = figures["vfire_mv"] - 1e3 * (VTH + offset)
    print(f"{case}: vfire {figures['vfire_mv']:.3f} mV, {over * 1e3:.0f} uV over, step {figures['step_uv']:.0f} uV, "
          f"{figures['cycles']:.0f} cycles")
    assert 200 <= figures["step_uv"] <= 500
    assert 0 < over <= figures["step_uv"] / 1e3
    assert figures["offset_mv"] == pytest.approx(figures["vfire_mv"] - 1e3 * VTH, abs=0.01)
    assert figures["d_uv"] == pytest.approx(1e6 * net_step(v_os), abs=0.5)
    assert figures["weight"] == pytest.approx(W_TRUE, rel=1e-4)
    assert figures["rest_pct"] == pytest.approx(100 * net_step(v_os) / (1 - R_TRUE) / (VTH - VCM), rel=1e-3)
    assert figures["cycles"] <= threshold_bench.CYCLE_BUDGET


# ------------------------------------------------------------------
# pass 1's window: VTH - 21 mV to VTH + 29 mV with an expected offset of 0
# ------------------------------------------------------------------

@pytest.mark.parametrize("case, offset", [("window_low_in", -20e-3), ("window_high_in", 28e-3)])
def test_threshold_just_inside_the_window(tmp_path, case, offset):
    figures = threshold_bench.figures(run(tmp_path, case))
    assert 0 < figures["vfire_mv"] - 1e3 * (VTH + offset) <= figures["step_uv"] / 1e3


@pytest.mark.parametrize("case, reason", [
    ("window_low_past", "below its window"),
    ("window_high_past", "no spike in pass 1"),
    ("never_fires", "no spike in pass 1"),
    ("swapped_phases", "p2 is low where run A reads MEM"),
    ("fine_stalls", "no spike in pass 2"),
    ("replay_differs", "pass 2 fired at decision 1, at or below pass 1's last read below firing, 2.2"),
    ("drop_past", "pass 2 fired at decision 1, at or below pass 1's last read below firing, 2.2"),
])
def test_no_firing_level_fails(tmp_path, case, reason):
    text = run(tmp_path, case)
    assert "vfire_mv" not in ngspice.values(text)
    with pytest.raises(UlucapError, match=reason):
        threshold_bench.figures(text)


# pass 2's offset 1.20 mV below pass 1's: its second read, 2.20910 V, fires just above pass 1's last read below
# firing, 2.20889 V
def test_pass_two_fires_just_above_pass_one(tmp_path):
    figures = threshold_bench.figures(run(tmp_path, "drop_in"))
    assert figures["pass1_mv"] == pytest.approx(2213.89, abs=0.01)
    assert figures["vfire_mv"] == pytest.approx(2209.10, abs=0.01)
    assert 0 < figures["vfire_mv"] - 1e3 * (VTH + 8.80e-3) <= figures["step_uv"] / 1e3


def test_window_edges():
    plan = context("offset_up")
    assert plan["landing"] == pytest.approx(VTH - 21e-3)
    assert plan["landing"] + plan["medium_step"] * plan["medium_cycles"] == pytest.approx(VTH + 29e-3)
    assert threshold_bench.context(DESIGN, netlists=["x.spice"])["landing"] == \
        pytest.approx(VTH + threshold_bench.OFFSET - 21e-3)


# ------------------------------------------------------------------
# run A's weight and the fine step at the firing decision
# ------------------------------------------------------------------

# run A's weight 9.9 % and 10.1 % above the design's, and the same below it
@pytest.mark.parametrize("ratio, fires", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_weight_just_inside_and_past_its_tolerance(tmp_path, ratio, fires):
    found = copy.deepcopy(DESIGN)
    found["integrator"]["weight_design"] = W_TRUE / ratio
    text = run(tmp_path, "offset_up", found)
    if fires:
        assert threshold_bench.figures(text)["weight"] == pytest.approx(W_TRUE, rel=1e-4)
    else:
        with pytest.raises(UlucapError, match="the weight of run A"):
            threshold_bench.figures(text)


# Pass 1's last step sets the fine input through run A's weight, read at VIN 1 V over VCM. An input compressed
# by b (1/V) makes that weight 1 - b of the small-signal one, which moves the fine step by about -4.65 mV b.
@pytest.mark.parametrize("case, fires", [
    ("bend_up_in", True),
    ("bend_up_past", False),
    ("bend_down_in", True),
    ("bend_down_past", False),
])
def test_fine_step_just_inside_and_past_its_limits(tmp_path, case, fires):
    text = run(tmp_path, case)
    if fires:
        assert 200 <= threshold_bench.figures(text)["step_uv"] <= 500
    else:
        with pytest.raises(UlucapError, match="net step at the firing decision"):
            threshold_bench.figures(text)


# Pass 1's last step of 5.00 mV takes 15 fine steps of 0.35 mV and 2 spare ones.
@pytest.mark.parametrize("fine_limit, fires", [(17, True), (16, False)])
def test_fine_cycles_just_inside_and_past_their_limit(tmp_path, fine_limit, fires):
    text = run(tmp_path, "offset_up", fine_limit=fine_limit)
    if fires:
        assert threshold_bench.figures(text)["vfire_mv"] > 1e3 * (VTH + 10e-3)
    else:
        with pytest.raises(UlucapError, match="needs more than 16 fine cycles"):
            threshold_bench.figures(text)


# ------------------------------------------------------------------
# garbled netlists and prints
# ------------------------------------------------------------------

@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_bad_macromodel_fails(tmp_path, case):
    assert (CASES / f"{case}.spice").exists() == (case == "garbled")
    with pytest.raises(UlucapError):
        run(tmp_path, case)


@pytest.mark.parametrize("text, message", [
    ("d_uv = 500.1\nvfire_mv = 2210.0x\n", "not a finite number"),
    ("d_uv = 500.1\nvfire_mv = nan\n", "not a finite number"),
    ("d_uv = 500.1\nvfire_mv = \n", "not a finite number"),
    ("d_uv = 500.1\ncycles = 42\n", "printed no vfire_mv and no reason"),
    ("threshold: no spike in pass 1, whose window ends 29 mV above VTH\ncycles = 25\n", "no spike in pass 1"),
])
def test_garbled_or_missing_print_fails(text, message):
    with pytest.raises(UlucapError, match=message):
        threshold_bench.figures(text)


def test_figures_of_a_whole_print():
    text = "pass1_high_read = 2.214\nd_uv = 500.1\nweight = 0.1\nrest_pct = 5001\ncycles = 42\nvfire_mv = 2210.05\n"
    assert threshold_bench.figures(text) == {"d_uv": 500.1, "weight": 0.1, "rest_pct": 5001.0, "cycles": 42.0,
                                             "vfire_mv": 2210.05}


# ------------------------------------------------------------------
# the deck and its context
# ------------------------------------------------------------------

def test_deck_lines():
    lines = benches.render("threshold", threshold_bench.context(DESIGN, netlists=["lif_neuron.spice"])).splitlines()
    assert lines[0].startswith("threshold: ") and lines[-1] == ".end"
    assert "xdut vdd vss vddd clk rst vin vcm vth ibias spike lif_neuron" in lines
    assert "save v(xdut.mem) v(xdut.x) v(xdut.p2) v(spike) v(watch)" in lines
    assert ".ic v(xdut.mem)={thr_mem} v(xdut.x)={thr_x}" in lines
    assert "Vdd   vdd   0 {vdd}" in lines and ".param vdd=3.3 vddd=1.8" in lines
    assert not any(line.startswith((".lib", ".temp")) for line in lines)
    # signoff draws each sample's mismatch, so the deck sets no seed and asks for no statistical models
    assert not any(word in line.lower() for line in lines for word in ("seed", "_mm", "mc_mm_switch"))
    assert sum(line.strip() == "reset" for line in lines) == 3
    kit = benches.render("threshold", threshold_bench.context(DESIGN, netlists=["x.spice"], model_lib="models/kit.lib",
                                                              corner="ss_lv", spice_options="reltol=1e-5"))
    assert [line for line in kit.splitlines() if line.startswith((".lib", ".temp", ".options", ".param vdd"))] == \
        [".param vdd=2.97 vddd=1.62", ".lib models/kit.lib ss", ".temp 85", ".options reltol=1e-5",
         ".options reltol=1e-4 trtol=3"]


# Run A's tolerance, set after the reset that starts it, and that of run 0 and the passes, in the deck's own
# options line
def test_deck_options():
    lines = [line.strip() for line in
             benches.render("threshold", threshold_bench.context(DESIGN, netlists=["x.spice"])).splitlines()]
    runs = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == 4
    assert lines[runs[1] - 2:runs[1]] == ["reset", "option reltol=1e-5 trtol=1"]
    assert [line for line in lines if line.startswith("option ")] == ["option reltol=1e-5 trtol=1"]
    # each pass's reset restores the deck's options after run A's
    for start, end in zip(runs[1:], runs[2:]):
        assert "reset" in lines[start:end]
    assert [line for line in lines if line.startswith(".options")] == [".options reltol=1e-4 trtol=3"]
    assert lines.index(".options reltol=1e-4 trtol=3") < lines.index(".control")
    assert lines[-3:] == ["rusage totalcputime", ".endc", ".end"]


@pytest.mark.parametrize("options, refused", [
    ("reltol=3e-5 trtol=0.7", False),
    ("RELTOL=1e-4 TRTOL=3", False),
    ("reltol=1e-4", True),
    ("trtol=3", True),
    ("", True),
    (None, True),
])
def test_pass_options_must_name_both(options, refused):
    if refused:
        with pytest.raises(UlucapError, match="must name reltol and trtol"):
            threshold_bench.context(DESIGN, netlists=["x.spice"], pass_options=options)
    else:
        deck = benches.render("threshold", threshold_bench.context(DESIGN, netlists=["x.spice"], pass_options=options))
        assert f".options {options}" in deck.splitlines()


@pytest.mark.parametrize("key, value, refused", [
    ("fine_step", 0.19e-3, True),
    ("fine_step", 0.2e-3, False),
    ("fine_step", 0.5e-3, False),
    ("fine_step", 0.51e-3, True),
    ("medium_step", 0.35e-3, True),
    ("steady_steps", 1, True),
])
def test_deck_limits(key, value, refused):
    found = dict(context("offset_up"), **{key: value})
    if refused:
        with pytest.raises(UlucapError, match="bench threshold"):
            benches.render("threshold", found)
    else:
        assert benches.render("threshold", found).splitlines()[-1] == ".end"


# the four runs' most clock periods against the budget of 40
def test_cycle_budget():
    found = context("offset_up")
    worst = 0.5 + found["steady_steps"] + 1 + 1 + found["medium_cycles"] + 1 + found["fine_limit"]
    assert worst <= 40
    benches.render("threshold", dict(found, cycle_budget=worst))
    with pytest.raises(UlucapError, match="more than"):
        benches.render("threshold", dict(found, cycle_budget=worst - 1))


def test_missing_context_key_fails():
    found = context("offset_up", model_lib="models/kit.lib", corner="tt")
    for key in found:
        with pytest.raises(UlucapError, match=key):
            benches.render("threshold", {other: value for other, value in found.items() if other != key})


@pytest.mark.parametrize("keys", [("vdd",), ("vcm",), ("ibias",), ("spec", "fclk"), ("spec", "vth"),
                                  ("integrator", "weight_design"), ("integrator", "predictions", "r"),
                                  ("integrator",)])
def test_missing_design_key_is_refused(keys):
    found = copy.deepcopy(DESIGN)
    holder = found
    for key in keys[:-1]:
        holder = holder[key]
    del holder[keys[-1]]
    with pytest.raises(UlucapError, match=r"design\.json has no " + r"\.".join(keys)):
        threshold_bench.context(found, netlists=["x.spice"])


@pytest.mark.parametrize("found, options, message", [
    (design(r=1.0), {}, "integrator.predictions.r"),
    (design(r="0.99999"), {}, "integrator.predictions.r"),
    ({**DESIGN, "vcm": math.nan}, {}, "vcm"),
    ({**DESIGN, "spec": {"fclk": 1e6, "vth": VCM}}, {}, "at or below vcm"),
    (DESIGN, {"corner": "nokit_tt"}, "no corner"),
    (DESIGN, {"offset": -1.0}, "landing level"),
    (DESIGN, {"offset": "0.1"}, "expected offset"),
    (DESIGN, {"netlists": []}, "netlist"),
])
def test_bad_design_or_option_is_refused(found, options, message):
    with pytest.raises(UlucapError, match=message):
        threshold_bench.context(found, **{"netlists": ["x.spice"], **options})
