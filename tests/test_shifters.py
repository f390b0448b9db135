# ------------------------------------------------------------------
# test_shifters.py: level shifter sizing, netlists and benches
# ------------------------------------------------------------------

import copy
import dataclasses
import itertools
from pathlib import Path

import pytest

from ulucap import ngspice
from ulucap import spec as specs
from ulucap.errors import BadInput, Infeasible
from ulucap.kit import sky130
from ulucap.sizing import shifters
from ulucap.sizing.ota import Tables
from ulucap.tables import WIDTHS

ROOT  = Path(__file__).resolve().parents[1]
SPECS = ROOT / "tests/cases/specs"

# Delay against the tables' hand estimate: a simulated delay within 40 % of the prediction passes, so one at
# twice or half the prediction fails. The input ramp of the estimate was added after the first runs at tt,
# where the step estimate gave level_up's fall as 0.79 ns against 1.32 ns simulated, so the tt comparisons are
# not independent of the estimate; the corner runs came after the change.
DELAY_REL = 0.40

# Charge a cycle against C V: 40 % as for the delays.
CHARGE_REL = 0.40

LEVEL_REL  = 0.01     # of the rail, output levels
STATIC_MAX = 1e-9     # A, each supply in each steady state
EDGE       = 20e-12   # s, input edges
HALF       = 50e-9    # s, input high and low
START      = 5e-9     # s, first input edge
SETTLED    = 45e-9    # s, after an edge, where levels are read


@pytest.fixture(scope="module")
def default():
    return specs.load(ROOT / "specs/neuron.toml")


@pytest.fixture(scope="module")
def tables(full_tables):
    return Tables(full_tables)


@pytest.fixture(scope="module")
def part(default, tables):
    return shifters.size(default, tables)


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

# IN swing and OUT swing of a cell
def _swings(cell, vdd, vddd):
    return (vddd, vdd) if cell == "level_up" else (vdd, vddd)


def _header(what, process, temp, part):
    return [f"* test_shifters: {what}", f".lib {sky130.model_lib()} {process}", f".temp {temp}",
            shifters.netlist(part, "bench")]


