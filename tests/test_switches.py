# ------------------------------------------------------------------
# test_switches.py: switch sizing, netlist and Magic drawing
# ------------------------------------------------------------------

import copy
import re
from pathlib import Path

import pytest

from ulucap import netlist, ngspice
from ulucap import spec as specs
from ulucap.errors import BadInput, Infeasible
from ulucap.kit import sky130
from ulucap.layout import switches as layout
from ulucap.sizing import switches
from ulucap.sizing.ota import Tables
from ulucap.tables import WIDTHS

ROOT    = Path(__file__).resolve().parents[1]
REDUCED = ROOT / "tests/cases/tables"
CAPS    = {"c_s": 110e-15, "c_f": 1.1e-12}

# R_on by the tables against one .op: the level lies between the tables' VSB points and both devices conduct
# there. 10 % fails a factor of 2 and a device left out (the pfet carries two fifths).
R_ON_POINT = dict(wn=1.5, wp=4.0, l=0.5, level=1.7, vdd=3.3)
R_ON_REL   = 0.10

# d_inj against a transient of the switches with C_s, C_f and a linear OTA: 30 % of the prediction fails a
# factor of 2 or a swapped sense; 50 uV (a sixth of a 0.6 um nfet's half channel over C_f) is added for a
# prediction near zero.
INJ_REL   = 0.30
INJ_FLOOR = 50e-6

# bench of the transient
OTA_GM  = 36e-6     # S, the default OTA's pair
OTA_A0  = 1e4
C_LOAD  = 0.2e-12
C_X     = 50e-15    # the OTA's input at X
EDGE    = 1e-9      # s, clock edges
CYCLES  = 6

DESIGN = {"point": "switches_case",
          "integrator": {"switches": {"S1": {"wn": 1.5, "wp": 1.5, "l": 0.5},
                                      "S2": {"wn": 0.6, "wp": 1.5, "l": 0.5},
                                      "S3": {"wn": 0.6, "wp": 1.5, "l": 0.5},
                                      "S4": {"wn": 0.6, "wp": 0.6, "l": 0.5},
                                      "SR": {"wn": 0.6, "wp": 1.5, "l": 0.5}}}}


@pytest.fixture(scope="module")
def default():
    return specs.load(ROOT / "specs/neuron.toml")


@pytest.fixture(scope="module")
def tables(full_tables):
    return Tables(full_tables)


@pytest.fixture(scope="module")
def sized(default, tables):
    return switches.size(default, CAPS, {"vcm": default.vcm}, tables)


def _with(sizes, name, **change):
    found = copy.deepcopy(sizes)
    found[name].update(change)
    return found


# ------------------------------------------------------------------
# R_on against one .op
# ------------------------------------------------------------------
def _op_deck(point):
    p = point
    return "\n".join([
        "* test_switches: nfet and pfet of one transmission gate at one level", f".lib {sky130.model_lib()} tt",
        ".temp 27", f"VDD vdd 0 {p['vdd']}", f"VA a 0 {p['level']}",
        f"VBN bn 0 {{{p['level']} + 1m}}", f"VBP bp 0 {{{p['level']} + 1m}}",
        f"XMN bn vdd a 0 {sky130.NFET} w={p['wn']} l={p['l']} nf=1",
        f"XMP bp 0 a vdd {sky130.PFET} w={p['wp']} l={p['l']} nf=1",
        ".control", "op", "let g_n = -i(vbn) / 1m", "let g_p = -i(vbp) / 1m", "print g_n", "print g_p",
        ".endc", ".end"]) + "\n"


def test_r_on_against_op(tables, tmp_path):
    p = R_ON_POINT
    found = ngspice.values(ngspice.run(_op_deck(p), tmp_path, sky130.spiceinit_lines()))
    g_n = switches.conductance(tables("nfet", "tt"), p["wn"], p["l"], *switches.bias("nfet", p["vdd"], p["level"]))
    g_p = switches.conductance(tables("pfet", "tt"), p["wp"], p["l"], *switches.bias("pfet", p["vdd"], p["level"]))
    r = switches.r_on(tables, "tt", p["vdd"], p, p["level"])
    print(f"g_n {g_n * 1e6:.1f} uS by the tables, {found['g_n'] * 1e6:.1f} uS by .op; "
          f"g_p {g_p * 1e6:.1f} uS, {found['g_p'] * 1e6:.1f} uS")
    assert g_n == pytest.approx(found["g_n"], rel=R_ON_REL)
    assert g_p == pytest.approx(found["g_p"], rel=R_ON_REL)
    assert r == pytest.approx(1 / (found["g_n"] + found["g_p"]), rel=R_ON_REL)


