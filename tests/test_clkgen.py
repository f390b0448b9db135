# ------------------------------------------------------------------
# test_clkgen.py: clock generator sizing, netlist and transients
# ------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from ulucap import benches, ngspice
from ulucap.benches import clock as clock_bench
from ulucap import spec as specs
from ulucap.errors import BadInput
from ulucap.kit import sky130
from ulucap.sizing import clkgen
from ulucap.sizing.ota import Tables

ROOT   = Path(__file__).resolve().parents[1]
FAULT  = ROOT / "tests/faults/no_overlap.patch"
# The transients run at 2 MHz to halve their length; every delay read is under a tenth of the half-period.
DESIGN = {"vdd": 3.3, "vcm": 1.2, "ibias": 1e-6, "spec": {"fclk": 2e6, "vth": 2.2}}

# the default point's switches (design.json integrator.switches)
SWITCHES = {"S1": {"wn": 1.5, "wp": 1.5, "l": 0.5}, "S2": {"wn": 0.6, "wp": 1.5, "l": 0.5},
            "S3": {"wn": 0.6, "wp": 1.5, "l": 0.5}, "S4": {"wn": 0.6, "wp": 0.6, "l": 0.5},
            "SR": {"wn": 0.6, "wp": 1.5, "l": 0.5}}

# Simulated against predicted within 40 % fails a factor of 2 either way.
PREDICTION_REL = 0.4
LEAKAGE        = 5e-9    # A, static current in either state
OVERLAP_FAULT  = 1.0     # ns, least overlap without the delay


@pytest.fixture(scope="module")
def default():
    return specs.load(ROOT / "specs/neuron.toml")


@pytest.fixture(scope="module")
def part(default, full_tables):
    tables = Tables(full_tables)
    return clkgen.size(default, tables, clkgen.switch_loads(SWITCHES, tables))


# ------------------------------------------------------------------
# the cell in a wrapper named lif_neuron, with its loads
# ------------------------------------------------------------------

def wrapper(part, folder, templates=None):
    loads = "\n".join(f"C{name} {name.lower()} vss {value:.4g}" for name, value in part["loads"].items())
    text = (clkgen.netlist(part, "clkgen_case", templates) + "\n"
            ".subckt lif_neuron vdd vss vddd clk rst vin vcm vth ibias spike\n"
            "Eck ck vss clk vss {vdd/vddd}\n"
            "Rbias ibias vss 1k\nRspike spike vss 1k\n"
            "Xclk vdd vss ck p1 p1b p1e p1eb p2 p2b clkgen\n" + loads + "\n.ends lif_neuron\n")
    path = folder / "wrapper.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def bench(part, folder, corner, templates=None):
    context = clock_bench.context(DESIGN, netlists=[wrapper(part, folder, templates)], model_lib="kit",
                                  corner=corner)
    return ngspice.values(ngspice.run(benches.render("clock", context), folder / "run", sky130.spiceinit_lines()))


# ------------------------------------------------------------------
# sizing
# ------------------------------------------------------------------

def test_sizing_meets_its_targets_at_every_corner(part):
    for corner, figures in part["predictions"].items():
        assert figures["gap_ns"] >= 1e9 * clkgen.GAP_MIN, corner
        assert figures["lead_ns"] >= 1e9 * clkgen.LEAD_MIN, corner
        assert figures["overlap_without_delay_ns"] >= OVERLAP_FAULT, corner
    assert part["rise_p1"]["stages"] % 2 == 0 and part["rise_p2"]["stages"] % 2 == 0
    assert len(clkgen.report(part)) == 4


def test_current_is_c_v_f_of_the_switched_nodes(part, default):
    found = clkgen.current(part, default)
    assert found["vddd"] == 0.0
    assert found["vdd"] == pytest.approx(part["switched_c"] * default.vdd * default.fclk)
    assert sum(part["loads"].values()) < part["switched_c"]


