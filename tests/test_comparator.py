# ------------------------------------------------------------------
# test_comparator.py: comparator sizing, decisions, delay and leakage
# ------------------------------------------------------------------

import copy
import dataclasses
import math
import tomllib
from pathlib import Path

import jinja2
import pytest

from ulucap import ngspice, pelgrom
from ulucap import spec as specs
from ulucap.errors import BadInput
from ulucap.kit import sky130
from ulucap.sizing import comparator
from ulucap.sizing.ota import Tables

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/comparator"

# clocks as the integrator's benches make them
PERIOD = 1e-6
GAP    = 10e-9
EDGE   = 1e-9

# The decision regenerates in well under a nanosecond. ngspice's default truncation control (trtol = 7) let the
# latch resolve the wrong way on a 100 mV step, so every bench runs at trtol = 1.
OPTIONS = ".options trtol=1"

# The delay bench steps P2B in 10 ps, because the predicted delay is shorter than the benches' 1 ns edge.
FAST_EDGE = 10e-12

# 40 % fails a prediction off by a factor of 2 in either sense.
DELAY_REL = 0.40

LEVEL      = 0.5     # of VDD, a logic level's threshold

# INP and INN behind equal source impedances, each a membrane's C_f and load behind an output resistance
SOURCE_R   = 10e3      # ohm
SOURCE_C   = 1.3e-12   # F
MEMBRANE_C = 1.1e-12   # F, C_f of the default point
# The preamplifier's tail mirrors units of a diode of two units on IBIAS, as in the neuron
IBIAS      = 1e-6      # A

# preamplifier's gain and output level at DC against the sizing's prediction
GAIN_REL   = 0.15
LEVEL_ABS  = 0.05      # V


@pytest.fixture(scope="module")
def default():
    return specs.load(ROOT / "specs/neuron.toml")


@pytest.fixture(scope="module")
def tables(full_tables):
    return Tables(full_tables)


@pytest.fixture(scope="module")
def part(default, tables):
    return comparator.size(default, tables)


@pytest.fixture(scope="module")
def cell(part, tmp_path_factory):
    path = tmp_path_factory.mktemp("comparator") / "comparator.spice"
    path.write_text(comparator.netlist(part, "comparator_test"))
    return path


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------
def _number(value):
    return f"{value:.10g}"


def _head(title, cell, vdd):
    return [f"* {title}", f".lib {sky130.model_lib()} tt", ".temp 27", f".include {cell}", OPTIONS,
            f"Vdd vdd 0 {_number(vdd)}", "Vss vss 0 0",
            f"Ibias vdd vbn dc {_number(IBIAS)}", f"Xbias vbn vbn vss vss {sky130.NFET} w=0.6 l=2 m=2"]


# P1, P2 and P2B at 1 MHz with 10 ns gaps, p1 first
def _clocks(vdd, edge=EDGE):
    half = PERIOD / 2
    width = half - GAP - 2 * edge
    return [f"Vp1 p1 0 pulse(0 {_number(vdd)} {_number(GAP)} {edge} {edge} {_number(width)} {PERIOD})",
            f"Vp2 p2 0 pulse(0 {_number(vdd)} {_number(half + GAP)} {edge} {edge} {_number(width)} {PERIOD})",
            f"Vp2b p2b 0 pulse({_number(vdd)} 0 {_number(half + GAP)} {edge} {edge} {_number(width)} {PERIOD})"]


def _loads(suffix=""):
    load = _number(comparator.OUTPUT_LOAD)
    return [f"Cspk{suffix} spk{suffix} 0 {load}", f"Cr{suffix} r{suffix} 0 {load}", f"Crb{suffix} rb{suffix} 0 {load}"]


def _run(lines, folder):
    text = ngspice.run("\n".join(lines + [".end"]) + "\n", folder, sky130.spiceinit_lines())
    return ngspice.values(text)


def _sequence():
    with open(CASES / "sequence.toml", "rb") as handle:
        return tomllib.load(handle)


def _inp_wave(vth, inputs):
    points = [(0.0, vth + inputs[0])]
    for k in range(1, len(inputs)):
        change = (k + 0.25) * PERIOD
        points += [(change, vth + inputs[k - 1]), (change + EDGE, vth + inputs[k])]
    return " ".join(f"{_number(t)} {_number(v)}" for t, v in points)


