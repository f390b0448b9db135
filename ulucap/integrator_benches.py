# ------------------------------------------------------------------
# integrator_benches.py: contexts of the integrator's and neuron's benches
# ------------------------------------------------------------------

import math

from .errors import UlucapError
from .kit import sky130

BENCHES = ("weight", "settle", "leak", "drift", "supply")
DUTS    = ("integrator", "lif_neuron")
KIT     = "kit"

# clock edges, s
EDGE  = 1e-9     # rise and fall of every phase
GAP   = 10e-9    # from one phase low to the other rising
EARLY = 5e-9     # p1e falls before p1

# run lengths, steps or cycles
WEIGHT_STEPS  = 16
LEAK_CYCLES   = 200
DRIFT_STEPS   = 50
SUPPLY_CYCLES = 50

# levels, as shares of the swing from VCM to VTH
MID             = 0.5
LEAK_HIGH       = 0.75
LEAK_LOW        = 0.25
WEIGHT_TRAVEL   = 0.4     # N w a of each weight trace
LEVEL_TOLERANCE = 0.25    # a start level is reached within this of its target

# largest time steps, s
SETTLE_MAX_STEP = 1e-9
SETTLE_LEAD     = 2e-9     # MEM before the step is read this long before p2 rises
RUN_MAX_STEP    = 10e-9


# ------------------------------------------------------------------
# design.json
# ------------------------------------------------------------------

def _read(design, *keys):
    found = design
    for depth, key in enumerate(keys):
        if not isinstance(found, dict) or key not in found:
            raise UlucapError(f"design.json has no {'.'.join(keys[:depth + 1])}, which the integrator benches need")
        found = found[key]
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        raise UlucapError(f"design.json gives {'.'.join(keys)} = {found!r}, not a finite number")
    return float(found)


def _positive(design, *keys):
    value = _read(design, *keys)
    if value <= 0:
        raise UlucapError(f"design.json gives {'.'.join(keys)} = {value!r}, which must be positive")
    return value


# ------------------------------------------------------------------
# each bench's own part
# ------------------------------------------------------------------

# the fewest steps of at most input_max that bring MEM from VCM to a share of the swing, and their input
def _preset(design, common, share):
    swing, weight = common["vth"] - common["vcm"], common["weight_design"]
    steps = math.ceil(share * swing / (weight * _positive(design, "spec", "input_max")) - 1e-9)
    return steps, share * swing / (steps * weight)


def _weight(design, common):
    steps, preset_input = _preset(design, common, MID)
    amplitude = min(_positive(design, "spec", "input_max"),
                    WEIGHT_TRAVEL * (common["vth"] - common["vcm"]) / (WEIGHT_STEPS * common["weight_design"]))
    return {"preset_steps": steps, "preset_input": preset_input, "steps": WEIGHT_STEPS, "amplitude": amplitude,
            "weight_predicted": _positive(design, "integrator", "predictions", "weight"), "max_step": RUN_MAX_STEP}


def _settle(design, common):
    swing, input_max = common["vth"] - common["vcm"], _positive(design, "spec", "input_max")
    step = common["weight_design"] * input_max
    if step > MID * swing:
        raise UlucapError(f"the largest step w input_max = {step:.4g} V is more than half the swing of "
                          f"{swing:.4g} V, so no level inside the swing takes it")
    return {"preset_steps": math.floor(MID * swing / step + 1e-9), "input_max": input_max,
            "settle_predicted": _positive(design, "integrator", "predictions", "settle_s"), "lead": SETTLE_LEAD,
            "max_step": SETTLE_MAX_STEP}


def _leak(design, common):
    steps, input_high = _preset(design, common, LEAK_HIGH)
    return {"preset_steps": steps, "input_high": input_high, "input_low": input_high * LEAK_LOW / LEAK_HIGH,
            "cycles": LEAK_CYCLES, "tau_predicted": _positive(design, "integrator", "predictions", "tau_s"),
            "tau_request": _positive(design, "spec", "tau_leak"), "max_step": RUN_MAX_STEP}


def _drift(design, common):
    steps, preset_input = _preset(design, common, MID)
    r = _read(design, "integrator", "predictions", "r")
    if not 0 < r < 1:
        raise UlucapError(f"design.json gives integrator.predictions.r = {r!r}, which must lie between 0 and 1")
    return {"preset_steps": steps, "preset_input": preset_input, "steps": DRIFT_STEPS, "r_predicted": r,
            "rest_predicted": _read(design, "integrator", "predictions", "rest_v"), "max_step": RUN_MAX_STEP}


def _supply(design, common):
    return {"cycles": SUPPLY_CYCLES, "input_max": _positive(design, "spec", "input_max"), "max_step": RUN_MAX_STEP}


_PARTS = {"weight": _weight, "settle": _settle, "leak": _leak, "drift": _drift, "supply": _supply}


# ------------------------------------------------------------------
# context of one bench
# ------------------------------------------------------------------

def context(design, name, netlists, dut="integrator", model_lib=KIT, spice_options=None):
    """Context of bench NAME on DUT from DESIGN (design.json), with NETLISTS (one path or several) holding DUT.

    model_lib is "kit" for the kit's model library, None for none (macromodels), or a path. spice_options
    (such as "reltol=1e-6") goes to an .options line; None writes none.
    """
    if name not in BENCHES:
        raise UlucapError(f"no integrator bench {name!r}; the benches are {', '.join(BENCHES)}")
    if dut not in DUTS:
        raise UlucapError(f"the integrator benches have no device under test {dut!r}; they know {', '.join(DUTS)}")
    if isinstance(netlists, (str, bytes)) or not hasattr(netlists, "__iter__"):
        netlists = [netlists]
    netlists = [str(path) for path in netlists]
    if not netlists:
        raise UlucapError("the integrator benches need the netlist that holds the device under test")
    if model_lib == KIT:
        model_lib = sky130.model_lib()

    common = {"model_lib": None if model_lib is None else str(model_lib), "netlists": netlists,
              "spice_options": spice_options, "dut": dut,
              "vdd": _positive(design, "vdd"), "vcm": _positive(design, "vcm"), "ibias": _positive(design, "ibias"),
              "c_load": _read(design, "c_load"), "fclk": _positive(design, "spec", "fclk"),
              "vth": _positive(design, "spec", "vth"), "weight_design": _positive(design, "integrator", "weight_design"),
              "edge": EDGE, "gap": GAP, "early": EARLY, "level_tolerance": LEVEL_TOLERANCE}
    if common["vth"] <= common["vcm"]:
        raise UlucapError(f"design.json gives spec.vth = {common['vth']} V, at or below vcm = {common['vcm']} V")
    if common["c_load"] < 0:
        raise UlucapError(f"design.json gives c_load = {common['c_load']!r}, which must not be negative")
    if dut == "lif_neuron":
        common["vddd"] = _positive(design, "spec", "vddd")
    common.update(_PARTS[name](design, common))
    return common
