# ------------------------------------------------------------------
# test_powerup_bench.py: power-up bench on macromodels
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from ulucap import benches, ngspice
from ulucap.benches import powerup
from ulucap.errors import UlucapError
from ulucap.kit import sky130

CASES  = Path(__file__).parent / "cases" / "powerup"
DESIGN = {"vdd": 3.3, "vcm": 1.2, "ibias": 1e-6, "spec": {"fclk": 1e6, "vth": 2.2, "vddd": 1.8}}
PERIOD = 1e-6
BROKEN = 1000     # spikes printed where a start did not take


def run(tmp_path, case="neuron_model", **params):
    dut_line = " ".join([powerup.DUT_LINE] + [f"{name}={value:g}" for name, value in params.items()])
    context = powerup.context(DESIGN, netlists=[CASES / f"{case}.spice"], dut_line=dut_line)
    return ngspice.values(ngspice.run(benches.render(powerup.NAME, context), tmp_path / case,
                                      sky130.spiceinit_lines()))


# ------------------------------------------------------------------
# starts of the decision latch
# ------------------------------------------------------------------

def test_stale_decision_spikes_from_the_high_start_only(tmp_path):
    figures = run(tmp_path)
    assert figures["spikes"] == 1
    assert figures["spike_peak_high_v"] == pytest.approx(1.8, abs=1e-3)
    assert figures["spike_peak_low_v"] == pytest.approx(0.0, abs=1e-3)


def test_cleared_decision_spikes_from_neither_start(tmp_path):
    figures = run(tmp_path, clear=1)
    assert figures["spikes"] == 0
    assert figures["spike_peak_high_v"] < 0.01 and figures["spike_peak_low_v"] < 0.01


# ------------------------------------------------------------------
# limits: SPIKE's level, and the read window from RST's fall to the end
# ------------------------------------------------------------------

# the level is half of VDDD, and a spike in both runs counts twice
@pytest.mark.parametrize("height, spikes", [(0.49, 0), (0.51, 2)])
def test_spike_level_is_half_of_vddd(tmp_path, height, spikes):
    release, stop = powerup.RELEASE * PERIOD, (powerup.TOGGLE + powerup.READ) * PERIOD
    figures = run(tmp_path, clear=1, height=height, on=release + 0.2 * PERIOD, off=stop - 0.2 * PERIOD)
    assert figures["spikes"] == spikes


@pytest.mark.parametrize("on, off, spikes", [
    (0.1, powerup.RELEASE - 0.01, 0),                       # ends before RST falls
    (0.1, powerup.RELEASE + 0.01, 2),                       # ends just after
    (powerup.TOGGLE + powerup.READ - 0.01, 10.0, 2),        # starts just before the end
])
def test_read_window_runs_from_rst_fall_to_the_end(tmp_path, on, off, spikes):
    figures = run(tmp_path, clear=1, on=on * PERIOD, off=off * PERIOD)
    assert figures["spikes"] == spikes


# ------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------

def test_start_that_does_not_take_fails(tmp_path):
    assert run(tmp_path, "no_latch")["spikes"] == BROKEN


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(UlucapError, match="ngspice failed"):
        run(tmp_path, "garbled")


@pytest.mark.parametrize("keys, message", [
    (("spec", "fclk"), "spec.fclk"), (("spec", "vth"), "spec.vth"), (("vcm",), "vcm"), (("spec", "vddd"), "vddd")])
def test_missing_design_key_fails(keys, message):
    design = {**DESIGN, "spec": dict(DESIGN["spec"])}
    holder = design["spec"] if keys[0] == "spec" else design
    del holder[keys[-1]]
    with pytest.raises(UlucapError, match=message):
        powerup.context(design, netlists=["x.spice"])


@pytest.mark.parametrize("vth", [1.2, 1.1])
def test_threshold_at_or_below_vcm_fails(vth):
    with pytest.raises(UlucapError, match="at or below vcm"):
        powerup.context({**DESIGN, "spec": {**DESIGN["spec"], "vth": vth}}, netlists=["x.spice"])


@pytest.mark.parametrize("changes, message", [
    ({"release": 0.7}, "RST must fall"), ({"release": 0.0}, "RST must fall"),
    ({"read": 0.9}, "at least one period"), ({"starts": (("high", 1),)}, "both states")])
def test_bad_timing_fails(changes, message):
    context = {**powerup.context(DESIGN, netlists=["x.spice"]), **changes}
    with pytest.raises(UlucapError, match=message):
        benches.render(powerup.NAME, context)


# ------------------------------------------------------------------
# the deck
# ------------------------------------------------------------------

def test_deck_holds_clk_high_through_rst_and_starts_both_states():
    deck = benches.render(powerup.NAME, powerup.context(DESIGN, netlists=["lif_neuron.spice"]))
    assert deck.startswith("powerup: ")
    assert "xdut vdd vss vddd clk rst vin vcm vth ibias spike lif_neuron" in deck
    assert "Vclk clk 0 pulse({vddd} 0 {0.7/fclk} 1e-09 1e-09 {0.5/fclk-1e-09} {1/fclk})" in deck
    assert "Vrst rst 0 pwl(0 {vddd} {0.4/fclk} {vddd} {0.4/fclk+1e-09} 0)" in deck
    assert "Vin   vin  0 1.2" in deck and "Cspike spike 0 5e-14" in deck
    assert ".ic v(xdut.mem)=1.2 v(xdut.x)=1.2 v(xdut.xcmp.dec)={dec_start*vdd}" in deck
    assert ".param dec_start=1" in deck and "alterparam dec_start=0" in deck
    assert deck.count("tran 1e-08 $&t_stop 0 1e-08") == 2
    assert ".lib" not in deck and ".temp" not in deck


def test_deck_at_a_corner_takes_its_process_temperature_and_supplies():
    context = powerup.context(DESIGN, netlists=["lif_neuron.spice"], model_lib="models.lib", corner="ss_lv")
    deck = benches.render(powerup.NAME, context)
    assert ".lib models.lib ss" in deck and ".temp 85" in deck
    assert ".param vdd=2.97 vddd=1.62 fclk=1000000" in deck


@pytest.mark.parametrize("spice_options", [None, "reltol=1e-5"])
def test_deck_sets_its_own_tolerance_after_the_cells(spice_options):
    context = powerup.context(DESIGN, netlists=["lif_neuron.spice"], spice_options=spice_options)
    lines = benches.render(powerup.NAME, context).split("\n")
    options = [i for i, line in enumerate(lines) if line.startswith(".options")]
    assert lines[options[-1]] == f".options {powerup.TOLERANCE}"
    assert options[-1] > lines.index(".include lif_neuron.spice")
    assert len(options) == (1 if spice_options is None else 2)


def test_control_ends_with_the_cost_line():
    lines = benches.render(powerup.NAME, powerup.context(DESIGN, netlists=["x.spice"])).rstrip("\n").split("\n")
    assert lines[-3:] == ["rusage totalcputime", ".endc", ".end"]
