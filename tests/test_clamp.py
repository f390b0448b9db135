# ------------------------------------------------------------------
# test_clamp.py: lower-limit clamp, its sizing and its bench
# ------------------------------------------------------------------

import copy
import dataclasses
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ulucap import benches, ngspice, netlist
from ulucap.benches import lower_limit as bench
from ulucap import spec as specs
from ulucap.errors import BadInput, Infeasible, UlucapError
from ulucap.kit import sky130
from ulucap.sizing import clamp

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests/cases/clamp"
DESIGN  = json.loads((CASES / "design.json").read_text())
PART    = json.loads((CASES / "clamp_part.json").read_text())
OPTIONS = "reltol=1e-5 trtol=1"    # the neuron decks' options


@pytest.fixture(scope="module")
def default():
    return specs.load(ROOT / "specs/neuron.toml")


def run(folder, netlists, found=None, model_lib=None, **changes):
    plan = dict(bench.context(found or DESIGN, netlists, model_lib=model_lib), **changes)
    return bench.read(ngspice.values(ngspice.run(benches.render(bench.NAME, plan), folder,
                                                 sky130.spiceinit_lines())))


# ------------------------------------------------------------------
# the bench's method on macromodels
# ------------------------------------------------------------------

# a conductance of 1 mS below 0.8 V: MEM stands at the limit and X at VCM
def test_hard_limit_holds_mem_and_x(tmp_path):
    figures = run(tmp_path, [CASES / "hard_clamp.spice"])
    assert figures["model_steps"] == 5
    assert figures["floor_v"] == pytest.approx(0.8, abs=1e-3)
    assert figures["x_dev_mv"] < 0.1
    assert 0.7 < figures["least_v"] <= figures["floor_v"]


# At the bench's reltol 1e-5 the first weak transfer pulls X and MEM down by about 4 mV before the OTA answers,
# the limit conducts under 0.8 V, and the first step rises 1.64 mV. The 5 read at ngspice's default reltol
# came from a floor 0.47 mV high.
@pytest.mark.xfail(reason="the hard limit reads rise_steps 4: its current in the first weak transfer adds "
                          "0.5 mV to the first step", strict=True)
def test_hard_limit_rise_reads_the_model(tmp_path):
    figures = run(tmp_path, [CASES / "hard_clamp.spice"])
    assert figures["rise_steps"] == figures["model_steps"] == 5


# no limit, the output stopped at 0 V: X ends 458 mV above VCM and MEM does not rise within the run
def test_no_limit_reads_far_more(tmp_path):
    figures = run(tmp_path, [CASES / "no_limit.spice"])
    assert 0.5 * (1 - (1.1 / 1.21) ** 26) == pytest.approx(0.458, abs=5e-4)
    assert figures["x_dev_mv"] == pytest.approx(458.0, abs=2.0)
    assert figures["floor_v"] == pytest.approx(0.0, abs=5e-3)
    assert figures["rise_steps"] == 1000


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_bad_macromodel_fails(tmp_path, case):
    assert (CASES / f"{case}.spice").exists() == (case == "garbled")
    with pytest.raises(UlucapError):
        run(tmp_path, [CASES / f"{case}.spice"])


# a deck that prints no rise_steps
def test_missing_print_fails(tmp_path):
    deck = benches.render(bench.NAME, bench.context(DESIGN, [CASES / "hard_clamp.spice"], model_lib=None))
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith('echo "rise_steps'))
    values = ngspice.values(ngspice.run(deck, tmp_path, sky130.spiceinit_lines()))
    assert "floor_v" in values
    with pytest.raises(UlucapError, match="rise_steps"):
        bench.read(values)


GOOD = {"floor_v": 0.8, "rise_steps": 5.0, "model_steps": 5.0, "x_dev_mv": 0.3, "least_v": 0.77}


@pytest.mark.parametrize("figure", bench.FIGURES)
def test_each_missing_figure_fails(figure):
    assert bench.read(GOOD) == GOOD
    with pytest.raises(UlucapError, match=figure):
        bench.read({name: value for name, value in GOOD.items() if name != figure})


@pytest.mark.parametrize("figure, value", [("rise_steps", 2.5), ("rise_steps", 0.0), ("model_steps", -5.0),
                                           ("x_dev_mv", -0.1)])
def test_garbled_figure_fails(figure, value):
    with pytest.raises(UlucapError, match=figure):
        bench.read(dict(GOOD, **{figure: value}))


