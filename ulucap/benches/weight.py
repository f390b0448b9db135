# ------------------------------------------------------------------
# weight.py: context of the weight bench
# ------------------------------------------------------------------

from . import integrator
from .inputs import KIT, positive

NAME = "weight"

STEPS  = 16
TRAVEL = 0.4     # N w a of each weight trace, as a share of the swing from VCM to VTH


def context(design, netlists, dut="integrator", model_lib=KIT, spice_options=None):
    """Context of the weight bench on DUT; the arguments are those of integrator.common."""
    found = integrator.common(design, netlists, dut, model_lib, spice_options)
    steps, preset_input = integrator.preset(design, found, integrator.MID)
    amplitude = min(positive(design, integrator.BENCH, "spec", "input_max"),
                    TRAVEL * (found["vth"] - found["vcm"]) / (STEPS * found["weight_design"]))
    found.update({"preset_steps": steps, "preset_input": preset_input, "steps": STEPS, "amplitude": amplitude,
                  "weight_predicted": positive(design, integrator.BENCH, "integrator", "predictions", "weight"),
                  "max_step": integrator.RUN_MAX_STEP})
    return found
