# ------------------------------------------------------------------
# lower_limit.py: context of the lower-limit bench
# ------------------------------------------------------------------

import math

from ..errors import UlucapError
from . import inputs
from .inputs import KIT, number, positive
from .integrator import DUTS, EARLY, EDGE, GAP, RUN_MAX_STEP

NAME  = "lower_limit"
BENCH = "the lower-limit bench"

# input sequence
INHIBIT_STEPS = 50       # full inhibitory steps, VIN = VCM - input_max
ROOM          = 2        # weak steps after them, as a multiple of the hard limit's count
WEAK_INPUT    = 11e-3    # V, VIN - VCM of each weak step
RISE          = 5e-3     # V, MEM's first rise that is counted
# A weak step of w a = 1.1 mV passes the rise at the fifth step by 10 %, so that a hard limit reads five steps
# with a weight up to 9 % low; 10 mV would put the rise exactly on the fifth step.

# The least MEM clears its 0.7 V row by less than a tenth of the limit (25 mV at ss_hv on the schematic), so the
# bench keeps the tight tolerance whatever the configuration sets.
TOLERANCE = "reltol=1e-5 trtol=1"

# read figures
FIGURES = ("floor_v", "rise_steps", "model_steps", "x_dev_mv", "least_v")


# ------------------------------------------------------------------
# context and figures
# ------------------------------------------------------------------

# steps of a hard limit at L: MEM stands at L after the inhibition and rises w a each weak step
def model_steps(weight, weak_input=WEAK_INPUT, rise=RISE):
    return math.ceil(rise / (weight * weak_input) - 1e-9)


def context(design, netlists, dut="integrator", model_lib=KIT, spice_options=None, corner=None,
            excite_steps=None):
    """Context of the lower-limit bench on DUT from DESIGN (design.json), with NETLISTS holding DUT.

    model_lib is "kit" for the kit's model library, None for none (macromodels), or a path. corner names one of
    the kit's corners for its process, temperature and supplies; None writes tt, no temperature and the design's
    supplies, as signoff sets them per corner. excite_steps None runs ROOM times the hard limit's count.
    """
    if dut not in DUTS:
        raise UlucapError(f"the lower-limit bench has no device under test {dut!r}; it knows {', '.join(DUTS)}")
    found, facts = inputs.deck(BENCH, netlists, model_lib, corner, spice_options)

    # design figures
    vdd, vcm = positive(design, BENCH, "vdd"), positive(design, BENCH, "vcm")
    weight = positive(design, BENCH, "integrator", "weight_design")
    input_max = positive(design, BENCH, "spec", "input_max")
    vth = positive(design, BENCH, "spec", "vth")
    c_load = number(design, BENCH, "c_load")
    if vth <= vcm:
        raise UlucapError(f"design.json gives spec.vth = {vth} V, at or below vcm = {vcm} V")
    if c_load < 0:
        raise UlucapError(f"design.json gives c_load = {c_load!r}, which must not be negative")
    if input_max >= vcm:
        raise UlucapError(f"design.json gives spec.input_max = {input_max} V, which takes VIN to or below 0 V "
                          f"from vcm = {vcm} V")
    scale = facts["vdd"] / vdd if corner else 1.0
    steps = model_steps(weight)
    if excite_steps is None:
        excite_steps = ROOM * steps

    found.update({"dut": dut, "vdd": vdd * scale, "vcm": vcm, "ibias": positive(design, BENCH, "ibias"),
                  "c_load": c_load, "fclk": positive(design, BENCH, "spec", "fclk"), "vth": vth,
                  "weight_design": weight, "inhibit_input": input_max, "weak_input": WEAK_INPUT,
                  "inhibit_steps": INHIBIT_STEPS, "excite_steps": excite_steps, "rise": RISE,
                  "model_steps": steps, "edge": EDGE, "gap": GAP, "early": EARLY,
                  "max_step": RUN_MAX_STEP, "tolerance": TOLERANCE})
    if dut == "lif_neuron":
        found["vddd"] = positive(design, BENCH, "spec", "vddd") * scale
    return found


# the bench's figures from ngspice's printed values; a missing or broken one fails
def read(values):
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise UlucapError(f"the lower-limit bench printed no {', '.join(missing)}")
    found = {name: values[name] for name in FIGURES}
    for name in ("rise_steps", "model_steps"):
        if found[name] != int(found[name]) or found[name] < 1:
            raise UlucapError(f"the lower-limit bench printed {name} = {found[name]!r}, not a count of steps")
    if found["x_dev_mv"] < 0:
        raise UlucapError(f"the lower-limit bench printed x_dev_mv = {found['x_dev_mv']!r}, below zero")
    return found