def _rsth_wave(vdd, windows):
    points = [(0.0, 0.0)]
    for start, stop in windows:
        rise, fall = start * PERIOD, stop * PERIOD
        if rise == 0:
            points[0] = (0.0, vdd)
        else:
            points += [(rise, 0.0), (rise + EDGE, vdd)]
        points += [(fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{_number(t)} {_number(v)}" for t, v in points)


@pytest.fixture(scope="module")
def sequence_run(default, cell, tmp_path_factory):
    case = _sequence()
    vdd, vth = default.vdd, default.vth
    lines = _head("test_comparator: decisions 1 mV either side of VTH", cell, vdd) + _clocks(vdd) + _loads() + [
        f"Vinn inn 0 {_number(vth)}",
        f"Vinp inp 0 pwl({_inp_wave(vth, case['input'])})",
        f"Vrsth rsth 0 pwl({_rsth_wave(vdd, case['rsth'])})",
        "Xdut vdd vss inp inn vbn p1 p2 p2b rsth spk r rb comparator",
        ".control", f"tran 1n {_number(len(case['input']) * PERIOD)}"]
    for k in range(len(case["input"])):
        for phase in ("p1", "p2"):
            at = _number((k + case[f"{phase}_at"]) * PERIOD)
            lines += [f"meas tran spk_{phase}_{k} find v(spk) at={at}", f"meas tran r_{phase}_{k} find v(r) at={at}",
                      f"meas tran rb_{phase}_{k} find v(rb) at={at}"]
    lines += [".endc"]
    return case, _run(lines, tmp_path_factory.mktemp("sequence"))


# One decision at +100 mV and one at +1 mV, two instances in one transient. The first p2 precharges both.
@pytest.fixture(scope="module")
def delay_run(default, cell, tmp_path_factory):
    vdd, vth = default.vdd, default.vth
    decide = PERIOD
    lines = _head("test_comparator: decision delay and kickback", cell, vdd) + _clocks(vdd, FAST_EDGE)
    for suffix, overdrive in (("_big", 100e-3), ("_small", 1e-3)):
        lines += [f"Vinn{suffix} inn{suffix} 0 {_number(vth)}",
                  f"Vinp{suffix} inp{suffix} 0 {_number(vth + overdrive)}",
                  f"Xdut{suffix} vdd vss inp{suffix} inn{suffix} vbn p1 p2 p2b 0 spk{suffix} r{suffix} rb{suffix} "
                  f"comparator", *_loads(suffix)]
    lines += [".control", f"tran 10p {_number(PERIOD + 3 * GAP)} 0 1n"]
    start = _number(decide - EDGE)
    for suffix in ("_big", "_small"):
        lines += [f"meas tran delay{suffix} trig v(xdut{suffix}.ev) val={_number(vdd / 2)} rise=1 "
                  f"targ v(xdut{suffix}.ap) val={_number(vdd / 2)} fall=1",
                  f"meas tran an{suffix} find v(xdut{suffix}.an) at={_number(decide + GAP / 2)}",
                  # charge drawn from INP: from the decision's edge to 40 ns later, and over the whole period
                  f"meas tran kick{suffix} integ i(vinp{suffix}) from={start} to={_number(decide + 4 * GAP)}",
                  f"meas tran period{suffix} integ i(vinp{suffix}) from={_number(decide + 4 * GAP - PERIOD)} "
                  f"to={_number(decide + 4 * GAP)}"]
    lines += [f"print {name}{suffix}" for suffix in ("_big", "_small") for name in ("delay", "kick", "period")]
    lines += [".endc"]
    return _run(lines, tmp_path_factory.mktemp("delay"))


# ------------------------------------------------------------------
# Decisions, spike and reset request
# ------------------------------------------------------------------
def _level(value, vdd):
    return 1 if value > LEVEL * vdd else 0


def test_decides_one_millivolt_in_both_orders(sequence_run, default):
    case, found = sequence_run
    read = [_level(found[f"spk_p1_{k}"], default.vdd) for k in range(len(case["input"]))]
    print("SPK in each p1:", read, "expected", case["spk_p1"])
    assert read == case["spk_p1"]


def test_spike_lasts_one_period_and_r_only_in_p1(sequence_run, default):
    case, found = sequence_run
    count = len(case["input"])
    for name in ("spk_p2", "r_p1", "r_p2"):
        read = [_level(found[f"{name}_{k}"], default.vdd) for k in range(count)]
        print(name, read, "expected", case[name])
        assert read == case[name], name
    for phase in ("p1", "p2"):
        for k in range(count):
            assert _level(found[f"rb_{phase}_{k}"], default.vdd) == 1 - _level(found[f"r_{phase}_{k}"], default.vdd)


def test_sequence_case_is_consistent():
    case = _sequence()
    count = len(case["input"])
    for name in ("spk_p1", "spk_p2", "r_p1", "r_p2"):
        assert len(case[name]) == count, name
    assert all(abs(v) == 1e-3 for v in case["input"])
    orders = {(case["input"][k] > 0, case["input"][k + 1] > 0) for k in range(count - 1)}
    assert {(True, False), (False, True)} <= orders


# ------------------------------------------------------------------
# Delay and kickback
# ------------------------------------------------------------------
# The estimate takes an ideal clock edge, while the latch's clock ev comes from a NAND and an inverter, and it
# holds the latch's gates still, while they float and fall with its tail. 100 mV read 0.43 ns against 0.32 ns
# (+35 %) in this test's run of 2026-12-24.
def test_decision_delay_against_estimate(delay_run, part):
    predicted = part["predictions"]["delay"]
    for key, suffix in (("100mV", "_big"), ("1mV", "_small")):
        print(f"decision delay at {key}: {delay_run['delay' + suffix] * 1e9:.3f} ns simulated, "
              f"{predicted[key]['delay'] * 1e9:.3f} ns predicted")
    assert delay_run["an_big"] > LEVEL * sky130.CORNERS["tt"]["vdd"]
    assert delay_run["delay_big"] == pytest.approx(predicted["100mV"]["delay"], rel=DELAY_REL)


def test_kickback_charge(delay_run):
    for suffix in ("_big", "_small"):
        print(f"charge drawn from INP{suffix}: {-delay_run['kick' + suffix] * 1e15:.2f} fC in the decision, "
              f"{-delay_run['period' + suffix] * 1e15:.2f} fC over one period")
    assert all(math.isfinite(delay_run[k]) for k in ("kick_big", "kick_small", "period_big", "period_small"))


# INP and INN behind equal impedances, 1 mV either side of VTH
def test_decides_behind_equal_impedances(default, cell, tmp_path):
    vdd, vth = default.vdd, default.vth
    overdrives = (-1e-3, 1e-3)
    lines = _head("test_comparator: decisions behind equal source impedances", cell, vdd) + _clocks(vdd)
    for k, overdrive in enumerate(overdrives):
        lines += [f"Vinp{k} sp{k} 0 {_number(vth + overdrive)}", f"Rp{k} sp{k} inp{k} {_number(SOURCE_R)}",
                  f"Cp{k} inp{k} 0 {_number(SOURCE_C)}", f"Vinn{k} sn{k} 0 {_number(vth)}",
                  f"Rn{k} sn{k} inn{k} {_number(SOURCE_R)}", f"Cn{k} inn{k} 0 {_number(SOURCE_C)}",
                  f"X{k} vdd vss inp{k} inn{k} vbn p1 p2 p2b 0 spk{k} r{k} rb{k} comparator", *_loads(str(k))]
    lines += [".control", f"tran 1n {_number(PERIOD + 3 * GAP)}"]
    for k in range(len(overdrives)):
        lines += [f"meas tran dip{k} min v(inp{k}) from={_number(PERIOD - EDGE)} to={_number(PERIOD + GAP)}",
                  f"meas tran dec{k} find v(x{k}.dec) at={_number(PERIOD + GAP / 2)}", f"print dip{k}", f"print dec{k}"]
    lines += [".endc"]
    found = _run(lines, tmp_path)
    for k, overdrive in enumerate(overdrives):
        print(f"VTH {overdrive * 1e3:+.0f} mV: INP's least level until p1 rises VTH "
              f"{(found[f'dip{k}'] - vth) * 1e3:+.2f} mV, decision {_level(found[f'dec{k}'], vdd)}")
    assert [_level(found[f"dec{k}"], vdd) for k in range(len(overdrives))] == [0, 1]


# INP behind the membrane's output, C_f to a virtual ground behind the OTA's output resistance, and INN on an ideal
# source, as the neuron drives them. 1 mV either side of VTH must still decide. The source followers that the
# preamplifier replaced failed this case in a run of 2026-12-24, deciding 0 at VTH + 1 mV.
def test_decides_behind_unequal_impedances(default, cell, tmp_path):
    vdd, vth = default.vdd, default.vth
    overdrives = (-1e-3, 1e-3)
    lines = _head("test_comparator: decisions with INP behind the membrane, INN ideal", cell, vdd) + _clocks(vdd)
    for k, overdrive in enumerate(overdrives):
        lines += [f"Vinp{k} sp{k} 0 {_number(vth + overdrive)}", f"Rp{k} sp{k} inp{k} {_number(SOURCE_R)}",
                  f"Cp{k} inp{k} 0 {_number(MEMBRANE_C)}", f"Vinn{k} inn{k} 0 {_number(vth)}",
                  f"X{k} vdd vss inp{k} inn{k} vbn p1 p2 p2b 0 spk{k} r{k} rb{k} comparator", *_loads(str(k))]
    lines += [".control", f"tran 1n {_number(PERIOD + 3 * GAP)}"]
    for k in range(len(overdrives)):
        lines += [f"meas tran dip{k} min v(inp{k}) from={_number(PERIOD - EDGE)} to={_number(PERIOD + GAP)}",
                  f"meas tran dec{k} find v(x{k}.dec) at={_number(PERIOD + GAP / 2)}", f"print dip{k}", f"print dec{k}"]
    lines += [".endc"]
    found = _run(lines, tmp_path)
    for k, overdrive in enumerate(overdrives):
        print(f"VTH {overdrive * 1e3:+.0f} mV: INP's least level until p1 rises VTH "
              f"{(found[f'dip{k}'] - vth) * 1e3:+.2f} mV, decision {_level(found[f'dec{k}'], vdd)}")
    assert [_level(found[f"dec{k}"], vdd) for k in range(len(overdrives))] == [0, 1]


# ------------------------------------------------------------------
# RSTH clears the decision latch
# ------------------------------------------------------------------
# Three instances with dec started high by .ic and INP 100 mV above VTH, so that every evaluation sets dec. RSTH
# rises in p1, in p2, and in the gap after p2, 4 ns after p2 ends and the latch has decided; dec must read low 20 ns later and
# at the end of the next evaluation, while RSTH is still high. Before RSTH rises dec reads high (the start took).
CLEAR_AFTER = 20e-9    # s
CLEARS = {"p1": 0.25 * PERIOD, "p2": 0.75 * PERIOD, "gap": PERIOD + 0.4 * GAP}


def test_rsth_clears_the_decision_latch_in_every_phase(default, cell, tmp_path):
    vdd, vth = default.vdd, default.vth
    v = _number(vdd)
    lines = _head("test_comparator: RSTH clears the decision latch", cell, vdd) + _clocks(vdd) + [
        f"Vinn inn 0 {_number(vth)}", f"Vinp inp 0 {_number(vth + 0.1)}"]
    ics = []
    for name, rise in CLEARS.items():
        lines += [f"Vrsth_{name} rsth_{name} 0 pwl(0 0 {_number(rise)} 0 {_number(rise + EDGE)} {v})",
                  f"X{name} vdd vss inp inn vbn p1 p2 p2b rsth_{name} spk_{name} r_{name} rb_{name} comparator",
                  *_loads("_" + name)]
        ics += [f"v(x{name}.dec)={v}", f"v(x{name}.decb)=0"]
    lines += [".ic " + " ".join(ics), ".control", f"tran 1n {_number(2 * PERIOD + 3 * GAP)}"]
    for name, rise in CLEARS.items():
        lines += [f"meas tran before_{name} find v(x{name}.dec) at={_number(rise - EDGE)}",
                  f"meas tran after_{name} find v(x{name}.dec) at={_number(rise + CLEAR_AFTER)}",
                  f"meas tran next_{name} find v(x{name}.dec) at={_number(2 * PERIOD + GAP / 2)}"]
    lines += [f"print {kind}_{name}" for name in CLEARS for kind in ("before", "after", "next")] + [".endc"]
    found = _run(lines, tmp_path)
    for name in CLEARS:
        read = [_level(found[f"{kind}_{name}"], vdd) for kind in ("before", "after", "next")]
        print(f"RSTH rising in {name}: dec before, {CLEAR_AFTER * 1e9:g} ns after, at the next decision: {read}")
        assert read == [1, 0, 0], name


# ------------------------------------------------------------------
# Static current with the clocks stopped
# ------------------------------------------------------------------
# Three instances on their own supplies: a spike held (INP above, P1 low after one p1), no spike held (INP below)
# and the latch held in precharge. Clocks run one period and stop. Each draws its preamplifier's tail alone.
def test_static_current_is_the_preamplifier(default, cell, tmp_path):
    vdd, vth = default.vdd, default.vth
    v = _number(vdd)
    lines = _head("test_comparator: supply current with the clocks stopped", cell, vdd) + [
        f"Vinn inn 0 {_number(vth)}", f"Vabove above 0 {_number(vth + 0.1)}", f"Vbelow below 0 {_number(vth - 0.1)}",
        f"Vp1 p1 0 pwl(0 0 20n 0 21n {v} 300n {v} 301n 0)",
        f"Vp2b p2b 0 pwl(0 0 10n 0 11n {v})",
        f"Vp2 p2 0 pwl(0 {v} 10n {v} 11n 0)",
        f"Vheld held 0 0",
        f"Vdd_spike vdd_spike 0 {v}", f"Vdd_none vdd_none 0 {v}", f"Vdd_pre vdd_pre 0 {v}",
        "Xspike vdd_spike vss above inn vbn p1 p2 p2b 0 spk_s r_s rb_s comparator",
        "Xnone vdd_none vss below inn vbn p1 p2 p2b 0 spk_n r_n rb_n comparator",
        "Xpre vdd_pre vss above inn vbn 0 vdd_pre held 0 spk_p r_p rb_p comparator",
        ".control", "tran 10n 6u 0 100n",
        "meas tran i_spike avg i(vdd_spike) from=4u to=6u", "meas tran i_none avg i(vdd_none) from=4u to=6u",
        "meas tran i_pre avg i(vdd_pre) from=4u to=6u", "meas tran spk_held find v(spk_s) at=5u",
        "meas tran spk_none find v(spk_n) at=5u",
        *(f"print {name}" for name in ("i_spike", "i_none", "i_pre", "spk_held", "spk_none")), ".endc"]
    found = _run(lines, tmp_path)
    for name in ("spike", "none", "pre"):
        print(f"static current, {name}: {-found['i_' + name] * 1e6:.4f} uA")
    assert _level(found["spk_held"], vdd) == 1 and _level(found["spk_none"], vdd) == 0
    tail = comparator.TAIL_UNITS * comparator.UNIT_SHARE * IBIAS
    for name in ("spike", "none", "pre"):
        assert -found["i_" + name] == pytest.approx(tail, rel=0.1), name


# Both inputs 1 mV either side of VTH in p2, with the clocks held and the switches closed.
def test_preamplifier_against_prediction(default, cell, part, tmp_path):
    vdd, vth = default.vdd, default.vth
    v = _number(vdd)
    lines = _head("test_comparator: preamplifier at DC in p2", cell, vdd) + [
        "Vp1 p1 0 0", f"Vp2 p2 0 {v}", "Vp2b p2b 0 0", f"Vinn inn 0 {_number(vth)}",
        f"Vlow low 0 {_number(vth - 1e-3)}", f"Vhigh high 0 {_number(vth + 1e-3)}",
        "Xlow vdd vss low inn vbn p1 p2 p2b 0 spk_l r_l rb_l comparator",
        "Xhigh vdd vss high inn vbn p1 p2 p2b 0 spk_h r_h rb_h comparator",
        ".control", "op",
        "let low_diff = v(xlow.fp) - v(xlow.fn)", "let high_diff = v(xhigh.fp) - v(xhigh.fn)",
        "let gate_diff = v(xhigh.gp) - v(xhigh.gn)", "let level = (v(xlow.fp) + v(xlow.fn)) / 2",
        *(f"print {name}" for name in ("low_diff", "high_diff", "gate_diff", "level")), ".endc"]
    found = _run(lines, tmp_path)
    stage = part["predictions"]["preamp"]
    gain = (found["high_diff"] - found["low_diff"]) / 2e-3
    print(f"preamplifier at tt: gain {gain:.3f} simulated, {stage['gain']:.3f} predicted; outputs at "
          f"{found['level']:.4f} V simulated, {stage['out']:.4f} V predicted")
    assert gain == pytest.approx(stage["gain"], rel=GAIN_REL)
    assert found["level"] == pytest.approx(stage["out"], abs=LEVEL_ABS)
    assert found["gate_diff"] == pytest.approx(found["high_diff"], abs=1e-6)


# ------------------------------------------------------------------
# Sizing and bad input
# ------------------------------------------------------------------
def test_pairs_meet_their_share(part):
    p = part["predictions"]
    for group in ("preamp", "pair"):
        d = part["devices"][group]
        found = p["offset"][group] * (p["offset"]["gain"] if group == "pair" else 1)
        print(f"{group} {d['w']:g}/{d['l']:g} um x {d['m']}, sigma {found * 1e3:.3f} mV")
        assert found <= comparator.PAIR_SHARE * p["sigma_target"]
        assert d["kind"] == "nfet" and d["l"] >= sky130.L_MIN and d["w"] >= sky130.W_MIN
    assert p["sigma_pair"] == p["offset"]["preamp"]


# planted coefficients, so that the cases below do not move with the tables' Monte Carlo
PLANTED = {"nfet": pelgrom.Coefficients("nfet", "nfet", 12.0, 0.1), "pfet": pelgrom.Coefficients("pfet", "pfet", 16.0, 0.3)}


def test_pair_just_past_the_target():
    small, large = (1.5, 1.0, 1), (4.0, 1.0, 1)
    edge = comparator.sigma("nfet", *small, PLANTED)
    assert edge == pytest.approx(12e-3 / math.sqrt(1.5))
    assert comparator.least_pair([small, large], edge, PLANTED) == small
    assert comparator.least_pair([small, large], edge * 0.999, PLANTED) == large
    with pytest.raises(BadInput):
        comparator.least_pair([small, large], comparator.sigma("nfet", *large, PLANTED) * 0.999, PLANTED)


def test_least_pair_in_both_orders():
    first, second = (4.0, 1.0, 1), (1.5, 2.0, 1)
    target = comparator.sigma("nfet", *second, PLANTED)
    assert comparator.least_pair([first, second], target, PLANTED) == second
    assert comparator.least_pair([second, first], target, PLANTED) == second


def test_units_count_as_area():
    assert comparator.sigma("nfet", 10.0, 2.0, 2, PLANTED) == pytest.approx(comparator.sigma("nfet", 10.0, 4.0, 1, PLANTED))
    assert comparator.sigma("pfet", 1.0, 1.0, 1, PLANTED) == pytest.approx(16e-3)


# each of the two pairs allowed the whole target, so that together with the loads they exceed it
def test_offset_over_the_target_is_refused(default, tables, monkeypatch):
    monkeypatch.setattr(comparator, "PAIR_SHARE", 1.0)
    with pytest.raises(BadInput, match="offset sigma"):
        comparator.size(default, tables)


def test_missing_coefficients_fail(default, tmp_path, full_tables):
    for source in full_tables.glob("*.npz"):
        (tmp_path / source.name).write_bytes(source.read_bytes())
    with pytest.raises(BadInput, match="pelgrom"):
        comparator.size(default, tmp_path)


def test_latch_just_past_the_delay_limit(part, default, tables, monkeypatch):
    chosen = part["predictions"]["offset"]["delay_1mv"]
    monkeypatch.setattr(comparator, "DELAY_LIMIT", chosen)
    assert comparator.size(default, tables)["devices"] == part["devices"]
    monkeypatch.setattr(comparator, "DELAY_LIMIT", chosen * 0.999)
    tighter = comparator.size(default, tables)
    assert tighter["devices"] != part["devices"]
    assert tighter["predictions"]["offset"]["delay_1mv"] <= chosen * 0.999
    assert tighter["predictions"]["offset"]["total"] > part["predictions"]["offset"]["total"]
    monkeypatch.setattr(comparator, "DELAY_LIMIT", 1e-12)
    with pytest.raises(BadInput):
        comparator.size(default, tables)


def _least(part, name):
    return min(x[name] for x in part["predictions"]["preamp"]["corners"].values())


# loads left by load_candidates with the sized part's other devices, none when it finds none
def _loads_left(part, default, tables):
    coefficients = pelgrom.load(tables.folder)
    try:
        found = comparator.load_candidates(tables, default, part["devices"], coefficients)
    except BadInput as error:
        assert "no preamplifier load" in str(error)
        return []
    return [devices["load"] for _, devices, _ in found]


def test_load_just_past_the_headroom(part, default, tables, monkeypatch):
    least = _least(part, "headroom")
    assert least >= comparator.HEADROOM
    monkeypatch.setattr(comparator, "HEADROOM", least)
    assert part["devices"]["load"] in _loads_left(part, default, tables)
    monkeypatch.setattr(comparator, "HEADROOM", least * 1.001)
    assert part["devices"]["load"] not in _loads_left(part, default, tables)


def test_load_just_past_the_switch_drive(part, default, tables, monkeypatch):
    least = _least(part, "switch_drive")
    assert least >= comparator.SWITCH_DRIVE
    monkeypatch.setattr(comparator, "SWITCH_DRIVE", least)
    assert part["devices"]["load"] in _loads_left(part, default, tables)
    monkeypatch.setattr(comparator, "SWITCH_DRIVE", least * 1.001)
    assert part["devices"]["load"] not in _loads_left(part, default, tables)


def test_load_choice_in_both_orders(part, default, tables, monkeypatch):
    ordered = comparator.pair_candidates
    monkeypatch.setattr(comparator, "pair_candidates", lambda *a, **k: ordered(*a, **k)[::-1])
    assert comparator.size(default, tables)["devices"] == part["devices"]


# VTH so near VDD at the low corners that no load leaves the pair its headroom
def test_threshold_out_of_the_preamplifier_range_fails(default, tables):
    with pytest.raises(BadInput, match="no preamplifier load"):
        comparator.size(dataclasses.replace(default, vth=2.6), tables)


def test_current_estimate(part, default):
    found = comparator.current(part, default)
    print(f"comparator supply current at fclk: {found['vdd'] * 1e9:.1f} nA from VDD")
    assert found["vddd"] == 0.0
    assert 0 < found["vdd"] < default.supply_current
    total = sum(part["node_caps"].values())
    tail = comparator.TAIL_UNITS * comparator.UNIT_SHARE * default.ibias
    assert found["vdd"] == pytest.approx(total * default.vdd * default.fclk + tail)


def test_garbled_part_fails(part, default):
    broken = copy.deepcopy(part)
    del broken["node_caps"]
    with pytest.raises(BadInput):
        comparator.current(broken, default)
    broken = copy.deepcopy(part)
    broken["node_caps"]["dec"] = "none"
    with pytest.raises(BadInput):
        comparator.current(broken, default)
    broken = copy.deepcopy(part)
    del broken["devices"]["latch_p"]
    with pytest.raises(jinja2.UndefinedError):
        comparator.netlist(broken, "broken")


def test_missing_tables_fail(default, tmp_path):
    with pytest.raises(BadInput):
        comparator.size(default, tmp_path)


def test_netlist_devices(part):
    text = comparator.netlist(part, "comparator_test")
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert text.splitlines()[0].startswith("* comparator")
    assert any(line.startswith(".subckt comparator VDD VSS INP INN VBN P1 P2 P2B RSTH SPK R RB") for line in text.splitlines())
    for fields in devices:
        model, bulk = fields[5], fields[4]
        assert model in (sky130.NFET, sky130.PFET)
        assert bulk == ("VSS" if model == sky130.NFET else "VDD")
