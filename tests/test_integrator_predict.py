# ------------------------------------------------------------------
# test_integrator_predict.py: node capacitances, offset, charge, predictions
# ------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from ulucap import relations
from ulucap.benches import integrator as integrator_benches
from ulucap.errors import UlucapError
from ulucap.sizing import integrator

CASES = Path(__file__).parent / "cases" / "predict"

DESIGN = {"vdd": 3.3, "vcm": 1.2, "ibias": 1e-6, "c_load": 0.2e-12,
          "spec": {"fclk": 1e6, "vth": 2.2, "input_max": 0.5, "tau_leak": 0.1, "weight": 0.1},
          "integrator": {"weight_design": 0.1, "predictions": {"r": 0.999, "rest_v": 1.3, "weight": 0.1,
                                                               "tau_s": 1e-3, "settle_s": 100e-9}}}


# ------------------------------------------------------------------
# node_caps against the known capacitances of known_caps.spice
# ------------------------------------------------------------------
@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("node_caps")
    return integrator.node_caps(DESIGN, [CASES / "known_caps.spice"], folder, 1.7)


# C_L adds c_load (200 fF) to MEM's 50 fF and its 7 fF to A; C_p is X's 40 fF
def test_node_caps_read_the_known_capacitances(known):
    found = integrator.parasitics(known, DESIGN["c_load"])
    expected = {"c_s_eff": 100e-15, "c_f_eff": 1e-12, "c_r": 10e-15, "c_p": 40e-15, "c_l": 250e-15, "c_bx": 3e-15}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


def test_driving_x_moves_the_ota_current(known):
    assert -known["m"]["x"] == pytest.approx(1e-12, rel=0.01)
    assert -known["x"]["m"] > 2e-12


def test_parasitics_read_c_f_with_mem_driven():
    table = {d: {n: 0.0 for n in integrator.NODES} for d in integrator.NODES}
    table["a"]["a"], table["b"]["b"], table["x"]["x"], table["m"]["m"] = 110e-15, 120e-15, 1.05e-12, 1.06e-12
    table["a"]["b"] = table["b"]["a"] = -100e-15
    table["m"]["x"], table["x"]["m"] = -1e-12, -1.4e-12
    found = integrator.parasitics(table, 0.0)
    assert found["c_f_eff"] == pytest.approx(1e-12)
    assert found["c_p"] == pytest.approx(50e-15)
    assert found["c_l"] == pytest.approx(60e-15)


def test_parasitics_refuse_a_negative_capacitance():
    table = {d: {n: 0.0 for n in integrator.NODES} for d in integrator.NODES}
    table["a"]["b"] = table["b"]["a"] = -100e-15
    table["m"]["x"] = table["x"]["m"] = -1e-12
    table["b"]["b"], table["x"]["x"], table["m"]["m"] = 90e-15, 1.1e-12, 1.1e-12
    with pytest.raises(UlucapError, match="C_r reads"):
        integrator.parasitics(table, 0.0)


def test_node_caps_on_a_missing_netlist_fail(tmp_path):
    with pytest.raises(UlucapError):
        integrator.node_caps(DESIGN, [tmp_path / "none.spice"], tmp_path / "run", 1.7)


# ------------------------------------------------------------------
# ota_offset on macromodels of known offset, both signs
# ------------------------------------------------------------------
@pytest.mark.parametrize("case, known", [("ota_offset_plus", 2e-3 * 1e4 / (1 + 1e4)),
                                         ("ota_offset_minus", -2e-3 * 1e4 / (1 + 1e4))])
def test_ota_offset(tmp_path, case, known):
    assert integrator.ota_offset(DESIGN, CASES / f"{case}.spice", tmp_path) == pytest.approx(known, rel=1e-3)


def test_ota_offset_of_a_garbled_netlist_fails(tmp_path):
    with pytest.raises(UlucapError):
        integrator.ota_offset(DESIGN, Path(__file__).parent / "cases/ota_dc/garbled.spice", tmp_path)


# ------------------------------------------------------------------
# switch_charge on switches of known charge
# ------------------------------------------------------------------
# The amplifier has A0 = 1e4, so the drift bench must add back the leak of that gain's r.
def test_switch_charge_reads_the_known_charge(tmp_path):
    period = 1 / DESIGN["spec"]["fclk"]
    known = 2e-11 * DESIGN["vdd"] * (period / 2 - integrator_benches.GAP - integrator_benches.EDGE)
    r = relations.leak_factor(100e-15, 1e-12, 1e4)
    design = {**DESIGN, "simulated_a0_tt": 1e4, "operating_points": {"tt": {"gm1": 40e-6}},
              "integrator": {**DESIGN["integrator"], "predictions": {**DESIGN["integrator"]["predictions"], "r": r}}}
    found = integrator.switch_charge(design, [CASES / "known_charge.spice"], tmp_path, 1e-12)
    assert found == pytest.approx(known, rel=0.02)


# ------------------------------------------------------------------
# predictions from the relations
# ------------------------------------------------------------------
class Spec:
    vcm, vth, fclk, input_max = 1.2, 2.2, 1e6, 0.5


OTA = {"simulated_a0_tt": 1e4, "predicted_a0_tt": 8e3,
       "operating_points": {"tt": {"gm1": 40e-6, "i_half": 2e-6, "i_fold": 0.6e-6}}}
NODE = {"c_s_eff": 110e-15, "c_f_eff": 1.1e-12, "c_r": 15e-15, "c_p": 100e-15, "c_l": 300e-15}


def test_predictions_follow_the_relations():
    found = integrator.predict(Spec, OTA, NODE, 0.1e-3, -0.05e-15)
    assert found["weight"] == relations.weight(110e-15, 1.1e-12, 1e4, 15e-15, 100e-15)
    assert found["tau_s"] == relations.leak_tau(110e-15, 1.1e-12, 1e4, 1e-6, 15e-15, 100e-15)
    assert found["i_max"] == pytest.approx(2.6e-6)
    d = relations.step_offset(110e-15, 1.1e-12, 1e4, 15e-15, 100e-15, v_os=0.1e-3, q_x=-0.05e-15)
    assert found["d_v"] == d
    assert found["rest_v"] == pytest.approx(1.2 + d / (1 - found["r"]))


# d = 0.1 mV x 125/1100 + 0.05 fC/1.1 pF = 56.8 uV a step, about 1 - r = 1.1e-5: rest far above VTH
def test_rest_above_vth_gives_a_firing_interval():
    found = integrator.predict(Spec, OTA, NODE, 0.1e-3, -0.05e-15)
    r = found["r"]
    rest = found["rest_v"]
    cycles = math.log((rest - 1.2) / (rest - 2.2)) / -math.log(r)
    assert found["firing_interval_s"] == pytest.approx(cycles * 1e-6)


def test_rest_below_vth_has_no_firing_interval():
    found = integrator.predict(Spec, OTA, NODE, -0.1e-3, 0.0)
    assert found["rest_v"] < 1.2 and found["firing_interval_s"] is None


def test_simulated_a0_comes_before_the_tables():
    found = integrator.predict(Spec, {**OTA, "simulated_a0_tt": None}, NODE, 0.0, 0.0)
    assert found["a0"] == 8e3
