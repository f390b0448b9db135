# ------------------------------------------------------------------
# test_psrr_bench.py: supply-ripple bench on macromodels
# ------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from ulucap import benches, ngspice
from ulucap.benches import psrr as psrr_bench
from ulucap.errors import UlucapError
from ulucap.kit import sky130

CASES  = Path(__file__).parent / "cases" / "psrr"
DESIGN = {"vdd": 3.3, "vcm": 1.2, "ibias": 1e-6, "spec": {"fclk": 1e6, "vth": 2.2, "vddd": 1.8}}
TOLERANCE = 0.5      # dB
FAILED    = -1000    # psrr_db printed below the floor or outside the window

# Ten reads a ripple period, none at a crest, catch at most sin(0.4 pi) of the rippled run's peak.
PEAK_READ = math.sin(0.4 * math.pi)


def run(tmp_path, case, **params):
    dut_line = " ".join([psrr_bench.DUT_LINE] + [f"{name}={value}" for name, value in params.items()])
    context = psrr_bench.context(DESIGN, netlists=[CASES / f"{case}.spice"], dut_line=dut_line)
    return ngspice.values(ngspice.run(benches.render("psrr", context), tmp_path / case, sky130.spiceinit_lines()))


def psrr(k):
    return 20 * math.log10(1 / abs(k))


# ------------------------------------------------------------------
# known ripple gains, in both senses of the ripple's phase
# ------------------------------------------------------------------

@pytest.mark.parametrize("case, k", [("ripple_gain", 0.02), ("ripple_gain", -0.02), ("ripple_gain", 0.003),
                                     ("ripple_gain", -0.003), ("ripple_held", 0.003), ("ripple_held", -0.003)])
def test_psrr_of_known_ripple_gain(tmp_path, case, k):
    figures = run(tmp_path, case, k=k)
    assert figures["psrr_db"] == pytest.approx(psrr(k), abs=TOLERANCE)
    assert figures["ripple_uv"] == pytest.approx(1e6 * abs(k) * psrr_bench.RIPPLE, rel=0.01)


# ------------------------------------------------------------------
# the floor: its least value, and twenty times the kicked run's component
# ------------------------------------------------------------------

@pytest.mark.parametrize("k", [0.0, 0.9e-5])
def test_component_below_the_least_floor_fails(tmp_path, k):
    figures = run(tmp_path, "ripple_gain", k=k)
    assert figures["floor_uv"] == pytest.approx(1e6 * psrr_bench.FLOOR_LEAST)
    assert figures["psrr_db"] == FAILED


def test_component_just_above_the_least_floor_is_read(tmp_path):
    figures = run(tmp_path, "ripple_gain", k=1.1e-5)
    assert figures["psrr_db"] == pytest.approx(psrr(1.1e-5), abs=TOLERANCE)


# The kicked run carries a tone of 0.5 uV that holds no ripple, so the floor is 10 uV, above the least floor.
@pytest.mark.parametrize("k, read", [(1.05e-3, True), (0.95e-3, False)])
def test_floor_from_the_kicked_run(tmp_path, k, read):
    figures = run(tmp_path, "ripple_gain", k=k, g=1e-5)
    assert figures["blank_uv"] == pytest.approx(0.5, rel=0.01)
    assert figures["floor_uv"] == pytest.approx(10.0, rel=0.01)
    if read:
        assert figures["psrr_db"] == pytest.approx(psrr(k), abs=TOLERANCE)
    else:
        assert figures["psrr_db"] == FAILED


# ------------------------------------------------------------------
# waveforms that must fail
# ------------------------------------------------------------------

# the largest excursion over the three runs: all alike, the rippled run's (read first), the kicked run's (read last)
@pytest.mark.parametrize("params, excursion, read", [
    ({"k": 0.01, "offset": 0.24}, 0.24, True), ({"k": 0.01, "offset": 0.26}, 0.26, False),
    ({"k": 0.01, "offset": -0.24}, 0.24, True), ({"k": 0.01, "offset": -0.26}, 0.26, False),
    ({"k": 25}, 0.25 * PEAK_READ, True), ({"k": 27.5}, 0.275 * PEAK_READ, False),
    ({"k": 0.01, "lift": 4.8}, 0.24, True), ({"k": 0.01, "lift": 5.2}, 0.26, False),
])
def test_membrane_outside_its_window_fails(tmp_path, params, excursion, read):
    figures = run(tmp_path, "ripple_gain", **params)
    assert figures["excursion_v"] == pytest.approx(excursion, abs=1e-3)
    assert figures["psrr_db"] == (pytest.approx(psrr(params["k"]), abs=TOLERANCE) if read else FAILED)


@pytest.mark.parametrize("case", ["no_mem", "garbled"])
def test_missing_or_garbled_waveform_fails(tmp_path, case):
    with pytest.raises(UlucapError, match="ngspice failed"):
        run(tmp_path, case)


# ------------------------------------------------------------------
# the deck and its context
# ------------------------------------------------------------------

