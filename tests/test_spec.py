# ------------------------------------------------------------------
# test_spec.py: spec reader, default point and bad input
# ------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import pytest

from ulucap import spec
from ulucap.errors import BadInput

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/specs"

# parts of each one-line refusal
BAD = {
    "unknown_top":  ["colour", "is not a spec key", "kit, supply"],
    "unknown_key":  ["supply.vdda", "is not a spec key", "vdd, vdd_min, vddd"],
    "missing_key":  ["membrane.vth", "is missing", "1.5 V to 2.37 V"],
    "vdd_low":      ["supply.vdd = 2.99 V", "out of range: 3.0 V to 3.6 V"],
    "vdd_high":     ["supply.vdd = 3.61 V", "out of range: 3.0 V to 3.6 V"],
    "ibias_low":    ["budget.ibias = 99 nA", "out of range: 0.1 uA to 10 uA"],
    "ibias_high":   ["budget.ibias = 10.1 uA", "out of range: 0.1 uA to 10 uA"],
    "vth_low":      ["membrane.vth = 1.49 V", "out of range: 1.5 V to 2.37 V",
                     "membrane.vcm + 0.3 V", "supply.vdd_min - 0.6 V"],
    "vth_high":     ["membrane.vth = 2.38 V", "out of range: 1.5 V to 2.37 V",
                     "membrane.vcm + 0.3 V", "supply.vdd_min - 0.6 V"],
    "wrong_unit":   ["supply.vdd", "is in A, not V", "3.0 V to 3.6 V"],
    "garbage_unit": ["load.c_load", "does not parse", "0 pF to 5 pF"],
    "missing_unit": ["clock.fclk", "does not parse", "100 kHz to 10 MHz"],
    "wrong_type":   ["integrator.weight", "is not a plain number", "0.01 to 0.5"],
    "not_toml":     ["not_toml.toml is not TOML"],
    "absent":       ["absent.toml does not exist"],
}


def test_default_point():
    point = spec.load(ROOT / "specs/neuron.toml")
    assert (point.kit, point.name) == ("sky130", "neuron")
    assert (point.vdd, point.vdd_min, point.vddd) == (3.3, 2.97, 1.8)
    assert (point.fclk, point.vcm, point.vth, point.input_max) == (1e6, 1.2, 2.2, 0.5)
    assert (point.weight, point.tau_leak) == (0.1, 100e-3)
    assert (point.noise, point.cs_max) == (30e-6, 1e-12)
    assert (point.supply_current, point.ota_current, point.ibias, point.c_load) == (15e-6, 9e-6, 1e-6, 0.2e-12)
    assert point.swing_low == 1.2
    assert point.step_max == pytest.approx(0.05)
    assert point.swing_high == pytest.approx(2.25)
    assert json.loads(json.dumps(point.as_dict()))["swing_high"] == pytest.approx(2.25)


@pytest.mark.parametrize("name", ["edges_low", "edges_high"])
def test_each_end_of_each_range_is_allowed(name):
    point = spec.load(CASES / f"{name}.toml")
    assert point.vth == (1.2 if name == "edges_low" else 2.7)


@pytest.mark.parametrize("name", BAD)
def test_bad_spec_is_refused_in_one_line(name):
    with pytest.raises(BadInput) as refused:
        spec.load(CASES / f"{name}.toml")
    message = str(refused.value)
    assert "\n" not in message
    for part in BAD[name]:
        assert part in message
    assert refused.value.code == 2


@pytest.mark.parametrize("verb", ["size", "build"])
def test_cli_refuses_bad_spec_and_writes_nothing(verb, tmp_path):
    out = tmp_path / "out"
    run = subprocess.run([sys.executable, "-m", "ulucap", verb, "tests/cases/specs/vth_high.toml", "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    lines = run.stderr.splitlines()
    assert len(lines) == 1
    assert "membrane.vth" in lines[0] and "1.5 V to 2.37 V" in lines[0]
    assert run.stdout == ""
    assert list(tmp_path.iterdir()) == []
