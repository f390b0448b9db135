# ------------------------------------------------------------------
# caps.py: sizing of C_s, C_f and the unit MIM capacitor
# ------------------------------------------------------------------

import math
from decimal import Decimal

from ..errors import Infeasible
from ..kit import sky130
from ..spec import show

BOLTZMANN  = 1.380649e-23    # J/K
NOISE_TEMP = 85.0           # C, the hottest corner

# ------------------------------------------------------------------
# Unit and ratio limits
# ------------------------------------------------------------------
# Magic's rule capm.1 allows a MIM side of 1.0 um, but the kit's generator draws no side under 2.0 um or over
# 30 um. The upper limit of 20 um keeps a unit near 0.8 pF and the array's routing short.
SIDE_MIN  = 2.0     # um
SIDE_MAX  = 20.0    # um
SIDE_GRID = 0.01    # um, so that half a side lies on Magic's 5 nm grid

# The weight row judges the measured weight against the drawn ratio n_s/n_f, so the request only has to be
# met to a fraction of that row's 2 %.
RATIO_TOLERANCE = 0.01
UNITS_MAX       = 256    # active units, C_s and C_f together


# ------------------------------------------------------------------
# Quantities
# ------------------------------------------------------------------

def quantity(value, unit):
    return show(Decimal(f"{value:.3g}"), unit)


def kt(celsius=NOISE_TEMP):
    return BOLTZMANN * (celsius + 273.15)


# sampled noise per step, V rms
def noise_step(c_s, c_f, celsius=NOISE_TEMP):
    return math.sqrt(2 * kt(celsius) / c_s) * (c_s / c_f)


# least C_s for a noise at a drawn weight
def c_s_for_noise(noise, weight, celsius=NOISE_TEMP):
    return 2 * kt(celsius) * weight ** 2 / noise ** 2


def unit_capacitance(side):
    return sky130.MIM_FF_PER_UM2 * 1e-15 * side ** 2


# ------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------

# Both counts are even, so that each kind is placed in pairs point-symmetric about the array's centre and the
# centroids coincide exactly.
def counts(weight):
    for n_s in range(2, UNITS_MAX + 1, 2):
        n_f = 2 * round(n_s / weight / 2)
        if n_f < 2 or n_s + n_f > UNITS_MAX:
            break
        if abs(n_s / n_f - weight) <= RATIO_TOLERANCE * weight:
            yield n_s, n_f


def _side(c_s, n_s):
    side = math.sqrt(c_s / n_s / (sky130.MIM_FF_PER_UM2 * 1e-15))
    side = math.ceil(round(side / SIDE_GRID, 6)) * SIDE_GRID
    return round(max(side, SIDE_MIN), 2)


# ------------------------------------------------------------------
# Map
# ------------------------------------------------------------------

# Rows and columns of the active units: room for all of them, an even number of places so that no lone centre
# place is left, and the fewest places once the ring of dummies is added. Ties go to the wider array, because
# the routing channels make each unit's place taller than wide.
def active_shape(active):
    best = None
    for rows in range(1, active + 1):
        columns = math.ceil(active / rows)
        if rows * columns % 2:
            columns += 1
        key = ((rows + 2) * (columns + 2), columns < rows, abs(columns - rows))
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


# Rows of letters, top row first: pairs of places point-symmetric about the centre, nearest first, take C_s,
# then C_f, then the dummies; a full ring of dummies goes around them.
def arrange(n_s, n_f):
    if n_s % 2 or n_f % 2 or n_s < 2 or n_f < 2:
        raise ValueError(f"n_s = {n_s} and n_f = {n_f} must both be even and at least 2")
    rows, columns = active_shape(n_s + n_f)
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    places = sorted(((r, c) for r in range(rows) for c in range(columns)),
                    key=lambda p: ((p[0] - centre[0]) ** 2 + (p[1] - centre[1]) ** 2, p))
    letters, done = {}, set()
    queue = ["S"] * (n_s // 2) + ["F"] * (n_f // 2)
    for place in places:
        if place in done:
            continue
        partner = (rows - 1 - place[0], columns - 1 - place[1])
        letter = queue.pop(0) if queue else "D"
        letters[place] = letters[partner] = letter
        done |= {place, partner}
    body = ["".join(letters[(r, c)] for c in range(columns)) for r in range(rows)]
    return ["D" * (columns + 2)] + ["D" + row + "D" for row in body] + ["D" * (columns + 2)]


# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------

def size(spec):
    weight, noise = spec.weight, spec.noise

    # C_s that the noise needs at the requested weight
    need = c_s_for_noise(noise, weight)
    if need > spec.cs_max:
        raise Infeasible(f"integrator.noise = {quantity(noise, 'V')} needs C_s >= {quantity(need, 'F')} at "
                         f"{NOISE_TEMP:g} C; integrator.cs_max allows {quantity(spec.cs_max, 'F')}")

    # fewest units whose side is in range
    found = list(counts(weight))
    if not found:
        raise Infeasible(f"integrator.weight = {weight:g} is no ratio of even unit counts n_s/n_f within "
                         f"{100 * RATIO_TOLERANCE:g} % with at most {UNITS_MAX} units")
    for n_s, n_f in found:
        side = _side(c_s_for_noise(noise, n_s / n_f), n_s)
        if side <= SIDE_MAX:
            break
    else:
        raise Infeasible(f"integrator.noise = {quantity(noise, 'V')} needs units over {SIDE_MAX:g} um a side "
                         f"even at n_s = {n_s}, the most that integrator.weight = {weight:g} allows within "
                         f"{UNITS_MAX} units")

    # drawn values
    unit = unit_capacitance(side)
    c_s, c_f = n_s * unit, n_f * unit
    if c_s > spec.cs_max * (1 + 1e-9):
        why = (f"units of at least {SIDE_MIN:g} um a side" if side == SIDE_MIN else
               f"integrator.noise = {quantity(noise, 'V')} at the drawn weight {n_s}/{n_f}")
        raise Infeasible(f"{why} give C_s = {n_s} x {side:g} um squares = {quantity(c_s, 'F')}; "
                         f"integrator.cs_max allows {quantity(spec.cs_max, 'F')}")
    return {"unit": {"side_um": side, "c_f": unit}, "n_s": n_s, "n_f": n_f, "c_s": c_s, "c_f": c_f,
            "weight_design": n_s / n_f, "map": arrange(n_s, n_f)}


# printed lines of a sized array
def report(integrator, spec):
    unit = integrator["unit"]
    drawn = integrator["weight_design"]
    lines = [f"unit MIM capacitor {unit['side_um']:g} um square, {quantity(unit['c_f'], 'F')} "
             f"at {sky130.MIM_FF_PER_UM2:g} fF/um2",
             f"C_s = {integrator['n_s']} units, {quantity(integrator['c_s'], 'F')}; "
             f"C_f = {integrator['n_f']} units, {quantity(integrator['c_f'], 'F')}",
             f"weight n_s/n_f = {drawn:.5g} against {spec.weight:g} requested "
             f"({100 * (drawn / spec.weight - 1):+.2f} %)",
             f"sampled noise per step at {NOISE_TEMP:g} C: "
             f"{quantity(noise_step(integrator['c_s'], integrator['c_f']), 'V')} rms against "
             f"{quantity(spec.noise, 'V')}",
             "array map, top row first (S C_s, F C_f, D dummy):"]
    return lines + [f"  {row}" for row in integrator["map"]]
