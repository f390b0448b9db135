# ------------------------------------------------------------------
# relations.py: integrator relations from charge conservation
# ------------------------------------------------------------------

import math

import sympy as sp

from .errors import BadInput

# ------------------------------------------------------------------
# Symbols
# ------------------------------------------------------------------
# Voltages are taken from VCM. C_r is the switched top-plate node B (between S2, S3 and C_s), C_p the
# virtual ground X, C_L the load at MEM besides C_f. The OTA drives MEM with G_m (V_os - v_X) into an
# output resistance A0/G_m returned to VCM, so V_os is its offset referred to the + input.
C_s, C_f, C_r, C_p, C_L = sp.symbols("C_s C_f C_r C_p C_L", positive=True)
A0, G_m, T, k, temperature = sp.symbols("A0 G_m T k temperature", positive=True)
I_max = sp.Symbol("I_max", positive=True)
V_in, V_os, q_x, M = sp.symbols("V_in V_os q_x M", real=True)
E, u = sp.symbols("E u", positive=True)

BOLTZMANN = 1.380649e-23   # J/K
KELVIN    = 273.15         # K at 0 C


# OTA at DC: MEM from the voltage at X
def _ota(v_x):
    return A0 * (V_os - v_x)


# ------------------------------------------------------------------
# One clock period
# ------------------------------------------------------------------
# State: M, the MEM at the end of the last p2. q_x is the net charge the switches leave per period on the
# node that X and B form in p2 (S3's injection on B, S2's share on X).
def _derive_period():
    v_x0 = sp.Symbol("v_x0", real=True)
    v_x0 = sp.solve(sp.Eq(M, _ota(v_x0)), v_x0)[0]
    q_x0 = (C_f + C_p) * v_x0 - C_f * M

    # p1: X floats on C_f and C_p, B and A are driven
    v_x1, v_m1 = sp.symbols("v_x1 v_m1", real=True)
    p1 = sp.solve([sp.Eq((C_f + C_p) * v_x1 - C_f * v_m1, q_x0), sp.Eq(v_m1, _ota(v_x1))], [v_x1, v_m1], dict=True)[0]
    q_b1 = C_s * (0 - V_in) + C_r * 0

    # p2: A at VCM, B joined to X
    v_x2, v_m2 = sp.symbols("v_x2 v_m2", real=True)
    held = (C_f + C_p) * p1[v_x1] - C_f * p1[v_m1] + q_b1 + q_x
    joined = (C_s + C_r + C_p + C_f) * v_x2 - C_f * v_m2
    p2 = sp.solve([sp.Eq(joined, held), sp.Eq(v_m2, _ota(v_x2))], [v_x2, v_m2], dict=True)[0]
    return sp.simplify(p1[v_m1] - M), sp.expand(p2[v_m2])


HOLD_P1, MEM_NEXT = _derive_period()

# MEM_NEXT = r M + w V_in + d
R_LEAK = sp.simplify(sp.diff(MEM_NEXT, M))
WEIGHT = sp.simplify(sp.diff(MEM_NEXT, V_in))
D_STEP = sp.simplify(MEM_NEXT.subs({M: 0, V_in: 0}))
D_PER_VOLT   = sp.simplify(sp.diff(D_STEP, V_os))
D_PER_CHARGE = sp.simplify(sp.diff(D_STEP, q_x))
TAU_LEAK = -T / sp.log(R_LEAK)

# fixed point of M -> r M + d, taken from VCM
_r, _d = sp.symbols("r d", real=True)
REST = sp.solve(sp.Eq(M, _r * M + _d), M)[0]


# ------------------------------------------------------------------
# Sampled noise
# ------------------------------------------------------------------
# Node capacitance matrix of an element list; node "0" is ground.
def _capacitance(nodes, elements):
    matrix = sp.zeros(len(nodes))
    for first, second, value in elements:
        for one, other in ((first, second), (second, first)):
            if one in nodes:
                i = nodes.index(one)
                matrix[i, i] += value
                if other in nodes:
                    matrix[i, nodes.index(other)] -= value
    return matrix


