# ------------------------------------------------------------------
# integrator.py: clocks and common context of the integrator's benches
# ------------------------------------------------------------------

import math

from ..errors import UlucapError
from . import inputs
from .inputs import number, positive

BENCH = "the integrator benches"
DUTS  = ("integrator", "lif_neuron")

# clock edges, s
EDGE  = 1e-9     # rise and fall of every phase
GAP   = 10e-9    # from one phase low to the other rising
EARLY = 5e-9     # p1e falls before p1

# levels, as shares of the swing from VCM to VTH
MID             = 0.5
LEVEL_TOLERANCE = 0.25    # a start level is reached within this of its target

# largest time step, s
RUN_MAX_STEP = 10e-9

# start of a bench on lif_neuron
WARM_UP    = 1               # periods from the .ic start to the first read
START_NETS = ("mem", "x")    # lif_neuron's nets that the .ic start sets

# The integrator's decks keep the tolerance of their rows' first sign-off, whatever the configuration sets.
INTEGRATOR_TOLERANCE = {"reltol": 1e-5, "trtol": 1}


# ------------------------------------------------------------------
# context shared by the benches
# ------------------------------------------------------------------

def common(design, netlists, dut, model_lib, tolerance):
    """Context that every integrator bench on DUT takes from DESIGN (design.json), with NETLISTS (one path or
    several) holding DUT.

    model_lib is "kit" for the kit's model library, None for none (macromodels), or a path. tolerance holds the
    bench's reltol and trtol on lif_neuron, which its deck's own .options line names.
    """
    if dut not in DUTS:
        raise UlucapError(f"the integrator benches have no device under test {dut!r}; they know {', '.join(DUTS)}")
    netlists = inputs.paths(netlists, BENCH)
    model_lib = inputs.library(model_lib)

    found = {"model_lib": model_lib, "netlists": netlists, "dut": dut,
             "vdd": positive(design, BENCH, "vdd"), "vcm": positive(design, BENCH, "vcm"),
             "ibias": positive(design, BENCH, "ibias"), "c_load": number(design, BENCH, "c_load"),
             "fclk": positive(design, BENCH, "spec", "fclk"), "vth": positive(design, BENCH, "spec", "vth"),
             "weight_design": positive(design, BENCH, "integrator", "weight_design"),
             "edge": EDGE, "gap": GAP, "early": EARLY, "level_tolerance": LEVEL_TOLERANCE}
    if found["vth"] <= found["vcm"]:
        raise UlucapError(f"design.json gives spec.vth = {found['vth']} V, at or below vcm = {found['vcm']} V")
    if found["c_load"] < 0:
        raise UlucapError(f"design.json gives c_load = {found['c_load']!r}, which must not be negative")
    if dut == "lif_neuron":
        found.update({"vddd": positive(design, BENCH, "spec", "vddd"), "warm_up": WARM_UP, "start_nets": START_NETS})
        found.update(tolerance)
    else:
        found.update(INTEGRATOR_TOLERANCE)
    return found


# the fewest steps of at most input_max that bring MEM from VCM to a share of the swing, and their input
def preset(design, shared, share):
    swing, weight = shared["vth"] - shared["vcm"], shared["weight_design"]
    steps = math.ceil(share * swing / (weight * positive(design, BENCH, "spec", "input_max")) - 1e-9)
    return steps, share * swing / (steps * weight)
