"""Method tests of the ota_dc bench: its template on ota_fc macromodels of known gain (tests/cases/ota_dc)."""

import math
from pathlib import Path

import pytest

from ulucap import benches, ngspice
from ulucap.errors import UlucapError
from ulucap.kit import sky130

CASES = Path(__file__).parent / "cases" / "ota_dc"
LEVELS = [round(1.2 + 0.1 * k, 3) for k in range(12)]  # VCM = 1.2 V to VTH + one step = 2.3 V, ends included
GM = 100e-6  # S, the macromodels' transconductance
G0, G1 = 1e-9, 9e-9 / 1.1  # S and S/V, the output conductance of least_at_top and least_at_bottom


def context(netlist, **changes):
    found = {"model_lib": None, "netlist": str(netlist), "vcm": 1.2, "ibias": 5e-6, "c_load": 1e-12,
             "levels": LEVELS}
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
    """The 80 dB model with INP inverting: its gain is -10000, whose real part is not positive."""
    figures = bench(tmp_path, "swapped_sense")
    assert levels_db(figures) == [-1000.0] * len(LEVELS)
    assert figures["gain_db"] == -1000.0


def test_level_out_of_reach_reads_minus_1000(tmp_path):
    """The 80 dB model whose output stops near 2.278 V: 2.2 V is held, 2.3 V is not."""
    figures = bench(tmp_path, "clipped_top")
    assert levels_db(figures)[:-1] == pytest.approx([80.0] * (len(LEVELS) - 1), abs=0.1)
    assert figures[f"gain_db_{len(LEVELS)}"] == -1000.0
    assert figures["gain_db"] == -1000.0
    assert figures["gain_db_min_level"] == pytest.approx(LEVELS[-1], abs=1e-6)


@pytest.mark.parametrize("case, held", [("offset_095mv", True), ("offset_105mv", False)])
def test_hold_limit(tmp_path, case, held):
    """An input offset of 95 mV leaves OUT 0.95 mV from each level (inside the 1 mV limit), 105 mV 1.05 mV."""
    figures = bench(tmp_path, case)
    errors = [figures[f"out_err_mv_{k}"] for k in range(1, len(LEVELS) + 1)]
    assert all(0.9 < abs(error) < 1.1 for error in errors)
    assert figures["gain_db"] == (pytest.approx(80.0, abs=0.1) if held else -1000.0)


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_bad_netlist_fails(tmp_path, case):
    """A netlist that is not there, or one cut off before .ends, fails the run; it never reads as a number."""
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


@pytest.mark.parametrize("changes", [{"levels": [1.2]}, {"levels": []}])
def test_too_few_levels_fail(changes):
    with pytest.raises(UlucapError, match="levels"):
        benches.render("ota_dc", context(CASES / "gain_60db.spice", **changes))


@pytest.mark.parametrize("key", ["model_lib", "netlist", "vcm", "ibias", "c_load", "levels"])
def test_missing_key_fails(key):
    found = context(CASES / "gain_60db.spice")
    del found[key]
    with pytest.raises(UlucapError, match=key):
        benches.render("ota_dc", found)
