# ------------------------------------------------------------------
# weight.py: context of the weight bench
# ------------------------------------------------------------------

from . import integrator
from .inputs import KIT, positive

NAME = "weight"

# steps N of each trace, on the integrator and on lif_neuron; two are the fewest that a slope is fitted over
STEPS        = 16
NEURON_STEPS = 2
TRAVEL       = 0.4     # largest N w a of each trace, as a share of the swing from VCM to VTH

# tolerance on lif_neuron, the loosest that a run ten times tighter at the worst corner allows
TOLERANCE = {"reltol": 1e-3, "trtol": 7}


def context(design, netlists, dut="integrator", model_lib=KIT):
    """Context of the weight bench on DUT; the arguments are those of integrator.common."""
    found = integrator.common(design, netlists, dut, model_lib, TOLERANCE)
    steps, preset_input = integrator.preset(design, found, integrator.MID)
    count = STEPS if dut == "integrator" else NEURON_STEPS
    amplitude = min(positive(design, integrator.BENCH, "spec", "input_max"),
                    TRAVEL * (found["vth"] - found["vcm"]) / (count * found["weight_design"]))
    found.update({"preset_steps": steps, "preset_input": preset_input, "steps": count, "amplitude": amplitude,
                  "weight_predicted": positive(design, integrator.BENCH, "integrator", "predictions", "weight"),
                  "max_step": integrator.RUN_MAX_STEP})
    return found
