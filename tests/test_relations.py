# ------------------------------------------------------------------
# test_relations.py: integrator relations against an ideal-OTA bench
# ------------------------------------------------------------------

import math
from pathlib import Path

import jinja2
import numpy as np
import pytest
import sympy as sp

from ulucap import ngspice, relations
from ulucap.errors import BadInput
from ulucap.kit import sky130
from ulucap.relations import A0, C_L, C_f, C_p, C_r, C_s, G_m, T, k, temperature

CASES = Path(__file__).parent / "cases" / "relations"
_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)

# Near the default point (w = 0.1, C_L = 0.2 pF). A0 is 100 so that the leak shows in 200 periods (the
# difference of two traces falls by 18 %) and the finite-gain terms show in the weight.
POINT = {"c_s": 110e-15, "c_f": 1.1e-12, "c_l": 0.2e-12, "g_m": 50e-6, "a0": 100.0}
C_R    = 10e-15       # F, the known C_r
C_P    = 0.5e-12      # F, a C_p large enough that C_p/C_f shows against A0 + 1
PERIOD = 1e-6         # s
VCM    = 1.2          # V
SWING  = 0.5          # V, |VIN - VCM|

# S2 closes at 0.6 of its 1 ns edge
S2_CLOSES = 0.5 * PERIOD + 0.6e-9
P2_READ   = 0.96 * PERIOD


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def integrator(folder, runs, **changes):
    context = {**POINT, "c_r": 0.0, "c_p": 0.0, "c_a": 5e-15, "i_max": None, "knee": "tanh", "vcm": VCM,
               "v_os": 0.0, "q_x": 0.0, "period": PERIOD, "cycles": 1, "reads": [0, 1], "runs": runs,
               "ron": 100.0, "roff": 1e12, "reltol": 1e-6, "maxstep": 2e-9, "trace": None}
    context.update(changes)
    deck = _ENV.get_template("integrator.sp.j2").render(**context)
    return ngspice.values(ngspice.run(deck, folder, sky130.spiceinit_lines()))


def noise_deck(folder, phase, **changes):
    context = {**POINT, "c_r": 0.0, "c_p": 0.0, "c_a": 5e-15, "vcm": VCM, "vin": VCM + SWING, "ron": 1e6,
               "temp_c": 27.0, "points": 20, "f_start": 1e-3, "f_stop": 1e14, "phase": phase}
    context.update(changes)
    deck = _ENV.get_template("noise.sp.j2").render(**context)
    return ngspice.values(ngspice.run(deck, folder, sky130.spiceinit_lines()))["noise_v"]


def feedthrough(**changes):
    values = {C_s: POINT["c_s"], C_f: POINT["c_f"], C_r: 0.0, C_p: 0.0, C_L: POINT["c_l"], A0: POINT["a0"]}
    values.update(changes)
    return float(relations.FEEDTHROUGH.subs(values))


def caps(**changes):
    found = {"c_s": POINT["c_s"], "c_f": POINT["c_f"], "a0": POINT["a0"]}
    found.update(changes)
    return found


# ------------------------------------------------------------------
# Closed forms against Razavi's
# ------------------------------------------------------------------
RAZAVI = {C_r: 0, C_p: 0}


def same(first, second):
    return sp.simplify(first - second) == 0


def test_mem_holds_in_p1():
    assert relations.HOLD_P1 == 0


def test_forms_carry_c_r_and_c_p():
    load = (C_s + C_r + C_p) / C_f
    assert same(relations.WEIGHT, (C_s / C_f) / (1 + (1 + load) / A0))
    assert same(relations.R_LEAK, (A0 + 1 + C_p / C_f) / (A0 + 1 + load))


def test_weight_reduces_to_razavi():
    assert sp.limit(relations.WEIGHT.subs(RAZAVI), A0, sp.oo) == C_s / C_f


def test_leak_reduces_to_razavi():
    assert same(relations.R_LEAK.subs(RAZAVI), (A0 + 1) / (A0 + 1 + C_s / C_f))
    assert same(relations.TAU_LEAK.subs(RAZAVI), -T / sp.log((A0 + 1) / (A0 + 1 + C_s / C_f)))
    # the approximation (A0 + 1)(C_f/C_s) T for C_s << (A0 + 1) C_f
    ratio = relations.TAU_LEAK.subs(RAZAVI) / ((A0 + 1) * (C_f / C_s) * T)
    assert sp.limit(ratio, A0, sp.oo) == 1