# ------------------------------------------------------------------
# the bench's plan and deck
# ------------------------------------------------------------------

def test_model_steps():
    assert bench.model_steps(0.1) == 5
    assert bench.model_steps(0.05) == 10
    assert bench.model_steps(0.1, weak_input=10e-3) == 5


@pytest.mark.parametrize("key, value, refused", [
    ("inhibit_steps", 49, True),
    ("inhibit_steps", 50, False),
    ("excite_steps", 9, True),      # 9 x 1.1 mV, less than twice the 5 mV rise
    ("excite_steps", 10, False),
])
def test_deck_limits(key, value, refused):
    plan = dict(bench.context(DESIGN, [CASES / "hard_clamp.spice"], model_lib=None), **{key: value})
    if refused:
        with pytest.raises(UlucapError, match="bench lower_limit"):
            benches.render(bench.NAME, plan)
    else:
        assert benches.render(bench.NAME, plan).splitlines()[-1] == ".end"


# every key of the context is read by the deck of one device under test or the other
def test_missing_context_key_fails():
    plans = [bench.context(DESIGN, [CASES / "hard_clamp.spice"], dut=dut, model_lib="models/kit.lib")
             for dut in bench.DUTS]
    for key in set().union(*plans):
        failed = 0
        for plan in plans:
            try:
                benches.render(bench.NAME, {other: value for other, value in plan.items() if other != key})
            except UlucapError as error:
                assert key in str(error)
                failed += 1
        assert failed, key


@pytest.mark.parametrize("keys", [("vdd",), ("vcm",), ("ibias",), ("c_load",), ("spec", "fclk"), ("spec", "vth"),
                                  ("spec", "input_max"), ("integrator", "weight_design"), ("integrator",)])
def test_missing_design_key_is_refused(keys):
    found = copy.deepcopy(DESIGN)
    holder = found
    for key in keys[:-1]:
        holder = holder[key]
    del holder[keys[-1]]
    with pytest.raises(UlucapError, match=r"design\.json has no " + r"\.".join(keys)):
        bench.context(found, [CASES / "hard_clamp.spice"], model_lib=None)


@pytest.mark.parametrize("keys, value", [(("spec", "vth"), 1.2), (("spec", "input_max"), 1.2), (("vcm",), "1.2"),
                                         (("c_load",), -1e-15)])
def test_bad_design_value_is_refused(keys, value):
    found = copy.deepcopy(DESIGN)
    holder = found
    for key in keys[:-1]:
        holder = holder[key]
    holder[keys[-1]] = value
    with pytest.raises(UlucapError, match=".".join(keys)):
        bench.context(found, [CASES / "hard_clamp.spice"], model_lib=None)


@pytest.mark.parametrize("options, match", [({"dut": "nothing"}, "nothing"), ({"corner": "nokit"}, "nokit")])
def test_unknown_dut_or_corner_is_refused(options, match):
    with pytest.raises(UlucapError, match=match):
        bench.context(DESIGN, [CASES / "hard_clamp.spice"], model_lib=None, **options)


def test_deck_lines():
    lines = benches.render(bench.NAME, bench.context(DESIGN, [CASES / "hard_clamp.spice"], model_lib=None)).splitlines()
    assert lines[0].startswith("lower_limit: ")
    assert lines[-1] == ".end"
    assert lines.index(".param vdd=3.3") < lines.index("Vdd vdd 0 {vdd}")
    assert "xdut vdd vss vin vcm mem ibias p1 p1b p1e p1eb p2 p2b r rb integrator" in lines
    assert "save v(mem) v(xdut.x)" in lines
    assert not any(line.startswith((".lib", ".temp")) for line in lines)
    assert [line for line in lines if line.startswith(".option")] == [".options reltol=1e-5 trtol=1"]
    clocks = [line for line in lines if line.split()[:1] in (["Vp1"], ["Vp1b"], ["Vp1e"], ["Vp1eb"], ["Vp2"], ["Vp2b"],
                                                            ["Vr"], ["Vrb"])]
    assert len(clocks) == 8 and all("{vdd}" in line for line in clocks)


def test_neuron_deck_lines():
    plan = bench.context(DESIGN, [CASES / "hard_clamp.spice"], dut="lif_neuron", model_lib=None)
    lines = benches.render(bench.NAME, plan).splitlines()
    assert "xdut vdd vss vddd clk rst vin vcm vth ibias spike lif_neuron" in lines
    assert "save v(xdut.mem) v(xdut.x)" in lines
    assert not any(line.startswith(("Vp1", "Vp2", "Vr ")) for line in lines)


