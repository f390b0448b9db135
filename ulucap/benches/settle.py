# ------------------------------------------------------------------
# settle.py: context of the settle bench
# ------------------------------------------------------------------

import math

from ..errors import UlucapError
from . import integrator
from .inputs import KIT, positive

NAME = "settle"

MAX_STEP = 1e-9     # s
LEAD     = 2e-9     # s, MEM before the step is read this long before p2 rises

# tolerance on lif_neuron, that of the row's first sign-off because settling_agreement misses
TOLERANCE = {"reltol": 1e-5, "trtol": 1}


def context(design, netlists, dut="integrator", model_lib=KIT):
    """Context of the settle bench on DUT; the arguments are those of integrator.common."""
    found = integrator.common(design, netlists, dut, model_lib, TOLERANCE)
    swing, input_max = found["vth"] - found["vcm"], positive(design, integrator.BENCH, "spec", "input_max")
    step = found["weight_design"] * input_max
    if step > integrator.MID * swing:
        raise UlucapError(f"the largest step w input_max = {step:.4g} V is more than half the swing of "
                          f"{swing:.4g} V, so no level inside the swing takes it")
    found.update({"preset_steps": math.floor(integrator.MID * swing / step + 1e-9), "input_max": input_max,
                  "settle_predicted": positive(design, integrator.BENCH, "integrator", "predictions", "settle_s"),
                  "lead": LEAD, "max_step": MAX_STEP})
    return found