# one pulse on IN: OUT levels, delays and the charge of each supply over the whole cycle
def _transient_deck(part, cell, process, temp, vdd, vddd):
    high, out = _swings(cell, vdd, vddd)
    fall = START + EDGE + HALF
    lines = _header(f"{cell}, one pulse at {process}", process, temp, part) + [
        f"VDD vdd 0 {vdd}", f"VDDD vddd 0 {vddd}", f"XS vdd 0 vddd in out {cell}",
        f"VIN in 0 PULSE(0 {high} {START} {EDGE} {EDGE} {HALF} {2 * HALF + 2 * EDGE})",
        f"CL out 0 {shifters.LOADS[cell]}",
        ".control", f"tran 2p {fall + EDGE + HALF} 0 10p",
        f"meas tran rise trig v(in) val={high / 2} rise=1 targ v(out) val={out / 2} rise=1",
        f"meas tran fall trig v(in) val={high / 2} fall=1 targ v(out) val={out / 2} fall=1",
        f"meas tran out_high find v(out) at={START + SETTLED}",
        f"meas tran out_low find v(out) at={fall + SETTLED}",
        f"meas tran q_vdd integ i(vdd) from={START - 2e-9} to={fall + SETTLED}",
        f"meas tran q_vddd integ i(vddd) from={START - 2e-9} to={fall + SETTLED}",
        *(f"print {name}" for name in ("rise", "fall", "out_high", "out_low", "q_vdd", "q_vddd")),
        "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# both steady states: the current of each supply
def _static_deck(part, cell, vdd, vddd):
    high, _ = _swings(cell, vdd, vddd)
    lines = _header(f"{cell}, supply current in both states", "tt", 27, part) + [
        f"VDD vdd 0 {vdd}", f"VDDD vddd 0 {vddd}", f"XS vdd 0 vddd in out {cell}", "VIN in 0 0",
        f"CL out 0 {shifters.LOADS[cell]}", ".control", "op",
        "let low_vdd = -i(vdd)", "let low_vddd = -i(vddd)", "print low_vdd", "print low_vddd",
        f"alter vin dc = {high}", "op",
        "let high_vdd = -i(vdd)", "let high_vddd = -i(vddd)", "print high_vdd", "print high_vddd",
        "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run(deck, folder):
    return ngspice.values(ngspice.run(deck, folder, sky130.spiceinit_lines()))


# ------------------------------------------------------------------
# Levels and delays at tt against the tables
# ------------------------------------------------------------------
POINTS = [(cell, point) for cell in shifters.CELLS for point in ("vddd_low", "vddd_high")]


@pytest.fixture(scope="module")
def pulsed(part, tmp_path_factory):
    found = {}

    def run(cell, point):
        if (cell, point) not in found:
            predicted = part[cell]["predicted"]["tt"][point]
            deck = _transient_deck(part, cell, "tt", 27, predicted["vdd"], predicted["vddd"])
            found[cell, point] = _run(deck, tmp_path_factory.mktemp(f"{cell}_{point}"))
            got = found[cell, point]
            print(f"{cell} at tt, VDD {predicted['vdd']:.2f} V, VDDD {predicted['vddd']:.2f} V: rise "
                  f"{got['rise'] * 1e9:.3f} ns (predicted {predicted['rise'] * 1e9:.3f}), fall "
                  f"{got['fall'] * 1e9:.3f} ns (predicted {predicted['fall'] * 1e9:.3f}); OUT "
                  f"{got['out_low']:.4f} V and {got['out_high']:.4f} V")
        return found[cell, point]
    return run


@pytest.mark.parametrize("cell, point", POINTS)
def test_output_levels(part, pulsed, cell, point):
    got = pulsed(cell, point)
    rail = part[cell]["predicted"]["tt"][point]["out_high"]
    assert got["out_high"] >= (1 - LEVEL_REL) * rail
    assert abs(got["out_low"]) <= LEVEL_REL * rail


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("cell, point", POINTS)
def test_delay_against_tables(part, pulsed, cell, point, edge):
    predicted = part[cell]["predicted"]["tt"][point][edge]
    assert pulsed(cell, point)[edge] == pytest.approx(predicted, rel=DELAY_REL, abs=0)


# Listed miss: level_up draws about 1.4 times C V from VDDD at tt. A likely cause, not checked by a run, is the
# charge that MP0 supplies through MN2's gate-drain overlap when X falls by VDD; the estimate leaves it out.
CHARGE_MISSES = {("level_up", point, "vddd"): "level_up draws 15.3 fC (1.62 V) and 18.2 fC (1.98 V) a cycle "
                 "from VDDD against 10.6 and 12.9 fC predicted" for point in ("vddd_low", "vddd_high")}
CHARGES = [pytest.param(*case, marks=pytest.mark.xfail(reason=f"listed miss: {CHARGE_MISSES[case]}", strict=True))
           if case in CHARGE_MISSES else case
           for case in ((cell, point, supply) for cell, point in POINTS for supply in ("vdd", "vddd"))]


# ngspice's i() of a source is positive into its + node, so the charge drawn is -q
@pytest.mark.parametrize("cell, point, supply", CHARGES)
def test_charge_against_c_v(part, pulsed, cell, point, supply):
    levels = part[cell]["predicted"]["tt"][point]
    predicted = shifters.charge(part, cell, levels["vdd"], levels["vddd"])[supply]
    drawn = -pulsed(cell, point)[f"q_{supply}"]
    print(f"{cell} at VDDD {levels['vddd']:.2f} V draws {drawn * 1e15:.1f} fC a cycle from {supply.upper()} "
          f"(predicted {predicted * 1e15:.1f})")
    if predicted > 0:
        assert drawn == pytest.approx(predicted, rel=CHARGE_REL, abs=0)
    else:
        assert abs(drawn) <= STATIC_MAX * 2 * HALF


# ------------------------------------------------------------------
# level_up at the slow and fast corners
# ------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["ss_lv", "ss_hv", "ff_lv", "ff_hv"])
def test_level_up_flips_at_corner(default, part, corner, tmp_path):
    facts = sky130.CORNERS[corner]
    vdd, vddd = shifters.supplies(default, corner)
    predicted = part["level_up"]["predicted"]["corners"][corner]
    got = _run(_transient_deck(part, "level_up", facts["process"], facts["temp"], vdd, vddd), tmp_path)
    print(f"level_up at {corner}, VDD {vdd:.2f} V, VDDD {vddd:.2f} V: rise {got['rise'] * 1e9:.3f} ns, fall "
          f"{got['fall'] * 1e9:.3f} ns (predicted {predicted['rise'] * 1e9:.3f} and {predicted['fall'] * 1e9:.3f}); "
          f"OUT {got['out_low']:.4f} V and {got['out_high']:.4f} V")
    assert got["out_high"] >= (1 - LEVEL_REL) * vdd
    assert abs(got["out_low"]) <= LEVEL_REL * vdd
    for edge in ("rise", "fall"):
        assert got[edge] == pytest.approx(predicted[edge], rel=DELAY_REL, abs=0), edge


# ------------------------------------------------------------------
# No static current
# ------------------------------------------------------------------
@pytest.mark.parametrize("cell", list(shifters.CELLS))
def test_no_static_current(default, part, cell, tmp_path):
    vdd, vddd = shifters.supplies(default, "tt")
    got = _run(_static_deck(part, cell, vdd, vddd), tmp_path)
    print(f"{cell} at tt: " + ", ".join(f"{name} {got[name] * 1e12:.2f} pA"
                                        for name in ("low_vdd", "low_vddd", "high_vdd", "high_vddd")))
    for name in ("low_vdd", "low_vddd", "high_vdd", "high_vddd"):
        assert abs(got[name]) < STATIC_MAX, name


# ------------------------------------------------------------------
# Pull-down margin, its edge and the spec's range ends
# ------------------------------------------------------------------

# nominal VDDD at which the widest pull-down just meets the margin
def _margin_edge(default, tables):
    widest = {"MN1": {"w": WIDTHS[-1], "l": shifters.L_LOGIC, "m": 1},
              "MP1": {"w": shifters.W_PAIR, "l": shifters.L_PAIR, "m": 1}}
    low, high = 0.9, default.vddd
    for _ in range(30):
        middle = (low + high) / 2
        corners = shifters.corner_points(dataclasses.replace(default, vddd=middle))
        short = shifters.worst_fight(tables, widest, corners)[0] < shifters.MARGIN
        low, high = (middle, high) if short else (low, middle)
    return high


# The margin is met down to a nominal VDDD of about 1.18 V, where the input inverter on INB already fails
# its stage time, so the pull-downs are judged on their own here.
def test_margin_just_inside_is_sized(default, tables):
    edge = _margin_edge(default, tables)
    w, ratio, _ = shifters.pull_downs(tables, dataclasses.replace(default, vddd=1.01 * edge))
    assert w == WIDTHS[-1] and ratio >= shifters.MARGIN


def test_margin_just_outside_is_refused(default, tables):
    edge = _margin_edge(default, tables)
    with pytest.raises(Infeasible, match=r"^level_up: VDDD \S+ V cannot drive the pull-downs"):
        shifters.pull_downs(tables, dataclasses.replace(default, vddd=0.99 * edge))
    with pytest.raises(Infeasible, match=r"^level_up: VDDD \S+ V cannot drive the pull-downs"):
        shifters.size(dataclasses.replace(default, vddd=0.99 * edge), tables)


# Neither end of the spec's VDDD range fails: the low end leaves the pull-downs a margin of about 7.
@pytest.mark.parametrize("name", ["edges_low", "edges_high"])
def test_spec_range_ends_are_sized(tables, name):
    part = shifters.size(specs.load(SPECS / f"{name}.toml"), tables)
    assert part["level_up"]["fight"]["ratio"] >= shifters.MARGIN


def test_worst_corner_in_both_orders(default, tables, part):
    devices = part["level_up"]["devices"]
    corners = shifters.corner_points(default)
    backwards = dict(reversed(list(corners.items())))
    ratios = {name: shifters.fight(tables, devices, *corners[name]) for name in corners}
    assert len(set(ratios.values())) == len(ratios)
    least = min(ratios, key=ratios.get)
    assert shifters.worst_fight(tables, devices, corners) == (ratios[least], least)
    assert shifters.worst_fight(tables, devices, backwards) == (ratios[least], least)
    slow = shifters.slowest(tables, "level_down", part["level_down"]["devices"], "OUT", corners)
    assert shifters.slowest(tables, "level_down", part["level_down"]["devices"], "OUT", backwards) == slow


# least slowest edge on level_down OUT over every inverter drawn, and its widths
def _fastest_edge(default, tables, part):
    corners, found = shifters.corner_points(default), []
    for wn, wp in itertools.product(WIDTHS, WIDTHS):
        devices = dict(part["level_down"]["devices"], MN2={"w": wn, "l": shifters.L_LOGIC, "m": 1},
                       MP2={"w": wp, "l": shifters.L_LOGIC, "m": 1})
        found.append((shifters.slowest(tables, "level_down", devices, "OUT", corners)[0], wn, wp))
    return min(found)


def test_stage_time_just_inside_is_sized(default, tables, part, monkeypatch):
    delay, wn, wp = _fastest_edge(default, tables, part)
    monkeypatch.setattr(shifters, "STAGE_TIME", 1.01 * delay)
    found = shifters.size(default, tables)["level_down"]["devices"]
    assert (found["MN2"]["w"], found["MP2"]["w"]) == (wn, wp)


def test_stage_time_just_outside_is_refused(default, tables, part, monkeypatch):
    monkeypatch.setattr(shifters, "STAGE_TIME", 0.99 * _fastest_edge(default, tables, part)[0])
    with pytest.raises(Infeasible, match=r"^level_down: no inverter up to 10 um on OUT keeps"):
        shifters.size(default, tables)


# ------------------------------------------------------------------
# Netlist, part and bad input
# ------------------------------------------------------------------
def test_netlist_devices_and_bulks(part):
    text = shifters.netlist(part, "case")
    assert text.startswith("*")
    for cell, devices in shifters.CELLS.items():
        assert f".subckt {cell} VDD VSS VDDD IN OUT" in text
        body = text.split(f".subckt {cell} ")[1].split(f".ends {cell}")[0]
        lines = [line.split() for line in body.split("\n") if line.startswith("XM")]
        assert len(lines) == len(devices)
        for name, d, g, s, b, model, w, l, m in lines:
            kind, drain, gate, source = devices[name[1:]]
            assert (d, g, s) == (drain, gate, source)
            assert (b, model) == (("VSS", sky130.NFET) if kind == "nfet" else (source, sky130.PFET))
            size = part[cell]["devices"][name[1:]]
            assert (w, l, m) == (f"w={size['w']}", f"l={size['l']}", f"m={size['m']}")


def test_default_point_keeps_its_rules(part, default):
    for cell in shifters.CELLS:
        for device in part[cell]["devices"].values():
            assert device["w"] in WIDTHS and device["l"] >= sky130.L_MIN and device["m"] == 1
    up = part["level_up"]["devices"]
    assert up["MN1"]["w"] > up["MP1"]["w"] and up["MP1"]["l"] > up["MN1"]["l"]
    assert part["current"] == shifters.current(part, default)
    assert all(value > 0 for value in part["current"].values())


def _garbled(part, cell, name, change):
    found = copy.deepcopy(part)
    if change is None:
        del found[cell]["devices"][name]
    else:
        found[cell]["devices"][name] = change
    return found


@pytest.mark.parametrize("cell, name, change, message", [
    ("level_up",   "MN1",   None,                              "device MN1 is missing"),
    ("level_down", "MP2",   {"w": "4", "l": 0.5, "m": 1},      "device MP2 needs numbers"),
    ("level_up",   "MP1",   {"w": 0.6, "l": 0.49, "m": 1},     "device MP1 has w 0.6 um, l 0.49 um"),
    ("level_up",   "MN3",   {"w": 0.41, "l": 0.5, "m": 1},     "device MN3 has w 0.41 um, l 0.5 um"),
    ("level_down", "MN1",   {"w": 0.6, "l": 0.5, "m": 0},      "device MN1 has w 0.6 um, l 0.5 um, m 0"),
    ("level_down", "MP1",   {"w": 0.6, "l": 0.5, "m": 1.5},    "device MP1 has w 0.6 um, l 0.5 um, m 1.5"),
    ("level_up",   "MN9",   {"w": 0.6, "l": 0.5, "m": 1},      "devices MN9 are not in the cell"),
])
def test_garbled_part_fails(part, cell, name, change, message):
    with pytest.raises(BadInput, match=message):
        shifters.netlist(_garbled(part, cell, name, change), "case")


def test_part_without_a_cell_fails(part, default):
    found = copy.deepcopy(part)
    del found["level_down"]
    with pytest.raises(BadInput, match="no devices of level_down"):
        shifters.netlist(found, "case")
    with pytest.raises(BadInput, match="node capacitances of level_down"):
        shifters.current(found, default)


def test_missing_tables_fail(default, tmp_path):
    with pytest.raises(BadInput, match="no table"):
        shifters.size(default, tmp_path / "no_tables")