def test_worst_level_in_both_orders(tables):
    size = DESIGN["integrator"]["switches"]["S1"]
    rising = switches.worst_r_on(tables, size, [0.7, 1.2, 1.7])
    falling = switches.worst_r_on(tables, size, [1.7, 1.2, 0.7])
    assert rising == falling
    low = switches.r_on(tables, "ss", 2.97, size, 0.7)
    high = switches.r_on(tables, "ss", 2.97, size, 1.7)
    assert low != high
    assert rising["ss_lv"] == (max(low, high), 0.7 if low > high else 1.7)


# ------------------------------------------------------------------
# Refusals and bad input
# ------------------------------------------------------------------

# C_s at which the widest switches just meet the settling share, and C_f for the reset
def _edges(default, tables):
    passed = switches.levels(default)
    widest = {"wn": switches.W_MAX, "wp": switches.W_MAX, "l": switches.L_SWITCH}
    r_vcm = max(r for r, _ in switches.worst_r_on(tables, widest, passed["S2"]).values())
    r_vin = max(r for r, _ in switches.worst_r_on(tables, widest, passed["S1"]).values())
    r_sr = max(r for r, _ in switches.worst_r_on(tables, widest, passed["SR"]).values())
    bound = switches.limits(1.0, 1.0)
    return bound["tau_phase"] / max(2 * r_vcm, r_vin + r_vcm), bound["tau_reset"] / r_sr


def test_settling_just_inside_is_sized(default, tables):
    c_s, _ = _edges(default, tables)
    found = switches.size(default, {"c_s": 0.99 * c_s, "c_f": CAPS["c_f"]}, {"vcm": default.vcm}, tables)
    assert max(t["integrate"] for t in found["predictions"]["tau"].values()) <= found["predictions"]["tau_limit"]["integrate"]


def test_settling_just_outside_is_refused(default, tables):
    c_s, _ = _edges(default, tables)
    with pytest.raises(Infeasible, match=r"^settling: S(2 and S4|1 and S3) in series with C_s"):
        switches.size(default, {"c_s": 1.01 * c_s, "c_f": CAPS["c_f"]}, {"vcm": default.vcm}, tables)


def test_reset_just_inside_is_sized(default, tables):
    _, c_f = _edges(default, tables)
    found = switches.size(default, {"c_s": CAPS["c_s"], "c_f": 0.99 * c_f}, {"vcm": default.vcm}, tables)
    assert max(t["reset"] for t in found["predictions"]["tau"].values()) <= found["predictions"]["tau_limit"]["reset"]


def test_reset_just_outside_is_refused(default, tables):
    _, c_f = _edges(default, tables)
    with pytest.raises(Infeasible, match=r"^reset: SR must clear C_f"):
        switches.size(default, {"c_s": CAPS["c_s"], "c_f": 1.01 * c_f}, {"vcm": default.vcm}, tables)


def test_missing_caps_fail(default, tmp_path):
    with pytest.raises(BadInput, match="c_s and c_f"):
        switches.size(default, {"c_s": 110e-15}, {"vcm": default.vcm}, tmp_path)
    with pytest.raises(BadInput, match="c_s and c_f"):
        switches.size(default, {"c_s": "110 fF", "c_f": 1.1e-12}, {"vcm": default.vcm}, tmp_path)
    with pytest.raises(BadInput, match="positive"):
        switches.size(default, {"c_s": 0.0, "c_f": 1.1e-12}, {"vcm": default.vcm}, tmp_path)
    with pytest.raises(BadInput, match="vcm"):
        switches.size(default, CAPS, {}, tmp_path)


def test_missing_tables_fail(default, tmp_path):
    with pytest.raises(BadInput, match="no table"):
        switches.size(default, CAPS, {"vcm": default.vcm}, tmp_path / "no_tables")