def test_noise_reduces_to_razavi():
    assert same(relations.NOISE_POWER.subs(RAZAVI), (2 * k * temperature / C_s) * (C_s / C_f) ** 2)


def test_noise_leaves_out_c_p_and_the_bottom_plate():
    assert relations.NOISE_POWER.free_symbols == {k, temperature, C_s, C_r, C_f}


def test_settling_reduces_to_razavi():
    razavi = (C_f * C_s + C_f * C_L + C_s * C_L) / (G_m * C_f)
    assert same(sp.limit(relations.TAU_SETTLE.subs(RAZAVI), A0, sp.oo), razavi)


def test_linear_edge_is_slew_rate_times_tau():
    assert same(relations.LINEAR_EDGE, relations.SLEW_RATE * relations.TAU_SETTLE)


def test_rest_of_an_offset_is_a0_vos():
    d = relations.D_STEP.subs(relations.q_x, 0)
    rest = relations.REST.subs({sp.Symbol("d", real=True): d, sp.Symbol("r", real=True): relations.R_LEAK})
    assert same(rest, A0 * relations.V_os)


def test_numeric_functions_follow_the_forms():
    values = {C_s: 110e-15, C_f: 1.1e-12, C_r: 7e-15, C_p: 30e-15, C_L: 0.2e-12, A0: 300.0, G_m: 40e-6, T: 1e-6}
    args = caps(a0=300.0, c_r=7e-15, c_p=30e-15)
    assert relations.weight(**args) == pytest.approx(float(relations.WEIGHT.subs(values)), rel=1e-12)
    assert relations.leak_factor(**args) == pytest.approx(float(relations.R_LEAK.subs(values)), rel=1e-12)
    assert relations.leak_tau(period=1e-6, **args) == pytest.approx(float(relations.TAU_LEAK.subs(values)), rel=1e-9)
    tau = relations.settle_tau(c_l=0.2e-12, g_m=40e-6, **args)
    assert tau == pytest.approx(float(relations.TAU_SETTLE.subs(values)), rel=1e-12)
    power = relations.NOISE_POWER.subs({**values, k: relations.BOLTZMANN, temperature: 300.15})
    assert relations.noise_rms(110e-15, 1.1e-12, c_r=7e-15) == pytest.approx(math.sqrt(float(power)), rel=1e-12)


# ------------------------------------------------------------------
# Weight: two runs from mid-swing, VIN = VCM +- 0.5 V, over 10 steps
# ------------------------------------------------------------------
STEPS = 10


# Both runs start at one level, so their difference after n steps is 2 w a (1 - r^n)/(1 - r).
@pytest.mark.parametrize("c_r, c_p", [(0.0, 0.0), (C_R, 0.0), (0.0, C_P)])
def test_weight(tmp_path, c_r, c_p):
    runs = [{"name": "plus", "vin": VCM + SWING, "start": VCM + SWING},
            {"name": "minus", "vin": VCM - SWING, "start": VCM + SWING}]
    figures = integrator(tmp_path, runs, c_r=c_r, c_p=c_p, cycles=STEPS, reads=[0, STEPS])
    slopes = {run: (figures[f"m_{run}_{STEPS}"] - figures[f"m_{run}_0"]) / STEPS for run in ("plus", "minus")}
    measured = (slopes["plus"] - slopes["minus"]) / (2 * SWING)

    w = relations.weight(**caps(c_r=c_r, c_p=c_p))
    r = relations.leak_factor(**caps(c_r=c_r, c_p=c_p))
    read = w * (1 - r**STEPS) / (STEPS * (1 - r))
    assert measured == pytest.approx(read, rel=1e-4)

    # C_s/C_f, the infinite-gain form, reads 1.1 to 1.5 % high
    assert measured != pytest.approx(0.1 * (1 - r**STEPS) / (STEPS * (1 - r)), rel=5e-3)


# ------------------------------------------------------------------
# Leak: VIN = VCM from two start levels, 200 periods
# ------------------------------------------------------------------
LEAK_STEPS = 200


# reltol 1e-6: the leak is read from an 18 % fall of a difference, so charge must hold over 200 periods.
# With these ideal switches reltol 1e-4 reads the same.
def leak_run(folder, **changes):
    runs = [{"name": "high", "vin": VCM, "start": VCM + 0.5}, {"name": "low", "vin": VCM, "start": VCM + 0.1}]
    figures = integrator(folder, runs, cycles=LEAK_STEPS, reads=[0, LEAK_STEPS], reltol=1e-6, **changes)
    first = figures["m_high_0"] - figures["m_low_0"]
    last = figures[f"m_high_{LEAK_STEPS}"] - figures[f"m_low_{LEAK_STEPS}"]
    r = (last / first) ** (1 / LEAK_STEPS)
    return r, figures


