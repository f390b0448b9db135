# ------------------------------------------------------------------
# drift.py: context of the drift bench
# ------------------------------------------------------------------

from ..errors import UlucapError
from . import integrator
from .inputs import KIT, number

NAME = "drift"

STEPS = 50

# tolerance on lif_neuron, that of the row's first sign-off because rest_level misses
TOLERANCE = {"reltol": 1e-5, "trtol": 1}


def context(design, netlists, dut="integrator", model_lib=KIT):
    """Context of the drift bench on DUT; the arguments are those of integrator.common."""
    found = integrator.common(design, netlists, dut, model_lib, TOLERANCE)
    steps, preset_input = integrator.preset(design, found, integrator.MID)
    r = number(design, integrator.BENCH, "integrator", "predictions", "r")
    if not 0 < r < 1:
        raise UlucapError(f"design.json gives integrator.predictions.r = {r!r}, which must lie between 0 and 1")
    found.update({"preset_steps": steps, "preset_input": preset_input, "steps": STEPS, "r_predicted": r,
                  "rest_predicted": number(design, integrator.BENCH, "integrator", "predictions", "rest_v"),
                  "max_step": integrator.RUN_MAX_STEP})
    return found