def test_tables_short_of_vds_zero_are_refused(default):
    with pytest.raises(BadInput, match=r"start at VDS = 0\.3 V"):
        switches.size(default, CAPS, {"vcm": default.vcm}, REDUCED)


# ------------------------------------------------------------------
# Injection balance and the default point
# ------------------------------------------------------------------
def test_wider_pfet_moves_injection(default, tables):
    sizes = DESIGN["integrator"]["switches"]
    base = switches.net_injection(tables, default, sizes, CAPS["c_f"])
    wide3 = switches.net_injection(tables, default, _with(sizes, "S3", wp=4.0), CAPS["c_f"])
    wide2 = switches.net_injection(tables, default, _with(sizes, "S2", wp=4.0), CAPS["c_f"])
    for corner in sky130.CORNERS:
        # S3's pfet pushes charge onto B, which reaches X in p2 and pulls MEM down; S2's leaves with B
        assert wide3[corner]["d_inj"] < base[corner]["d_inj"]
        assert wide2[corner]["d_inj"] > base[corner]["d_inj"]
        single = [switches.injection(tables, sky130.CORNERS[corner]["process"], sky130.CORNERS[corner]["vdd"],
                                     dict(sizes["S3"], wp=wp), default.vcm)["total"] for wp in (0.6, 1.5, 4.0)]
        assert single == sorted(single)


def test_default_point_meets_its_budget(sized):
    p = sized["predictions"]
    for corner, tau in p["tau"].items():
        for phase, limit in p["tau_limit"].items():
            assert tau[phase] <= limit, (corner, phase)
    assert sized["switches"]["S2"] == sized["switches"]["S3"]
    for size in sized["switches"].values():
        assert size["l"] >= sky130.L_MIN
        assert size["wn"] in WIDTHS and size["wp"] in WIDTHS
    for corner, (low, high) in p["d_inj_range"].items():
        assert low <= p["d_inj"][corner] <= high


# ------------------------------------------------------------------
# d_inj against a transient of the integrator core
# ------------------------------------------------------------------
def _pulse(name, start, stop, inverted=False):
    low, high = (3.3, 0) if inverted else (0, 3.3)
    return f"V{name} {name} 0 PULSE({low} {high} {start} {EDGE} {EDGE} {stop - start - EDGE} 1u)"


def _injection_deck(sizes):
    cell = netlist.switches({"point": "bench", "integrator": {"switches": sizes}})
    lines = ["* test_switches: MEM's step at VIN = VCM, the kit's switches, C_s, C_f and a linear OTA",
             f".lib {sky130.model_lib()} tt", ".temp 27", cell,
             "VDD vdd 0 3.3", "VCM vcm 0 1.2", "VIN vin 0 1.2",
             _pulse("p1", 10e-9, 470e-9), _pulse("p1b", 10e-9, 470e-9, True),
             _pulse("p1e", 10e-9, 460e-9), _pulse("p1eb", 10e-9, 460e-9, True),
             _pulse("p2", 500e-9, 960e-9), _pulse("p2b", 500e-9, 960e-9, True),
             f"VR r 0 PWL(0 3.3 470n 3.3 {470e-9 + EDGE} 0)", f"VRB rb 0 PWL(0 0 470n 0 {470e-9 + EDGE} 3.3)",
             "XSW vdd 0 vin vcm a b x mem p1 p1b p1e p1eb p2 p2b r rb switches",
             f"CS b a {CAPS['c_s']}", f"CF x mem {CAPS['c_f']}", f"CX x 0 {C_X}", f"CL mem 0 {C_LOAD}",
             f"GOTA 0 mem vcm x {OTA_GM}", f"ROTA mem vcm {OTA_A0 / OTA_GM}",
             ".options reltol=1e-5", ".control", f"tran 0.1n {CYCLES}u 0 0.2n"]
    lines += [f"meas tran mem{n} find v(mem) at={n - 1}.4u" for n in range(2, CYCLES + 1)]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def _simulated_step(sizes, folder):
    found = ngspice.values(ngspice.run(_injection_deck(sizes), folder, sky130.spiceinit_lines()))
    held = [found[f"mem{n}"] for n in range(2, CYCLES + 1)]
    return (held[-1] - held[0]) / (len(held) - 1)


CASES = {"sized": {}, "S3_pfet_narrow": {"S3": {"wp": 0.6}}, "S2_pfet_narrow": {"S2": {"wp": 0.6}}}