def test_corner_deck_lines():
    plan = bench.context(DESIGN, [CASES / "hard_clamp.spice"], dut="lif_neuron", model_lib="models/kit.lib",
                         spice_options="reltol=1e-3", corner="ss_lv")
    lines = benches.render(bench.NAME, plan).splitlines()
    assert [line for line in lines if line.startswith((".lib", ".options", ".temp", ".param"))] == \
        [".lib models/kit.lib ss", ".options reltol=1e-3", ".options reltol=1e-5 trtol=1", ".temp 85",
         ".param vdd=2.97", ".param vddd=1.62"]


# the bench's own tolerance after the configuration's line, and the run's cost at the end of .control
def test_deck_sets_its_own_tolerance():
    plan = bench.context(DESIGN, [CASES / "hard_clamp.spice"], dut="lif_neuron", model_lib="models/kit.lib",
                         spice_options="reltol=1e-3")
    lines = benches.render(bench.NAME, plan).splitlines()
    own = ".options reltol=1e-5 trtol=1"
    assert lines.index(".options reltol=1e-3") < lines.index(own) < lines.index(".control")
    assert lines[lines.index(".endc") - 1] == "rusage totalcputime"


# the weak steps are twice the hard limit's count
@pytest.mark.parametrize("weight, steps", [(0.1, 10), (0.05, 20)])
def test_weak_steps_follow_the_model(weight, steps):
    found = copy.deepcopy(DESIGN)
    found["integrator"]["weight_design"] = weight
    plan = bench.context(found, [CASES / "hard_clamp.spice"], model_lib=None)
    assert plan["excite_steps"] == steps == 2 * plan["model_steps"]
    assert benches.render(bench.NAME, plan).splitlines()[-1] == ".end"


# ------------------------------------------------------------------
# the sequence on the integrator's cells, with and without the clamp, at tt
# ------------------------------------------------------------------

def _cells(folder, clamped):
    folder.mkdir(parents=True, exist_ok=True)
    cells = {"ota_fc": netlist.ota_fc(DESIGN), "cap_array": netlist.cap_array(DESIGN),
             "switches": netlist.switches(DESIGN)}
    if clamped:
        cells["clamp"] = clamp.netlist(PART, DESIGN["point"])
    paths = []
    for name, text in cells.items():
        paths.append(folder / f"{name}.spice")
        paths[-1].write_text(text)
    return paths + [CASES / ("integrator_clamped.spice" if clamped else "integrator_bare.spice")]


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clamp_schematic")

    def one(clamped):
        name = "clamped" if clamped else "bare"
        plan = bench.context(DESIGN, _cells(folder / f"{name}_cells", clamped), model_lib=bench.KIT,
                             spice_options=OPTIONS)
        text = ngspice.run(benches.render(bench.NAME, plan), folder / name, sky130.spiceinit_lines())
        return name, bench.read(ngspice.values(text))

    with ThreadPoolExecutor(2) as pool:
        found = dict(pool.map(one, (True, False)))
    print(f"lower_limit at tt: {found}")
    return found


def test_clamp_keeps_x_at_vcm(schematic):
    assert schematic["clamped"]["x_dev_mv"] < 1.0


def test_clamp_floor_as_predicted(schematic):
    predicted = PART["predictions"]["tt"]
    assert schematic["clamped"]["floor_v"] == pytest.approx(predicted["limit_v"], abs=0.015)
    assert schematic["clamped"]["least_v"] >= predicted["floor_v"]


# The transistor clamp's current falls by e each V_e of about 38 mV of MEM, so after the inhibition it keeps
# returning charge for many periods: MEM rises about 37 mV in the first period whatever the input.
@pytest.mark.xfail(reason="the clamp releases MEM by its exponential law: rise_steps reads 1, the hard-limit model 5",
                   strict=True)
def test_clamp_rise_against_the_model(schematic):
    figures = schematic["clamped"]
    assert abs(figures["rise_steps"] - figures["model_steps"]) <= 1


def test_bare_integrator_reads_far_more(schematic):
    figures = schematic["bare"]
    assert figures["rise_steps"] >= 2 * figures["model_steps"]
    assert figures["x_dev_mv"] > 100
    assert figures["floor_v"] < 0.1


# ------------------------------------------------------------------
# sizing on the tables
# ------------------------------------------------------------------

