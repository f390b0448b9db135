# ------------------------------------------------------------------
# supply.py: context of the supply bench
# ------------------------------------------------------------------

from . import integrator
from .inputs import KIT, positive

NAME = "supply"

CYCLES = 50

# tolerance on lif_neuron, the loosest that a run ten times tighter at the worst corner allows
TOLERANCE = {"reltol": 1e-3, "trtol": 7}


def context(design, netlists, dut="integrator", model_lib=KIT):
    """Context of the supply bench on DUT; the arguments are those of integrator.common."""
    found = integrator.common(design, netlists, dut, model_lib, TOLERANCE)
    found.update({"cycles": CYCLES, "input_max": positive(design, integrator.BENCH, "spec", "input_max"),
                  "max_step": integrator.RUN_MAX_STEP})
    return found