@pytest.mark.parametrize("c_r, c_p", [(0.0, 0.0), (C_R, 0.0), (0.0, C_P)])
def test_leak(tmp_path, c_r, c_p):
    r, _ = leak_run(tmp_path, c_r=c_r, c_p=c_p)
    tau = -PERIOD / math.log(r)
    assert tau == pytest.approx(relations.leak_tau(period=PERIOD, **caps(c_r=c_r, c_p=c_p)), rel=1e-3)

    # Razavi's form, which leaves out C_r and C_p, reads 9.1 % long at C_r = 10 fF and 0.45 % short at
    # C_p = 0.5 pF
    razavi = relations.leak_tau(period=PERIOD, **caps())
    assert (tau == pytest.approx(razavi, rel=1e-3)) == (c_r == 0 and c_p == 0)


# ------------------------------------------------------------------
# Rest level: a known offset or charge per period
# ------------------------------------------------------------------
# One trace starts at VCM and one at the predicted rest; r comes from their difference, the rest level
# from the first trace's approach, M_rest = (M_n - r^n M_0)/(1 - r^n).
@pytest.mark.parametrize("v_os, q_x, c_r", [
    (2e-3, 0.0, 0.0),
    (-2e-3, 0.0, C_R),
    (0.0, 0.2e-15, 0.0),
    (0.0, -0.2e-15, C_R),
])
def test_rest_level(tmp_path, v_os, q_x, c_r):
    d = relations.step_offset(**caps(c_r=c_r), v_os=v_os, q_x=q_x)
    r = relations.leak_factor(**caps(c_r=c_r))
    rest = relations.rest_level(VCM, d, r)
    runs = [{"name": "vcm", "vin": VCM, "start": VCM}, {"name": "rest", "vin": VCM, "start": rest}]
    figures = integrator(tmp_path, runs, c_r=c_r, v_os=v_os, q_x=q_x, cycles=LEAK_STEPS,
                         reads=[0, LEAK_STEPS], reltol=1e-6)

    first = figures["m_vcm_0"] - figures["m_rest_0"]
    last = figures[f"m_vcm_{LEAK_STEPS}"] - figures[f"m_rest_{LEAK_STEPS}"]
    measured_r = (last / first) ** (1 / LEAK_STEPS)
    fall = measured_r**LEAK_STEPS
    measured = (figures[f"m_vcm_{LEAK_STEPS}"] - fall * figures["m_vcm_0"]) / (1 - fall)
    measured_d = (measured - VCM) * (1 - measured_r)
    assert measured - VCM == pytest.approx(rest - VCM, rel=1e-3)
    assert measured_d == pytest.approx(d, rel=1e-3)

    # (A0 + 1) V_os reads 1 % off; the offset's weight C_s/C_f reads 8.3 % off at C_r = 10 fF
    if v_os:
        assert measured - VCM != pytest.approx((POINT["a0"] + 1) * v_os, rel=1e-3)
        if c_r:
            assert measured_d != pytest.approx(relations.weight(**caps()) * v_os, rel=1e-3)


def test_rest_pct_of_the_rest_level():
    assert relations.rest_pct(1.7, VCM, 2.2) == pytest.approx(50.0)
    assert relations.rest_pct(1.0, VCM, 2.2) == pytest.approx(-20.0)


# ------------------------------------------------------------------
# Settling: the largest step, 50 mV, in one p2
# ------------------------------------------------------------------
BAND = 1e-3


# Time from S2 closing until MEM stays within BAND x |V_end - V_start| of V_end, V_end the MEM at the end
# of p2; the last sample outside the band is interpolated to the band's edge.
def settle_run(folder, vin, **changes):
    figures = integrator(folder, [{"name": "step", "vin": vin, "start": VCM}], maxstep=0.2e-9, trace=0, **changes)
    start, end = figures["s_step"], figures["m_step_1"]
    data = np.loadtxt(Path(folder) / "trace.txt")
    time, mem = data[:, 0], data[:, 1]
    limit = BAND * abs(end - start)
    window = (time > S2_CLOSES) & (time < P2_READ)
    outside = np.nonzero(window & (np.abs(mem - end) > limit))[0]
    assert outside.size and outside[-1] + 1 < time.size
    last = outside[-1]
    edge = end + math.copysign(limit, mem[last] - end)
    crossing = time[last] + (edge - mem[last]) * (time[last + 1] - time[last]) / (mem[last + 1] - mem[last])
    return crossing - S2_CLOSES, end - start


