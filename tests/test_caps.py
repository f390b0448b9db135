# ------------------------------------------------------------------
# test_caps.py: sizing of C_s, C_f, the unit and the map
# ------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import pytest

from ulucap import netlist
from ulucap import spec as specs
from ulucap.checks import centroid
from ulucap.errors import Infeasible
from ulucap.sizing import caps

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def default():
    return specs.load(ROOT / "specs/neuron.toml")


def with_(point, **changes):
    return dataclasses.replace(point, **changes)


def noise_for(c_s, weight):
    return weight * math.sqrt(2 * 1.380649e-23 * 358.15 / c_s)


# ------------------------------------------------------------------
# The default point
# ------------------------------------------------------------------

# 2kT/C_s at 85 C: 2 x 1.380649e-23 x 358.15 = 9.890e-21 J, so 30 uV at w = 0.1 needs
# C_s >= 9.890e-21 x 0.01 / (30e-6)^2 = 109.9 fF: two units of 54.9 fF, 27.5 um2, 5.242 um a side,
# drawn as 5.25 um (55.1 fF).
def test_default_point(default):
    sized = caps.size(default)
    assert (sized["n_s"], sized["n_f"]) == (2, 20)
    assert sized["unit"]["side_um"] == pytest.approx(5.25)
    assert sized["unit"]["c_f"] == pytest.approx(55.125e-15, rel=1e-9)
    assert sized["c_s"] == pytest.approx(110.25e-15, rel=1e-9)
    assert sized["c_f"] == pytest.approx(10 * sized["c_s"], rel=1e-9)
    assert sized["weight_design"] == 0.1
    assert caps.c_s_for_noise(30e-6, 0.1) == pytest.approx(109.89e-15, rel=1e-3)


def test_noise_against_closed_form(default):
    sized = caps.size(default)
    # sqrt(9.890e-21 / 110.25e-15) x 0.1 = 29.95 uV
    assert caps.noise_step(sized["c_s"], sized["c_f"]) == pytest.approx(29.95e-6, rel=1e-3)
    assert caps.noise_step(sized["c_s"], sized["c_f"]) <= default.noise


def test_default_map_is_centred_with_a_ring(default):
    sized = caps.size(default)
    rows = sized["map"]
    assert rows == ["DDDDDDDD", "DFFFFFDD", "DFFSFFFD", "DFFFSFFD", "DDFFFFFD", "DDDDDDDD"]
    units = [(letter, c, -r) for r, row in enumerate(rows) for c, letter in enumerate(row)]
    lines = centroid.judge(units, "unit pitches")
    assert "0.000 unit pitches apart" in lines[-1]


@pytest.mark.parametrize("n_s, n_f", [(2, 4), (2, 20), (4, 40), (6, 20), (2, 200), (26, 52)])
def test_maps_hold_their_counts_about_the_centre(n_s, n_f):
    rows = caps.arrange(n_s, n_f)
    assert sum(row.count("S") for row in rows) == n_s
    assert sum(row.count("F") for row in rows) == n_f
    units = [(letter, c, -r) for r, row in enumerate(rows) for c, letter in enumerate(row)]
    centroid.judge(units, "unit pitches")

    # C_s takes the places nearest the centre
    centre = ((len(rows) - 1) / 2, (len(rows[0]) - 1) / 2)
    distance = {letter: [math.hypot(r - centre[0], c - centre[1]) for r, row in enumerate(rows)
                         for c, found in enumerate(row) if found == letter] for letter in "SF"}
    assert max(distance["S"]) <= min(distance["F"])


def test_odd_counts_are_refused():
    with pytest.raises(ValueError, match="even"):
        caps.arrange(3, 30)


def test_netlist_lists_every_unit(default):
    design = {"point": "neuron", "integrator": caps.size(default)}
    text = netlist.cap_array(design)
    assert text.startswith("* cap_array")
    assert "XCS B A sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=2\n" in text
    assert "XCF X MEM sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=20\n" in text
    assert "XCD VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=26\n" in text
    assert ".subckt cap_array A B X MEM VSS\n" in text


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

# C_s at the noise limit one percent under and over cs_max = 1 pF, at w = 0.1: 1.01 pF is
# 0.1 x sqrt(9.890e-21 / 1.01e-12) = 9.9 uV
def test_noise_just_inside_cs_max(default):
    sized = caps.size(with_(default, noise=noise_for(0.99e-12, 0.1)))
    assert 0.99e-12 <= sized["c_s"] <= 1e-12
    assert caps.noise_step(sized["c_s"], sized["c_f"]) <= noise_for(0.99e-12, 0.1)


def test_noise_just_outside_cs_max(default):
    with pytest.raises(Infeasible, match=r"integrator\.noise = 9\.9 uV needs C_s >= 1\.01 pF at 85 C; "
                                         r"integrator\.cs_max allows 1 pF"):
        caps.size(with_(default, noise=noise_for(1.01e-12, 0.1)))


def test_smallest_unit_over_cs_max(default):
    with pytest.raises(Infeasible, match=r"units of at least 2 um a side give C_s = 2 x 2 um squares = 16 fF; "
                                         r"integrator\.cs_max allows 15 fF"):
        caps.size(with_(default, noise=300e-6, cs_max=15e-15))


def test_smallest_unit_at_cs_max(default):
    sized = caps.size(with_(default, noise=300e-6, cs_max=16e-15))
    assert (sized["n_s"], sized["unit"]["side_um"]) == (2, 2.0)


# w = 0.05 needs 17.2 pF at 1.2 uV: at most 12 units of C_s fit in 256 (12 + 240), so each is 1.43 pF,
# 26.8 um a side
def test_unit_over_its_largest_side(default):
    with pytest.raises(Infeasible, match=r"needs units over 20 um a side even at n_s = 12.*weight = 0\.05"):
        caps.size(with_(default, weight=0.05, noise=1.2e-6, cs_max=20e-12))


def test_weight_no_ratio_reaches(default, monkeypatch):
    monkeypatch.setattr(caps, "UNITS_MAX", 10)
    with pytest.raises(Infeasible, match=r"integrator\.weight = 0\.3 is no ratio"):
        caps.size(with_(default, weight=0.3))


def test_weight_reached_within_tolerance(default):
    sized = caps.size(with_(default, weight=0.13))
    assert abs(sized["weight_design"] / 0.13 - 1) <= caps.RATIO_TOLERANCE
    assert sized["n_s"] % 2 == 0 and sized["n_f"] % 2 == 0
    assert caps.noise_step(sized["c_s"], sized["c_f"]) <= default.noise
