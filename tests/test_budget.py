# ------------------------------------------------------------------
# test_budget.py: the neuron's current budget and its refusal
# ------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from ulucap import spec as specs
from ulucap.errors import Infeasible, UlucapError
from ulucap.sizing import budget

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def default():
    return specs.load(ROOT / "specs/neuron.toml")


# 8.5 uA, 1.2 uA and 0.3 uA add to 10 uA
SHARES = {"ota_fc": {"vdd": 8.5e-6}, "clkgen": {"vdd": 1.2e-6}, "level_up": {"vdd": 0.1e-6, "vddd": 0.2e-6}}


@pytest.mark.parametrize("limit, refused", [(10.0e-6, False), (9.99e-6, True)])
def test_just_inside_and_just_outside(default, limit, refused):
    point = dataclasses.replace(default, supply_current=limit)
    if refused:
        with pytest.raises(Infeasible, match=r"need 10\.00 uA.*gives 9\.99 uA; the largest part is ota_fc with 8\.50 uA"):
            budget.check(point, SHARES)
    else:
        found = budget.check(point, SHARES)
        assert found["total"] == pytest.approx(10e-6)
        assert found["parts"]["level_up"] == pytest.approx(0.3e-6)


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_largest_part_named_in_either_order(default, order):
    values = {"small": {"vdd": 1e-6}, "large": {"vdd": 20e-6}}
    with pytest.raises(Infeasible, match="the largest part is large with 20.00 uA"):
        budget.check(default, {name: values[name] for name in order})


@pytest.mark.parametrize("shares", [{}, {"clkgen": {"vss": 1e-6}}, {"clkgen": {"vdd": -1e-6}},
                                    {"clkgen": {"vdd": float("nan")}}, {"clkgen": 1e-6}, {"clkgen": {"vdd": "1 uA"}}])
def test_garbled_shares_fail(default, shares):
    with pytest.raises(UlucapError):
        budget.check(default, shares)


def test_report_lines(default):
    lines = budget.report(budget.check(default, SHARES))
    assert lines[0] == "supply current while firing: 10.00 uA of 15.00 uA"
    assert any(line.split()[:2] == ["ota_fc", "8.500"] for line in lines[1:])
