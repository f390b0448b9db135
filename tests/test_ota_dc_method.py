# ------------------------------------------------------------------
# test_ota_dc_method.py: ota_dc bench on macromodels of known gain
# ------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from ulucap import benches, ngspice
from ulucap.benches import ota_dc
from ulucap.errors import UlucapError
from ulucap.kit import sky130

CASES = Path(__file__).parent / "cases" / "ota_dc"
LEVELS = [round(1.2 + 0.1 * k, 3) for k in range(12)]  # V, VCM to VTH plus one step
GM     = 100e-6                                         # S, macromodels' gm
G0, G1 = 1e-9, 9e-9 / 1.1                               # S and S/V, gout of least_at_*
DESIGN = {"vcm": 1.2, "ibias": 5e-6, "c_load": 1e-12, "levels": LEVELS,
          "spec": {"weight": 0.1, "fclk": 1e6, "tau_leak": 0.1}}


def context(netlist, **changes):
    found = {"model_lib": None, "netlist": str(netlist), "tolerance": ota_dc.TOLERANCE, "vcm": 1.2, "ibias": 5e-6,
             "c_load": 1e-12, "levels": LEVELS, "weight": 0.1, "fclk": 1e6, "tau_request": 0.1}
    found.update(changes)
    return found


def bench(tmp_path, case):
    deck = benches.render("ota_dc", context(CASES / f"{case}.spice"))
    return ngspice.values(ngspice.run(deck, tmp_path / case, sky130.spiceinit_lines()))


def levels_db(figures):
    return [figures[f"gain_db_{k}"] for k in range(1, len(LEVELS) + 1)]


def db(gain):
    return 20 * math.log10(gain)


def test_least_at_top(tmp_path):
    figures = bench(tmp_path, "least_at_top")
    known = [db(GM / (G0 + G1 * (v - 1.2))) for v in LEVELS]
    assert levels_db(figures) == pytest.approx(known, abs=0.1)
    assert figures["gain_db"] == pytest.approx(80.0, abs=0.1)
    assert figures["gain_db_min_level"] == pytest.approx(LEVELS[-1], abs=1e-6)


def test_least_at_bottom(tmp_path):
    figures = bench(tmp_path, "least_at_bottom")
    known = [db(GM / (G0 + G1 * (2.3 - v))) for v in LEVELS]
    assert levels_db(figures) == pytest.approx(known, abs=0.1)
    assert figures["gain_db"] == pytest.approx(80.0, abs=0.1)
    assert figures["gain_db_min_level"] == pytest.approx(LEVELS[0], abs=1e-6)


@pytest.mark.parametrize("case, known", [("gain_60db", 60.0), ("gain_80db", 80.0)])
def test_constant_gain(tmp_path, case, known):
    figures = bench(tmp_path, case)
    assert levels_db(figures) == pytest.approx([known] * len(LEVELS), abs=0.1)
    assert figures["gain_db"] == pytest.approx(known, abs=0.1)


def test_swapped_sense_reads_minus_1000(tmp_path):
    # With INP inverting the 80 dB model's gain is -10000, and its real part is not positive.
    figures = bench(tmp_path, "swapped_sense")
    assert levels_db(figures) == [-1000.0] * len(LEVELS)
    assert figures["gain_db"] == -1000.0


def test_level_out_of_reach_reads_minus_1000(tmp_path):
    # The model's output stops near 2.278 V, so the level 2.2 V is held and 2.3 V is not.
    figures = bench(tmp_path, "clipped_top")
    assert levels_db(figures)[:-1] == pytest.approx([80.0] * (len(LEVELS) - 1), abs=0.1)
    assert figures[f"gain_db_{len(LEVELS)}"] == -1000.0
    assert figures["gain_db"] == -1000.0
    assert figures["gain_db_min_level"] == pytest.approx(LEVELS[-1], abs=1e-6)


@pytest.mark.parametrize("case, held", [("offset_095mv", True), ("offset_105mv", False)])
def test_hold_limit(tmp_path, case, held):
    # Input offsets of 95 mV and 105 mV leave OUT 0.95 mV and 1.05 mV from each level, either side of the
    # bench's 1 mV hold limit.
    figures = bench(tmp_path, case)
    errors = [figures[f"out_err_mv_{k}"] for k in range(1, len(LEVELS) + 1)]
    assert all(0.9 < abs(error) < 1.1 for error in errors)
    assert figures["gain_db"] == (pytest.approx(80.0, abs=0.1) if held else -1000.0)


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_bad_netlist_fails(tmp_path, case):
    assert (CASES / f"{case}.spice").exists() == (case == "garbled")
    with pytest.raises(UlucapError):
        bench(tmp_path, case)