# In thermal equilibrium the node charges have covariance kT times the capacitance matrix, so the charge
# frozen on B when S3 opens (p1) and when S2 opens (p2, X an ideal ground) has variance kT K[B, B].
# Left out: the OTA's own noise, its finite gain, and X's motion in p2, which lowers the p2 part when the
# switches are faster than the loop. C_p and the bottom plate's parasitic C_a do not enter K[B, B].
def _derive_noise():
    c_a = sp.Symbol("C_a", positive=True)

    # one capacitance matrix in both phases, X counting as ground in p2
    elements = [("A", "B", C_s), ("A", "0", c_a), ("B", "0", C_r)]
    frozen = 2 * _capacitance(["A", "B"], elements)[1, 1]
    to_mem = sp.limit(D_PER_CHARGE, A0, sp.oo)
    return sp.simplify(k * temperature * frozen * to_mem**2)


NOISE_POWER = _derive_noise()


# ------------------------------------------------------------------
# Settling in p2
# ------------------------------------------------------------------
# Nodes X (with C_s + C_r + C_p) and MEM (C_L), C_f between them, the OTA as above. X and B hold a
# conserved charge, so the response has one pole besides the one at zero.
C_X = C_s + C_r + C_p
K_P2 = sp.Matrix([[C_X + C_f, -C_f], [-C_f, C_L + C_f]])
G_P2 = sp.Matrix([[0, 0], [G_m, G_m / A0]])


def _derive_settling():
    inverse = K_P2.inv()
    poles = [p for p in (inverse * G_P2).eigenvals() if sp.simplify(p) != 0]
    tau = sp.simplify(1 / poles[0])

    # S2 closing: the sampled charge C_s V_in shares over the capacitors before the OTA acts; the jump is
    # taken against the step from VCM
    jump = K_P2.LUsolve(sp.Matrix([-C_s * V_in, 0]))[1]
    feedthrough = sp.simplify(-jump / (WEIGHT * V_in))

    # MEM moves at K^-1[MEM, MEM] times the OTA current, limited or not
    slew = sp.simplify(inverse[1, 1] * I_max)
    edge = sp.solve(sp.Eq(E / (tau * inverse[1, 1]), I_max), E)[0]

    # tanh-limited current: dE/dt = -slew tanh(E/edge)
    knee = sp.integrate(1 / sp.tanh(u), u)
    return tau, feedthrough, slew, sp.simplify(edge), knee


TAU_SETTLE, FEEDTHROUGH, SLEW_RATE, LINEAR_EDGE, TANH_TIME = _derive_settling()


# ------------------------------------------------------------------
# Numeric functions
# ------------------------------------------------------------------
_ARGUMENTS = (C_s, C_f, C_r, C_p, A0)
_r_leak       = sp.lambdify(_ARGUMENTS, R_LEAK, "math")
_weight       = sp.lambdify(_ARGUMENTS, WEIGHT, "math")
_per_volt     = sp.lambdify(_ARGUMENTS, D_PER_VOLT, "math")
_per_charge   = sp.lambdify(_ARGUMENTS, D_PER_CHARGE, "math")
_noise        = sp.lambdify((C_s, C_f, C_r, k, temperature), NOISE_POWER, "math")
_SETTLING     = (C_s, C_f, C_r, C_p, C_L, G_m, A0)
_tau_settle   = sp.lambdify(_SETTLING, TAU_SETTLE, "math")
_feedthrough  = sp.lambdify(_SETTLING, FEEDTHROUGH, "math")
_slew_rate    = sp.lambdify(_SETTLING + (I_max,), SLEW_RATE, "math")
_edge         = sp.lambdify(_SETTLING + (I_max,), LINEAR_EDGE, "math")
_tanh_time    = sp.lambdify(u, TANH_TIME, "math")
_rest         = sp.lambdify((_r, _d), REST, "math")


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BadInput(f"{name} must be a number; got {value!r}") from None
    if not math.isfinite(number):
        raise BadInput(f"{name} must be finite; got {value!r}")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise BadInput(f"{name} must be positive; got {value!r}")
    return number


def _not_negative(name, value):
    number = _number(name, value)
    if number < 0:
        raise BadInput(f"{name} must not be negative; got {value!r}")
    return number


def _caps(c_s, c_f, c_r, c_p, a0):
    return (_positive("c_s", c_s), _positive("c_f", c_f), _not_negative("c_r", c_r),
            _not_negative("c_p", c_p), _positive("a0", a0))


# per-step weight w, MEM change per volt of VIN - VCM
def weight(c_s, c_f, a0, c_r=0.0, c_p=0.0):
    return _weight(*_caps(c_s, c_f, c_r, c_p, a0))