@pytest.mark.parametrize("vin, c_r", [(VCM + SWING, 0.0), (VCM - SWING, C_R)])
def test_linear_settling(tmp_path, vin, c_r):
    measured, step = settle_run(tmp_path, vin, c_r=c_r)
    assert measured == pytest.approx(relations.settle_time(step, **POINT, c_r=c_r), rel=0.01)

    # Razavi's constant without C_r reads 3.4 % short; ln(1/band) without the feedthrough jump 18 % short
    if c_r:
        assert measured != pytest.approx(relations.settle_time(step, **POINT), rel=0.01)
    tau = relations.settle_tau(**POINT, c_r=c_r)
    assert measured != pytest.approx(tau * math.log(1 / BAND), rel=0.01)


# I_max = 2 uA: MEM slews from 215 mV to 44 mV short of its end, then settles linearly
@pytest.mark.parametrize("knee", ["tanh", "clip"])
def test_slewing(tmp_path, knee):
    measured, step = settle_run(tmp_path, VCM + SWING, i_max=2e-6, knee=knee)
    assert measured == pytest.approx(relations.settle_time(step, **POINT, i_max=2e-6, knee=knee), rel=0.01)

    # the other knee's form misses by about (1 - ln 2) tau, 2 to 4 %; leaving out slewing, by 21 to 24 %
    other = "clip" if knee == "tanh" else "tanh"
    assert measured != pytest.approx(relations.settle_time(step, **POINT, i_max=2e-6, knee=other), rel=0.01)
    assert measured != pytest.approx(relations.settle_time(step, **POINT), rel=0.01)


# ------------------------------------------------------------------
# Sampled noise: .noise of each phase's network
# ------------------------------------------------------------------
# The output is the charge frozen on B over C_f, integrated from 1 mHz to 100 THz. In p2 the OTA is the
# noiseless ideal one; R_on = 1 Mohm makes R_on C_s 17 times the loop's time constant, so X holds as the
# relation takes it.
@pytest.mark.parametrize("c_r, c_p", [(0.0, 0.0), (C_R, C_P)])
def test_noise(tmp_path, c_r, c_p):
    sampled = noise_deck(tmp_path / "p1", "p1", c_r=c_r)
    integrated = noise_deck(tmp_path / "p2", "p2", c_r=c_r, c_p=c_p)
    predicted = relations.noise_rms(POINT["c_s"], POINT["c_f"], temp_c=27.0, c_r=c_r)
    assert sampled == pytest.approx(predicted / math.sqrt(2), rel=0.005)
    assert math.hypot(sampled, integrated) == pytest.approx(predicted, rel=0.01)

    # (2kT/C_s)(C_s/C_f)^2 without C_r reads 3.9 % low at C_r = 10 fF
    razavi = relations.noise_rms(POINT["c_s"], POINT["c_f"], temp_c=27.0)
    assert (math.hypot(sampled, integrated) == pytest.approx(razavi, rel=0.01)) == (c_r == 0)


# With R_on = 1 kohm the switches' noise reaches far past the loop's bandwidth, and the noiseless loop
# leaves 21 % less charge noise in p2 than the relation's ideal virtual ground.
def test_noise_of_fast_switches_in_p2(tmp_path):
    integrated = noise_deck(tmp_path, "p2", ron=1e3)
    share = relations.noise_rms(POINT["c_s"], POINT["c_f"], temp_c=27.0) / math.sqrt(2)
    assert 0.75 < integrated / share < 0.82


# ------------------------------------------------------------------
# Numeric functions: limits and bad input
# ------------------------------------------------------------------
SETTLE = {**POINT, "i_max": 2e-6}


