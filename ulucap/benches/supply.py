# ------------------------------------------------------------------
# supply.py: context of the supply bench
# ------------------------------------------------------------------

from . import integrator
from .inputs import KIT, positive

NAME = "supply"

CYCLES = 50


def context(design, netlists, dut="integrator", model_lib=KIT, spice_options=None):
    """Context of the supply bench on DUT; the arguments are those of integrator.common."""
    found = integrator.common(design, netlists, dut, model_lib, spice_options)
    found.update({"cycles": CYCLES, "input_max": positive(design, integrator.BENCH, "spec", "input_max"),
                  "max_step": integrator.RUN_MAX_STEP})
    return found