def test_deck_lines():
    deck = benches.render("ota_dc", context(CASES / "gain_60db.spice"))
    lines = deck.splitlines()
    assert not any(line.lower().startswith((".lib", ".temp")) for line in lines)
    assert lines.index(".param vdd=3.3") < lines.index("Vdd vdd 0 {vdd}")
    assert f".include {CASES / 'gain_60db.spice'}" in lines
    assert lines[-1] == ".end"
    kit = benches.render("ota_dc", context(CASES / "gain_60db.spice", model_lib="models/kit.lib"))
    assert [line for line in kit.splitlines() if line.lower().startswith(".lib")] == [".lib models/kit.lib tt"]


# the deck's own tolerance after the cell, and the run's cost at the end of .control
def test_deck_sets_its_own_tolerance():
    netlist = CASES / "gain_60db.spice"
    lines = benches.render("ota_dc", ota_dc.context(DESIGN, netlist)).splitlines()
    assert [line for line in lines if line.lower().startswith(".option")] == [".options reltol=1e-5 trtol=1"]
    assert lines.index(f".include {netlist}") < lines.index(".options reltol=1e-5 trtol=1") < lines.index(".control")
    assert lines[lines.index(".endc") - 1] == "rusage totalcputime"


@pytest.mark.parametrize("changes", [{"levels": [1.2]}, {"levels": []}])
def test_too_few_levels_fail(changes):
    with pytest.raises(UlucapError, match="levels"):
        benches.render("ota_dc", context(CASES / "gain_60db.spice", **changes))


@pytest.mark.parametrize("key", ["model_lib", "netlist", "tolerance", "vcm", "ibias", "c_load", "levels", "weight",
                                 "fclk", "tau_request"])
def test_missing_key_fails(key):
    found = context(CASES / "gain_60db.spice")
    del found[key]
    with pytest.raises(UlucapError, match=key):
        benches.render("ota_dc", found)


# tau = (A0 + 1)(C_f/C_s) T_ck, with A0 the harmonic mean of the gain over the levels
def known_tau(gains_db, weight=0.1, fclk=1e6):
    a0 = len(gains_db) / sum(10 ** (-g / 20) for g in gains_db)
    return (a0 + 1) / (weight * fclk)


def test_leak_of_a_constant_gain(tmp_path):
    # At 80 dB A0 is 10000 and tau is 100.01 ms at w = 0.1 and 1 MHz, 0.01 % past the request of 100 ms.
    figures = bench(tmp_path, "gain_80db")
    assert figures["a0_harmonic"] == pytest.approx(10000, rel=0.01)
    assert figures["tau_leak_ms"] == pytest.approx(100.01, rel=0.01)
    assert figures["tau_req_err_pct"] == pytest.approx(0.01, abs=1.2)


@pytest.mark.parametrize("case", ["least_at_top", "least_at_bottom"])
def test_leak_weighs_every_level(tmp_path, case):
    figures = bench(tmp_path, case)
    tau = known_tau(levels_db(figures))
    assert figures["tau_leak_ms"] == pytest.approx(1000 * tau, rel=1e-3)
    gains = [GM / (G0 + G1 * ((v - 1.2) if case == "least_at_top" else (2.3 - v))) for v in LEVELS]
    assert figures["a0_harmonic"] == pytest.approx(len(gains) / sum(1 / g for g in gains), rel=0.01)


# requests that the 80 dB model's 100.01 ms misses by +9.9, +10.1, -9.9 and -10.1 %
@pytest.mark.parametrize("request_s, inside", [
    (100.01e-3 / 1.099, True),
    (100.01e-3 / 1.101, False),
    (100.01e-3 / 0.901, True),
    (100.01e-3 / 0.899, False),
])
def test_leak_request_just_inside_and_past_10_pct(tmp_path, request_s, inside):
    deck = benches.render("ota_dc", context(CASES / "gain_80db.spice", tau_request=request_s))
    figures = ngspice.values(ngspice.run(deck, tmp_path, sky130.spiceinit_lines()))
    assert (abs(figures["tau_req_err_pct"]) <= 10) == inside


def test_leak_of_a_level_not_held_reads_1000(tmp_path):
    figures = bench(tmp_path, "clipped_top")
    assert figures["tau_req_err_pct"] == 1000