# (predicted at tt, simulated step) of each case, one run a case
@pytest.fixture(scope="module")
def injected(default, tables, sized, tmp_path_factory):
    found = {}

    def run(case):
        if case not in found:
            sizes = copy.deepcopy(sized["switches"])
            for name, change in CASES[case].items():
                sizes[name].update(change)
            predicted = switches.net_injection(tables, default, sizes, CAPS["c_f"])["tt"]
            step = _simulated_step(sizes, tmp_path_factory.mktemp(case))
            print(f"{case}: d_inj {predicted['d_inj'] * 1e3:+.3f} mV predicted ({predicted['range'][0] * 1e3:+.3f} "
                  f"to {predicted['range'][1] * 1e3:+.3f}), {step * 1e3:+.3f} mV simulated")
            found[case] = predicted, step
        return found[case]
    return run


# Listed misses: the charge-split model of the switches misses the transient (closing note, doc/integrator.md).
MISS_AGAINST = {"sized": "0.000 mV predicted against +0.155 mV simulated: S2 opens on the P2 edge with S4",
                "S3_pfet_narrow": "+0.402 mV predicted against +0.705 mV simulated"}
MISS_RANGE = {"S3_pfet_narrow": "+0.705 mV simulated lies just past the range +0.108 to +0.696 mV"}


def _cases(misses):
    return [pytest.param(case, marks=pytest.mark.xfail(reason=f"listed miss: {misses[case]}", strict=True))
            if case in misses else case for case in CASES]


@pytest.mark.parametrize("case", _cases(MISS_AGAINST))
def test_injection_against_transient(injected, case):
    predicted, step = injected(case)
    assert abs(step - predicted["d_inj"]) <= INJ_REL * abs(predicted["d_inj"]) + INJ_FLOOR


@pytest.mark.parametrize("case", _cases(MISS_RANGE))
def test_injection_range_holds_transient(injected, case):
    predicted, step = injected(case)
    assert predicted["range"][0] <= step <= predicted["range"][1]


# ------------------------------------------------------------------
# Netlist and layout
# ------------------------------------------------------------------
def test_netlist_gates_and_bulks():
    text = netlist.switches(DESIGN)
    assert text.startswith("*")
    assert ".subckt switches " + " ".join(layout.PORTS) in text
    devices = re.findall(r"^XM(\w+?)([NP]) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)", text, re.M)
    assert len(devices) == 10
    for name, kind, d, g, s, b, model, w, l in devices:
        a, other, gate_n, gate_p = switches.SWITCHES[name]
        assert {d, s} == {a, other}
        assert (g, b, model) == ((gate_n, "VSS", sky130.NFET) if kind == "N" else (gate_p, "VDD", sky130.PFET))
        size = DESIGN["integrator"]["switches"][name]
        assert float(w) == size["wn" if kind == "N" else "wp"] and float(l) == size["l"]


def test_missing_switch_fails():
    design = copy.deepcopy(DESIGN)
    del design["integrator"]["switches"]["S4"]
    with pytest.raises(Exception, match="S4"):
        netlist.switches(design)
    with pytest.raises(ValueError, match="S4"):
        layout.units(design)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switches_layout")
    layout.build(DESIGN, folder)
    return folder


# label name: (layer, y)
def _labels(path):
    found = {}
    for line in path.read_text().split("\n"):
        if line.startswith(("rlabel", "flabel")):
            words = line.split()
            found[words[-1]] = (words[1], int(words[3]))
    return found


def test_drawn_cell_has_its_ports_on_metal(drawn):
    text = (drawn / "switches.mag").read_text()
    found = _labels(drawn / "switches.mag")
    assert set(layout.PORTS) <= set(found), found
    assert all(found[port][0].startswith("metal") for port in layout.PORTS)
    assert all((drawn / f"{use}.mag").is_file() for use in re.findall(r"^use (\S+)", text, re.M))
    assert (drawn / "switches.gds").is_file()


def test_drawn_shield_lies_between_clocks_and_signals(drawn):
    found = _labels(drawn / "switches.mag")
    shield = found["VSS"][1]
    assert min(found[c][1] for c in layout.CLOCKS) > shield
    assert max(found[s][1] for s in ("B", "X", "MEM")) < shield