@pytest.mark.parametrize("loads, message", [
    ({"P1": 1e-14}, "must name exactly"),
    ({name: 1e-14 for name in clkgen.OUTPUTS} | {"P2": -1e-15}, "from 0 F to 10 pF"),
    ({name: 1e-14 for name in clkgen.OUTPUTS} | {"P2": "12 fF"}, "from 0 F to 10 pF"),
])
def test_garbled_loads_fail(default, full_tables, loads, message):
    with pytest.raises(BadInput, match=message):
        clkgen.size(default, full_tables, loads)


def test_switches_without_a_size_fail(full_tables):
    with pytest.raises(BadInput, match="S1 to S4"):
        clkgen.switch_loads({"S1": SWITCHES["S1"]}, full_tables)


def test_netlist_holds_only_kit_devices_on_their_bulks(part):
    text = clkgen.netlist(part, "clkgen_case")
    assert text.startswith("* clkgen: ") and "do not edit" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert devices
    for words in devices:
        kind = words[5]
        assert kind in (sky130.NFET, sky130.PFET), words
        assert words[4] == ("VSS" if kind == sky130.NFET else "VDD"), words
        sizes = dict(word.split("=") for word in words[6:])
        assert float(sizes["w"]) >= sky130.W_MIN and float(sizes["l"]) >= sky130.L_MIN, words


# ------------------------------------------------------------------
# transients against the prediction
# ------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss_lv", "ff_hv"])
def test_gap_and_lead_against_the_prediction(tmp_path, part, corner):
    figures = bench(part, tmp_path, corner)
    predicted = part["predictions"][corner]
    assert figures["gap_ns"] >= 1e9 * clkgen.GAP_MIN
    assert figures["lead_ns"] >= 1e9 * clkgen.LEAD_MIN
    assert figures["gap_ns"] == pytest.approx(predicted["gap_ns"], rel=PREDICTION_REL)
    assert figures["lead_ns"] == pytest.approx(predicted["lead_ns"], rel=PREDICTION_REL)
    assert figures["p1_high_ns"] > 200 and figures["p2_high_ns"] > 200
    assert figures["skew_ns"] < figures["gap_ns"] / 4


def test_no_static_current(tmp_path, part):
    path = wrapper(part, tmp_path, None)
    deck = "\n".join([
        "clkgen static current in both states",
        f".lib {sky130.model_lib()} tt",
        f".include {path}",
        ".param vdd=3.3 vddd=1.8",
        "Vdd vdd 0 {vdd}", "Vddd vddd 0 {vddd}", "Vss vss 0 0",
        "Vclk clk 0 0", "Vrst rst 0 0", "Vin vin 0 1.2", "Vcm vcm 0 1.2", "Vth vth 0 2.2",
        "Ibias vdd ibias dc 0",
        "xdut vdd vss vddd clk rst vin vcm vth ibias spike lif_neuron",
        ".control", "op", "let low_a = -i(vdd)", 'echo "low_a = $&low_a"',
        "alter vclk dc=1.8", "op", "let high_a = -i(vdd)", 'echo "high_a = $&high_a"', ".endc", ".end", ""])
    figures = ngspice.values(ngspice.run(deck, tmp_path / "static", sky130.spiceinit_lines()))
    assert abs(figures["low_a"]) < LEAKAGE
    assert abs(figures["high_a"]) < LEAKAGE


# ------------------------------------------------------------------
# the fault no_overlap on a copy of the template
# ------------------------------------------------------------------

def test_fault_applies_to_the_work_tree():
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(FAULT)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("corner", list(sky130.CORNERS))
def test_fault_makes_the_phases_overlap(tmp_path, part, corner):
    copy = tmp_path / "copy"
    (copy / "ulucap/templates/cells").mkdir(parents=True)
    shutil.copy(ROOT / "ulucap/templates/cells/clkgen.spice.j2", copy / "ulucap/templates/cells/")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = bench(part, tmp_path, corner, templates=copy / "ulucap/templates")
    assert figures["overlap_ns"] >= OVERLAP_FAULT