@pytest.mark.parametrize("call, name", [
    (lambda: relations.weight(0.0, 1e-12, 100.0), "c_s"),
    (lambda: relations.weight(-1e-15, 1e-12, 100.0), "c_s"),
    (lambda: relations.weight(1e-13, 0.0, 100.0), "c_f"),
    (lambda: relations.weight(1e-13, 1e-12, 0.0), "a0"),
    (lambda: relations.weight(1e-13, 1e-12, -10.0), "a0"),
    (lambda: relations.leak_factor(1e-13, 1e-12, 100.0, c_r=-1e-21), "c_r"),
    (lambda: relations.leak_factor(1e-13, 1e-12, 100.0, c_p=-1e-21), "c_p"),
    (lambda: relations.leak_factor("garbled", 1e-12, 100.0), "c_s"),
    (lambda: relations.leak_factor(1e-13, float("nan"), 100.0), "c_f"),
    (lambda: relations.leak_factor(1e-13, 1e-12, None), "a0"),
    (lambda: relations.leak_tau(1e-13, 1e-12, 100.0, 0.0), "period"),
    (lambda: relations.step_offset(1e-13, 1e-12, 100.0, v_os="1 mV"), "v_os"),
    (lambda: relations.step_offset(1e-13, 1e-12, 100.0, q_x=float("inf")), "q_x"),
    (lambda: relations.rest_level(1.2, 1e-4, 1.0), "r"),
    (lambda: relations.rest_level(1.2, 1e-4, 0.0), "r"),
    (lambda: relations.rest_level(1.2, None, 0.99), "d"),
    (lambda: relations.rest_pct(1.5, 1.2, 1.2), "vth"),
    (lambda: relations.noise_rms(1e-13, 1e-12, temp_c=-273.15), "temperature"),
    (lambda: relations.noise_rms(1e-13, 1e-12, c_r=-1e-15), "c_r"),
    (lambda: relations.settle_tau(**{**POINT, "c_l": -1e-15}), "c_l"),
    (lambda: relations.settle_tau(**{**POINT, "g_m": 0.0}), "g_m"),
    (lambda: relations.settle_time(0.0, **SETTLE), "step"),
    (lambda: relations.settle_time(0.05, **{**SETTLE, "i_max": 0.0}), "i_max"),
    (lambda: relations.settle_time(0.05, **SETTLE, band=1.0), "band"),
    (lambda: relations.settle_time(0.05, **SETTLE, band=0.0), "band"),
    (lambda: relations.settle_time(0.05, **SETTLE, knee="soft"), "knee"),
])
def test_bad_input_is_refused(call, name):
    with pytest.raises(BadInput, match=rf"^{name} "):
        call()


def test_just_inside_each_limit():
    assert relations.leak_factor(1e-13, 1e-12, 1e-9, c_r=0.0, c_p=0.0) > 0
    assert relations.rest_level(1.2, 1e-4, 1 - 1e-9) == pytest.approx(1.2 + 1e5)
    assert relations.settle_time(0.05, **SETTLE, band=1 - 1e-9) >= 0
    assert relations.noise_rms(1e-13, 1e-12, temp_c=-273.0) > 0


def test_step_of_either_sign_settles_alike():
    assert relations.settle_time(-0.05, **SETTLE) == relations.settle_time(0.05, **SETTLE)
    assert relations.settle_time(-0.05, **POINT) == relations.settle_time(0.05, **POINT)


# The clip form picks slewing where the OTA's current would pass i_max, and linear settling where not.
def test_clip_form_picks_its_branch():
    tau = relations.settle_tau(**POINT)
    start = 0.05 * (1 + feedthrough())
    linear = relations.settle_time(0.05, **POINT)
    edge_current = start / (tau * relations.slew_rate(**POINT, i_max=1.0))
    for i_max, slews in [(edge_current * 1.01, False), (edge_current / 1.01, True)]:
        time = relations.settle_time(0.05, **POINT, i_max=i_max)
        assert (time > linear * (1 + 1e-12)) == slews
        assert time == pytest.approx(linear, rel=0.01)
    # more current settles sooner, in either order of the two
    low, high = (relations.settle_time(0.05, **POINT, i_max=i) for i in (1e-6, 4e-6))
    assert low > high
    high, low = (relations.settle_time(0.05, **POINT, i_max=i) for i in (4e-6, 1e-6))
    assert low > high


# A band wider than the linear edge is reached while slewing.
def test_clip_form_slewing_into_the_band():
    tiny = 1e-8
    rate = relations.slew_rate(**POINT, i_max=tiny)
    time = relations.settle_time(0.05, **POINT, i_max=tiny, band=0.5)
    start = 0.05 * (1 + feedthrough())
    assert time == pytest.approx((start - 0.5 * 0.05) / rate, rel=1e-9)


def test_noise_grows_with_c_r_and_falls_with_c_s():
    assert relations.noise_rms(1e-13, 1e-12, c_r=1e-14) > relations.noise_rms(1e-13, 1e-12)
    assert relations.noise_rms(2e-13, 2e-12) < relations.noise_rms(1e-13, 1e-12)