def test_default_point_sizes_to_the_committed_part(default, full_tables):
    part = clamp.size(default, full_tables, DESIGN)
    for line in clamp.report(part):
        print(line)
    assert part["devices"] == PART["devices"]
    assert part["static_current"] <= clamp.CURRENT_MAX
    for corner, v in part["predictions"].items():
        assert v["floor_v"] <= v["least_v"] < v["limit_v"] < default.vcm, corner
        assert v["d_clamp_v"] <= clamp.D_CLAMP_MAX, corner


def test_low_vcm_is_refused(default, full_tables):
    with pytest.raises(Infeasible, match=r"membrane\.vcm = 0\.95 V leaves"):
        clamp.size(dataclasses.replace(default, vcm=0.95), full_tables, DESIGN)


def test_floor_out_of_reach_is_refused(default, full_tables):
    found = copy.deepcopy(DESIGN)
    for point in found["operating_points"].values():
        point["f"] += 0.3
    with pytest.raises(Infeasible, match="the OTA's floor"):
        clamp.size(default, full_tables, found)


@pytest.mark.parametrize("change, match", [
    (lambda d: d.pop("operating_points"), "operating_points"),
    (lambda d: d["operating_points"]["ff_hv"].pop("vbn"), "vbn"),
    (lambda d: d["operating_points"]["tt"].update(f="0.4"), r"operating_points\.tt\.f"),
    (lambda d: d["integrator"].update(c_s=-1e-13), "c_s"),
])
def test_garbled_design_is_refused(default, tmp_path, change, match):
    found = copy.deepcopy(DESIGN)
    change(found)
    with pytest.raises(BadInput, match=match):
        clamp.size(default, tmp_path, found)


# ------------------------------------------------------------------
# the choice, on figures given for each candidate and corner
# ------------------------------------------------------------------

CANDIDATES = [(size, sink, lower) for size in clamp.CLAMP_SIZES for sink in clamp.SINK_UNITS
              for lower in clamp.LOWER_UNITS]
FIRST, SECOND = CANDIDATES[0], CANDIDATES[-1]


def _figures(least=0.75, floor=0.70, i_off=0.2e-12, i_r=15e-9, d_clamp=0.2e-6):
    return {"i_sink": i_r, "i_r": i_r, "ncl": 1.8, "lower": 0.8, "limit": least + 0.03, "slope": 0.04,
            "least": least, "floor": floor, "i_off": i_off, "d_clamp": d_clamp}


# figures by candidate and corner; every other candidate misses the floor by 100 mV
def _given(monkeypatch, table):
    def figures(tables, candidate, spec, points, c_s, c_f, corner):
        return table.get(candidate, {}).get(corner) or _figures(least=0.6)
    monkeypatch.setattr(clamp, "corner_figures", figures)


def _everywhere(**values):
    return {corner: _figures(**values) for corner in sky130.CORNERS}


@pytest.mark.parametrize("lower, chosen", [((FIRST, SECOND), FIRST), ((SECOND, FIRST), SECOND)])
def test_least_off_current_is_chosen(default, tmp_path, monkeypatch, lower, chosen):
    _given(monkeypatch, {lower[0]: _everywhere(i_off=0.2e-12), lower[1]: _everywhere(i_off=0.3e-12)})
    part = clamp.size(default, tmp_path, DESIGN)
    assert (part["clamp"]["w"], part["clamp"]["l"]) == chosen[0]
    assert (part["sink_units"], part["lower_units"]) == chosen[1:]


@pytest.mark.parametrize("least, held", [(0.699, False), (0.701, True)])
def test_floor_just_past(default, tmp_path, monkeypatch, least, held):
    table = _everywhere()
    table["ss_lv"] = _figures(least=least)
    _given(monkeypatch, {FIRST: table})
    if held:
        assert clamp.size(default, tmp_path, DESIGN)["predictions"]["ss_lv"]["least_v"] == least
    else:
        with pytest.raises(Infeasible, match="the nearest misses by 1 mV at ss_lv"):
            clamp.size(default, tmp_path, DESIGN)


@pytest.mark.parametrize("share, held", [(1.001, False), (0.999, True)])
def test_current_just_past(default, tmp_path, monkeypatch, share, held):
    _given(monkeypatch, {FIRST: _everywhere(i_r=share * clamp.CURRENT_MAX / 2)})
    if held:
        assert clamp.size(default, tmp_path, DESIGN)["static_current"] == pytest.approx(share * clamp.CURRENT_MAX)
    else:
        with pytest.raises(Infeasible, match="no clamp within"):
            clamp.size(default, tmp_path, DESIGN)