# leak factor r per clock period
def leak_factor(c_s, c_f, a0, c_r=0.0, c_p=0.0):
    return _r_leak(*_caps(c_s, c_f, c_r, c_p, a0))


# leak time constant -T/ln(r), s
def leak_tau(c_s, c_f, a0, period, c_r=0.0, c_p=0.0):
    r = leak_factor(c_s, c_f, a0, c_r, c_p)
    return -_positive("period", period) / math.log(r)


# MEM change per period at MEM = VIN = VCM, from the OTA offset (V, at its + input) and the switches' net
# charge left on X and B (C); positive charge moves MEM down
def step_offset(c_s, c_f, a0, c_r=0.0, c_p=0.0, v_os=0.0, q_x=0.0):
    caps = _caps(c_s, c_f, c_r, c_p, a0)
    return _per_volt(*caps) * _number("v_os", v_os) + _per_charge(*caps) * _number("q_x", q_x)


# MEM's rest level VCM + d/(1 - r), V
def rest_level(vcm, d, r):
    r = _positive("r", r)
    if r >= 1:
        raise BadInput(f"r must be below 1 for MEM to rest; got {r!r}")
    return _number("vcm", vcm) + _rest(r, _number("d", d))


# rest level as a share of the reset-to-threshold swing, %
def rest_pct(m_rest, vcm, vth):
    swing = _number("vth", vth) - _number("vcm", vcm)
    if swing == 0:
        raise BadInput(f"vth must differ from vcm; both are {vcm!r}")
    return 100 * (_number("m_rest", m_rest) - vcm) / swing


# rms sampled noise per step at MEM, both phases, V
def noise_rms(c_s, c_f, temp_c=27.0, c_r=0.0):
    kelvin = _positive("temperature in K", _number("temp_c", temp_c) + KELVIN)
    power = _noise(_positive("c_s", c_s), _positive("c_f", c_f), _not_negative("c_r", c_r), BOLTZMANN, kelvin)
    return math.sqrt(power)


def _settle_args(c_s, c_f, c_l, g_m, a0, c_r, c_p):
    c_s, c_f, c_r, c_p, a0 = _caps(c_s, c_f, c_r, c_p, a0)
    return c_s, c_f, c_r, c_p, _not_negative("c_l", c_l), _positive("g_m", g_m), a0


# small-signal settling time constant in p2, s
def settle_tau(c_s, c_f, c_l, g_m, a0, c_r=0.0, c_p=0.0):
    return _tau_settle(*_settle_args(c_s, c_f, c_l, g_m, a0, c_r, c_p))


# MEM's slew rate at OTA current i_max, V/s
def slew_rate(c_s, c_f, c_l, g_m, a0, i_max, c_r=0.0, c_p=0.0):
    return _slew_rate(*_settle_args(c_s, c_f, c_l, g_m, a0, c_r, c_p), _positive("i_max", i_max))


# Time from S2 closing until MEM stays within band x |step| of its end, s. The OTA is single-pole with its
# current limited at +-i_max: knee "clip" slews at i_max and then settles linearly; knee "tanh" carries
# i_max tanh(g_m v / i_max). The feedthrough jump at S2 closing is taken for a step from VCM.
def settle_time(step, c_s, c_f, c_l, g_m, a0, c_r=0.0, c_p=0.0, i_max=None, band=1e-3, knee="clip"):
    args = _settle_args(c_s, c_f, c_l, g_m, a0, c_r, c_p)
    size = abs(_number("step", step))
    if size == 0:
        raise BadInput("step must not be zero")
    band = _positive("band", band)
    if band >= 1:
        raise BadInput(f"band must be below 1; got {band!r}")
    if knee not in ("clip", "tanh"):
        raise BadInput(f"knee must be 'clip' or 'tanh'; got {knee!r}")
    tau = _tau_settle(*args)
    start = size * (1 + _feedthrough(*args))
    end = band * size
    if i_max is None:
        return tau * math.log(start / end)

    # the OTA's current reaches i_max at `edge` from the end
    i_max = _positive("i_max", i_max)
    rate, edge = _slew_rate(*args, i_max), _edge(*args, i_max)
    if knee == "tanh":
        return tau * (_tanh_time(start / edge) - _tanh_time(end / edge))
    if start <= edge:
        return tau * math.log(start / end)
    if end >= edge:
        return (start - end) / rate
    return (start - edge) / rate + tau * math.log(edge / end)
