# ------------------------------------------------------------------
# leak.py: context of the leak bench
# ------------------------------------------------------------------

from . import integrator
from .inputs import KIT, positive

NAME = "leak"

CYCLES = 200

# Tolerance on lif_neuron: reltol 1e-5 as DR-3 asks, with the default trtol. The kit's gates read tau within
# 0.1 % of the ten-times-tighter run, and the neuron at tt within 1.0 % of trtol 1, at 59 % of its cost.
TOLERANCE = {"reltol": 1e-5, "trtol": 7}

# Solver: KLU on lif_neuron, where it reads tau within 0.04 % of Sparse 1.3 in three quarters of the time
SOLVER = {"integrator": "sparse", "lif_neuron": "klu"}

# start levels, as shares of the swing from VCM to VTH
HIGH = 0.75
LOW  = 0.25


def context(design, netlists, dut="integrator", model_lib=KIT):
    """Context of the leak bench on DUT; the arguments are those of integrator.common."""
    found = integrator.common(design, netlists, dut, model_lib, TOLERANCE)
    steps, input_high = integrator.preset(design, found, HIGH)
    found.update({"preset_steps": steps, "input_high": input_high, "input_low": input_high * LOW / HIGH,
                  "cycles": CYCLES,
                  "tau_predicted": positive(design, integrator.BENCH, "integrator", "predictions", "tau_s"),
                  "tau_request": positive(design, integrator.BENCH, "spec", "tau_leak"),
                  "max_step": integrator.RUN_MAX_STEP, "solver": SOLVER.get(dut)})
    return found