@pytest.mark.parametrize("share, held", [(1.001, False), (0.999, True)])
def test_room_just_past(default, tmp_path, monkeypatch, share, held):
    _given(monkeypatch, {FIRST: _everywhere(d_clamp=share * clamp.D_CLAMP_MAX)})
    if held:
        assert clamp.size(default, tmp_path, DESIGN)["predictions"]["tt"]["d_clamp_v"] < clamp.D_CLAMP_MAX
    else:
        with pytest.raises(Infeasible, match=r"membrane\.vcm = 1\.2 V leaves"):
            clamp.size(default, tmp_path, DESIGN)


# the refusal names the corner of the largest change a step, in both orders
@pytest.mark.parametrize("worst", ["tt", "ff_hv"])
def test_room_names_the_worst_corner(default, tmp_path, monkeypatch, worst):
    table = _everywhere(d_clamp=0.9e-6)
    table[worst] = _figures(d_clamp=1.2e-6)
    _given(monkeypatch, {FIRST: table})
    with pytest.raises(Infeasible, match=f"at {worst}; .* 1.20 uV a step"):
        clamp.size(default, tmp_path, DESIGN)


# the refusal names the nearest miss over candidates, in both orders
@pytest.mark.parametrize("misses, nearest", [((0.690, 0.650), "10 mV"), ((0.650, 0.690), "10 mV")])
def test_nearest_miss_is_named(default, tmp_path, monkeypatch, misses, nearest):
    _given(monkeypatch, {FIRST: _everywhere(least=misses[0]), SECOND: _everywhere(least=misses[1])})
    with pytest.raises(Infeasible, match=f"the nearest misses by {nearest}"):
        clamp.size(default, tmp_path, DESIGN)


# ------------------------------------------------------------------
# device currents on a table of known law
# ------------------------------------------------------------------

class Decade:
    """A table whose current rises a decade each 100 mV of VGS, falls a decade each 300 mV of VSB, and rises or
    falls with VDS by SLOPE per volt."""

    def __init__(self, slope=0.0):
        self.grid = {"vgs": [0.0, 0.05, 0.1, 0.15, 0.2], "vds": [0.05, 0.15, 0.55, 1.05, 1.55], "vsb": [0.0, 0.3, 0.6]}
        self.widths, self.where, self.slope = (0.6, 10.0), "decade", slope

    def lookup(self, name, l, vgs, vds, vsb, w=None):
        return 1e-12 * 10 ** (vgs / 0.1 - vsb / 0.3) * (1 + self.slope * vds)


def test_current_is_read_on_its_own_law():
    # 10^0.25 x 10^-0.5 pA per um at VGS = 25 mV and VSB = 150 mV; a straight line would read 2.08 x 10^-0.5
    assert clamp.drain_current(Decade(), 2.0, 1.0, 0.025, 0.05, 0.15) == pytest.approx(
        2.0 * 1e-12 * 10 ** 0.25 * 10 ** -0.5, rel=1e-9)


@pytest.mark.parametrize("slope, at", [(0.5, 1.1), (-0.5, 0.05)])
def test_off_current_is_the_largest_over_mem(slope, at):
    # X at 0.05 V: MEM from 0.1 V to 1.15 V, VDS 0.05 V to 1.1 V
    found = clamp.off_current(Decade(slope), (1.0, 1.0), 0.15, 0.05, 1.15)
    assert found == pytest.approx(1e-12 * 10 ** (1.0 - 0.05 / 0.3) * (1 + slope * at), rel=1e-9)


# ------------------------------------------------------------------
# netlist and current
# ------------------------------------------------------------------

def test_netlist_lines():
    lines = clamp.netlist(PART, "neuron").splitlines()
    assert lines[0].startswith("* clamp: ")
    assert "* Generated by ulucap from the sized design of point neuron; do not edit." in lines
    assert ".subckt clamp VDD VSS X MEM IBIAS" in lines and lines[-1] == ".ends clamp"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == len(PART["devices"])
    assert "XMCL X ncl MEM VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=4.0 m=1" in devices
    assert all(f"{c} {PART['predictions'][c]['limit_v']:.3f} V" in lines[3] for c in sky130.CORNERS)


def test_current(default):
    assert clamp.current(PART, default) == {"vdd": PART["static_current"], "vddd": 0.0}
    for bad in ({}, {"static_current": "30n"}, {"static_current": -1e-9}, {"static_current": math.nan}):
        with pytest.raises(BadInput, match="static_current"):
            clamp.current(bad, default)