def test_deck_reads_mem_of_the_neuron_fed_from_vdd():
    deck = benches.render("psrr", psrr_bench.context(DESIGN, netlists=["lif_neuron.spice"]))
    assert deck.startswith("psrr: ")
    assert "xdut vdd vss vddd clk rst vin vcm vth ibias spike lif_neuron" in deck
    assert "Vdd   vdd  0 sin({vdd} {ripple} 100000)" in deck
    assert ".param vdd=3.3 vddd=1.8" in deck
    assert "save v(xdut.mem)" in deck
    assert deck.count("tran 1e-06 1.2e-05 9.99e-07 1e-08") == 3
    assert "Vin vin 0 pwl(0 1.2 7.5e-07 1.2 7.51e-07 {1.2+kick} 1.75e-06 {1.2+kick} 1.751e-06 1.2)" in deck
    assert ".lib" not in deck and ".temp" not in deck


def test_deck_at_a_corner_takes_its_process_temperature_and_supplies():
    context = psrr_bench.context(DESIGN, netlists=["lif_neuron.spice"], model_lib="models.lib", corner="ss_lv")
    deck = benches.render("psrr", context)
    assert ".lib models.lib ss" in deck and ".temp 85" in deck
    assert ".param vdd=2.97 vddd=1.62" in deck


# signoff's own options line comes before the cells, so the bench's must follow them and name both parameters
@pytest.mark.parametrize("spice_options", [None, "reltol=1e-3"])
def test_deck_sets_its_own_tolerance_after_the_cells(spice_options):
    context = psrr_bench.context(DESIGN, netlists=["lif_neuron.spice"], spice_options=spice_options)
    lines = benches.render("psrr", context).split("\n")
    options = [i for i, line in enumerate(lines) if line.startswith(".options")]
    assert lines[options[-1]] == ".options reltol=1e-5 trtol=1"
    assert options[-1] > lines.index(".include lif_neuron.spice")
    assert len(options) == (1 if spice_options is None else 2)


def test_control_ends_with_the_cost_line():
    lines = benches.render("psrr", psrr_bench.context(DESIGN, netlists=["x.spice"])).rstrip("\n").split("\n")
    assert lines[-3:] == ["rusage totalcputime", ".endc", ".end"]


@pytest.mark.parametrize("startup, kick_period, ripples, message", [
    (2, 0, 1, "kick must follow the reset"),
    (1, 1, 1, "start-up must hold the kick"),
    (3, 3, 1, "start-up must hold the kick"),
    (2, 1, 0, "whole ripple periods"),
])
def test_run_lengths_past_their_limits_are_refused(startup, kick_period, ripples, message):
    context = psrr_bench.context(DESIGN, netlists=["x.spice"], startup=startup, kick_period=kick_period,
                                 ripples=ripples)
    with pytest.raises(UlucapError, match=message):
        benches.render("psrr", context)


@pytest.mark.parametrize("startup, kick_period, ripples, stop", [(2, 1, 1, "1.2e-05"), (4, 3, 2, "2.4e-05")])
def test_run_lengths_at_their_limits_are_taken(startup, kick_period, ripples, stop):
    context = psrr_bench.context(DESIGN, netlists=["x.spice"], startup=startup, kick_period=kick_period,
                                 ripples=ripples)
    assert benches.render("psrr", context).count(f"tran 1e-06 {stop} 9.99e-07 1e-08") == 3


@pytest.mark.parametrize("fclk, whole", [(3e5, True), (2e5, False), (1.05e6, False), (1e6, True)])
def test_clock_must_hold_whole_ripple_periods(fclk, whole):
    design = {**DESIGN, "spec": {**DESIGN["spec"], "fclk": fclk}}
    if whole:
        assert psrr_bench.context(design, netlists=["x.spice"])["per_ripple"] == round(fclk / 1e5)
    else:
        with pytest.raises(UlucapError, match="whole number"):
            psrr_bench.context(design, netlists=["x.spice"])


@pytest.mark.parametrize("design, message", [
    ({"vdd": 3.3, "ibias": 1e-6, "spec": {"fclk": 1e6, "vth": 2.2, "vddd": 1.8}}, "no vcm"),
    ({**DESIGN, "spec": {"fclk": 1e6, "vth": 2.2}}, "no spec.vddd"),
    ({**DESIGN, "vcm": "1.2"}, "not a positive number"),
    ({**DESIGN, "spec": {"fclk": 1e6, "vth": 1.0, "vddd": 1.8}}, "at or below vcm"),
])
def test_missing_or_garbled_design_fails(design, message):
    with pytest.raises(UlucapError, match=message):
        psrr_bench.context(design, netlists=["x.spice"])


def test_unknown_corner_and_missing_netlist_fail():
    with pytest.raises(UlucapError, match="no corner"):
        psrr_bench.context(DESIGN, netlists=["x.spice"], corner="nokit")
    with pytest.raises(UlucapError, match="needs the netlist"):
        psrr_bench.context(DESIGN, netlists=[])
