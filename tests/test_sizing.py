# ------------------------------------------------------------------
# test_sizing.py: OTA sizing, predictions and refusals
# ------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import pytest

from ulucap import spec as specs
from ulucap.errors import Infeasible
from ulucap.sizing import ota

ROOT = Path(__file__).resolve().parents[1]
# The tables' gain at tt against ngspice on the schematic: 0.5 to 0.7 dB apart for these two candidates
# (2026-12-24). 3 dB still fails a factor of 2 (6 dB).
TOLERANCE_DB = 3.0


@pytest.fixture(scope="module")
def default():
    return specs.load(ROOT / "specs/neuron.toml")


def with_(point, **changes):
    return dataclasses.replace(point, **changes)


@pytest.mark.parametrize("choice", [(1.0, 1.0, 2.0, 1, 8), (0.8, 0.8, 1.0, 3, 6)])
def test_predicted_gain_against_bench(default, full_tables, tmp_path, choice):
    tables = ota.Tables(full_tables)
    result = ota.evaluate(default, tables, choice, ("tt",))
    bench = ota.simulate_tt(default, result, tmp_path)
    least_pred, least_bench = result["least_db"]["tt"], min(bench)
    a0_bench = ota.harmonic([10 ** (g / 20) for g in bench])
    print(f"{choice}: least {least_pred:.2f} dB predicted, {least_bench:.2f} dB by the bench; "
          f"A0 {result['a0_tt']:.0f} predicted, {a0_bench:.0f} by the bench")
    assert abs(least_pred - least_bench) <= TOLERANCE_DB
    assert abs(ota.db(result["a0_tt"]) - ota.db(a0_bench)) <= TOLERANCE_DB


def test_default_point_meets_its_leak(default, sized_default):
    design = sized_default
    assert abs(design["tau_leak_miss_pct"]) <= 100 * ota.TAU_TOLERANCE
    assert min(design["predicted_gain_db"].values()) >= ota.GAIN_FLOOR_DB + ota.MODEL_MARGIN_DB
    assert design["currents"]["total"] <= default.ota_current
    assert set(design["predicted_gain_db"]) == {"tt", "ss_lv", "ss_hv", "ff_lv", "ff_hv"}
    # The current by the mirror ratios (IBIAS, the bias branches, the tail and the folds) against ngspice on the
    # schematic: within 5 %, which catches a branch left out (0.5 uA of 8.5 uA is 6 %).
    assert design["simulated_current_tt"] == pytest.approx(design["currents"]["total"], rel=0.05)


# 6.5 uA is the least the OTA and its bias take under the slewing rule (bias 2.5, tail 2, folds 2 x 1)
def test_budget_too_small_is_refused(default, tmp_path):
    with pytest.raises(Infeasible, match=r"current budget.*6\.50 uA.*whole tail.*budget\.ota_current gives 6\.49 uA"):
        ota.size(with_(default, ota_current=6.49e-6), tmp_path / "no_tables")


# Each budget takes the largest tail whose folds carry it: 6.5 uA tail 4, 8.49 uA still 4, 8.5 uA tail 6, 10.5 uA 8
@pytest.mark.parametrize("budget, tail, folds", [(6.5e-6, 4, [2, 3, 4]), (8.49e-6, 4, [2, 3, 4]), (8.5e-6, 6, [3]),
                                                 (10.5e-6, 8, [4])])
def test_slewing_rule_takes_the_largest_tail(default, budget, tail, folds):
    found = ota.slewing_currents(with_(default, ota_current=budget))
    assert {t for _, t in found} == {tail}
    assert sorted(f for f, _ in found) == [f for f in folds if ota.currents(default, f, tail)["total"] <= budget * (1 + 1e-9)]
    assert all(2 * f >= t for f, t in found)


def test_budget_just_enough_is_sized(default, full_tables):
    design = ota.size(with_(default, ota_current=6.5e-6), full_tables)
    assert design["currents"]["total"] == pytest.approx(6.5e-6)
    assert design["choice"]["tail_units"] == 4


# 5 ms at w = 0.1 and 1 MHz needs A0 = 499, below 60 dB
def test_leak_below_the_gain_floor_is_refused(default, tmp_path):
    with pytest.raises(Infeasible, match=r"tau_leak = 5 ms needs A0 = 499 .*below the 60 dB floor"):
        ota.size(with_(default, tau_leak=5e-3), tmp_path / "no_tables")


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a refusal that the tables decide ran ngspice")
    monkeypatch.setattr(ota, "simulate_tt", refuse)


# 10.1 ms needs A0 = 1009, just above the floor, but no candidate's gain is that low
def test_leak_just_above_the_floor_fails_on_reach(default, full_tables, tmp_path, no_ngspice):
    with pytest.raises(Infeasible, match=r"tau_leak = 10.1 ms needs A0 = 1009 at tt.*by the tables.*"
                                         r"the nearest misses by \+\d+ %"):
        ota.size(with_(default, tau_leak=10.1e-3), full_tables, run_folder=tmp_path)


def test_leak_out_of_the_candidates_reach_is_refused(default, full_tables, tmp_path, no_ngspice):
    with pytest.raises(Infeasible, match=r"tau_leak = 3000 ms needs A0 = 299999 at tt.*by the tables.*misses by -\d+ %"):
        ota.size(with_(default, tau_leak=3.0), full_tables, run_folder=tmp_path)


# Candidates at 50 ms and 200 ms by the tables: reachable from 50 / 2 / 1.1 = 22.727 ms to 200 x 2 / 0.9 = 444.44 ms
@pytest.mark.parametrize("holding", [[0.05, 0.2], [0.2, 0.05]])
@pytest.mark.parametrize("request_s, refused", [(0.02273, False), (0.02272, True), (0.4444, False), (0.4445, True)])
def test_reach_by_tables_bounds(default, holding, request_s, refused):
    found = ota.reach_by_tables(with_(default, tau_leak=request_s), [{"tau": tau} for tau in holding], 0)
    assert bool(found) == refused
    if refused:
        nearest = 0.05 if request_s < 0.1 else 0.2
        assert f"misses by {100 * (nearest / request_s - 1):+.0f} %" in found


def test_tau_and_a0_are_inverse(default):
    assert ota.tau_for(default, ota.a0_for(default, 0.1)) == pytest.approx(0.1)
    # tau = (A0 + 1)(C_f / C_s) T_ck: A0 = 9999 at w = 0.1 and 1 MHz gives 100 ms.
    assert ota.tau_for(default, 9999) == pytest.approx(0.1)


def test_harmonic_mean_weighs_the_low_gain():
    assert ota.harmonic([1000, 1000]) == pytest.approx(1000)
    assert ota.harmonic([1000, 3000]) == pytest.approx(1500)
    assert ota.harmonic([3000, 1000]) == pytest.approx(1500)


# Half the tail is 2.13 uA at tt: M4 of 4 units (1.87 uA) leaves the cascodes no current, 5 units leave some
@pytest.mark.parametrize("units, refused", [(4, True), (5, False)])
def test_fold_current_taken_by_the_tail(default, full_tables, units, refused):
    tables = ota.Tables(full_tables)
    devices = ota.candidate_devices(default, tables, 1.0, 1.5, 1.0, 2, 8)
    for device in devices:
        if device["name"] == "M4":
            device["m"] = units
    if refused:
        with pytest.raises(Infeasible, match=r"tt: half the tail, 2\.1\d uA, takes all of M4's 1\.8\d uA"):
            ota.predict_gain(default, tables, devices, "tt")
    else:
        gains, _ = ota.predict_gain(default, tables, devices, "tt")
        assert min(gains) > 1.0
