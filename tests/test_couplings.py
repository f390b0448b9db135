# ------------------------------------------------------------------
# test_couplings.py: plate couplings read from extracted netlists
# ------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from ulucap import netlist
from ulucap import spec as specs
from ulucap.checks import couplings
from ulucap.layout import cap_array
from ulucap.sizing import caps

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/couplings"

# Extraction values of the kit's Magic technology file (sky130A.tech, extract style ngspice, nominal)
M4_OVER_M3   = 84.03     # aF/um2, defaultoverlap allm4 metal4 allm3 metal3
M4_FRINGE_M3 = 70.52     # aF/um, defaultsideoverlap allm4 metal4 allm3 metal3
M4_SIDEWALL  = 94.0      # aF/um over (space + 0.57 um), defaultsidewall allm4 metal4
M4_OFFSET    = 0.57      # um


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def test_small_netlist():
    found = couplings.couplings(CASES / "good.spice")
    assert found["a_b"] == pytest.approx(2.0e-15)          # 1.5 fF and 0.5 fF, in both orders
    assert found["x_mem"] == pytest.approx(2.0e-15)
    assert found["b_mem"] == pytest.approx(0.0625e-15)     # on a continuation line
    assert found["a_x"] == pytest.approx(0.125e-15)
    assert found["b_x"] == pytest.approx(0.25e-15)
    assert found["c_r"] == pytest.approx((2 + 3 + 1 + 0.25 + 0.0625) * 1e-15)
    assert found["c_p"] == pytest.approx((2 + 4 + 0.5 + 0.25 + 0.125) * 1e-15)
    assert (found["n_s"], found["n_f"]) == (2, 4)


@pytest.mark.parametrize("text, value", [("5.88382e-15", 5.88382e-15), ("2.5f", 2.5e-15), ("0.3p", 0.3e-12),
                                         ("1.2meg", 1.2e6), ("4fF", 4e-15), ("-1m", -1e-3)])
def test_numbers(text, value):
    assert couplings.number(text) == pytest.approx(value)


@pytest.mark.parametrize("case, words", [
    ("missing_port.spice", "has no port X"),
    ("bad_value.spice", "unparsed capacitance"),
    ("unknown_line.spice", "unparsed line 'L1 B VSS 1n'"),
    ("wire_resistor.spice", "wire resistor"),
    ("no_cs.spice", "no MIM unit with its top plate on B and bottom plate on A"),
    ("stray_unit.spice", "none of C_s, C_f or a dummy"),
    ("no_subckt.spice", "holds no subcircuit cap_array"),
    ("no_wiring_on_a.spice", "no wiring capacitance on net A"),
    ("binary.spice", "is not text"),
    ("missing.spice", "no extracted netlist"),
])
def test_bad_netlist_fails(case, words):
    with pytest.raises(couplings.Unread, match=words.replace("(", r"\(")):
        couplings.couplings(CASES / case)


# ------------------------------------------------------------------
# The drawn array, extracted by signoff
# ------------------------------------------------------------------

CONFIG = """\
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[library]
layout = "layout/{cell}.mag"
mag_path = ["layout"]
schematic = "netlist/{cell}.spice"

[[cell]]
name = "cap_array"
ports = "A B X MEM VSS"
"""


# The default point's array in a project of its own, so that the extraction lands in its own build/.
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    root = tmp_path_factory.mktemp("extract")
    design = {"point": "test", "integrator": caps.size(specs.load(ROOT / "specs/neuron.toml"))}
    array = cap_array.build(design, root / "layout")
    (root / "netlist").mkdir()
    (root / "netlist/cap_array.spice").write_text(netlist.cap_array(design))
    (root / "signoff").mkdir()
    (root / "signoff/extract.toml").write_text(CONFIG)
    done = subprocess.run(["signoff", "extract", "signoff/extract.toml", "cap_array"], cwd=root,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    return couplings.couplings(root / "build/extracted/cap_array.spice"), array.unit


def test_extracted_counts(extracted):
    found, _ = extracted
    assert (found["n_s"], found["n_f"]) == (2, 20)


# A to B of one C_s unit from the kit's values: the top plate's metal4 over the bottom plate's metal3 (4.86 um
# square and the stub's 0.4 x 0.395 um, 23.78 um2 at 84.03 aF/um2, 1.998 fF), the sidewall from the top plate to
# the bottom plate's metal4 contact strip 1.355 um away (4.86 um at 94.0/(1.355 + 0.57) aF/um, 0.237 fF), and
# each metal4 edge's fringe onto the metal3 beyond it (19.83 um at 70.52 aF/um, 1.398 fF). The area and
# sidewall alone (2.24 fF) are the least it can be, and with every edge's whole fringe (3.63 fF) the most,
# because the plate's metal3 runs on only 0.395 um past three of the edges. Twice or half the extracted value
# falls outside that range.
def test_a_to_b_against_estimate(extracted):
    found, unit = extracted
    top, box, strip = unit.top, unit.box, unit.bottom
    width, height = top[2] - top[0], top[3] - top[1]
    margin = box[3] - top[3]
    area = width * height + cap_array.TRACK * margin
    edges = 2 * (width + height) - cap_array.TRACK + 2 * margin
    sidewall = M4_SIDEWALL / (strip[0] - top[2] + M4_OFFSET) * height
    least = (M4_OVER_M3 * area + sidewall) * 1e-18
    most = least + M4_FRINGE_M3 * edges * 1e-18
    per_unit = found["a_b"] / found["n_s"]
    print(f"A to B a C_s unit: {per_unit * 1e15:.3f} fF extracted, {least * 1e15:.3f} to {most * 1e15:.3f} fF "
          "estimated")
    assert least * 1e15 == pytest.approx(2.24, abs=0.01) and most * 1e15 == pytest.approx(3.63, abs=0.01)
    assert least <= per_unit <= most
    assert least <= found["x_mem"] / found["n_f"] <= most


# DR-5: with the plate nets shielded, the couplings that add to C_s (A to B) and to C_f (X to MEM, and B to MEM
# through S2) move the weight n_s/n_f by under 0.5 %, a quarter of the weight row's 2 %. Unshielded plate nets
# moved it by 2 to 3 % in the design review.
def test_couplings_move_the_weight_little(extracted):
    found, _ = extracted
    unit = caps.unit_capacitance(5.25)
    c_s, c_f = found["n_s"] * unit, found["n_f"] * unit
    moved = (c_s + found["a_b"]) / (c_f + found["x_mem"] + found["b_mem"]) / (c_s / c_f) - 1
    print(f"the extracted couplings move the weight by {100 * moved:+.3f} %")
    assert abs(moved) < 0.005
