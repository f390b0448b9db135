# ------------------------------------------------------------------
# threshold.py: context and figures of the threshold bench
# ------------------------------------------------------------------

import math
import re

from ..errors import UlucapError
from ..kit import sky130
from ..ngspice import NUMBER
from . import inputs
from .inputs import DUT_LINE, number, positive

NAME   = "threshold"
BENCH  = "the threshold bench"
PROBES = {"mem": "xdut.mem", "x": "xdut.x", "p2": "xdut.p2"}

# clock and reads
EDGE     = 1e-9      # s, CLK rise and fall; MEM is read this long before CLK rises, at the end of p2
MAX_STEP = 10e-9     # s
VDDD     = 1.8       # V, the interface supply at the typical VDD, scaled with VDD at the corners

# Run A keeps the tight tolerance because the rest level it gives misses its row. The passes take reltol 1e-4
# and trtol 3, because at trtol 7 the first clock period of a pass shifted its later reads by up to 0.1 mV, and
# with trtol 1 at reltol 3e-4 or 1e-3 a sample at tt moved its vfire by a fine step against a tighter run.
RUN_A_OPTIONS = "reltol=1e-5 trtol=1"
PASS_OPTIONS  = "reltol=1e-4 trtol=3"

# run A: net step d at VIN = VCM, then the weight at the coarse input
STEADY_STEPS     = 2
WEIGHT_TOLERANCE = 0.1     # share of the design's weight that run A's may differ by

# Comparator's systematic offset, the centre of pass 1's window less VTH. The comparator is symmetric behind its
# preamplifier; this bench read +0.13 mV at tt without mismatch on the neuron's schematic with it. The follower
# front end it replaced read +165 mV, as the latch's kick reached MEM through the follower.
OFFSET = 0.0

# window of pass 1 around VTH + OFFSET: 5 sigma of the row's 4 mV, and a guard
SIGMA_TARGET  = 4e-3      # V
WINDOW_SIGMAS = 5
GUARD         = 1e-3      # V

# Run A's weight step puts VIN 1.0 V over VCM, twice the input range, because the sampling gate's pfet is
# still on at 2.2 V with VDD at 2.97 V, and at tt the step of 1.0 V gave a weight within 0.02 % of that of 0.05 V.
COARSE_INPUT = 1.0        # V over VCM

# net steps across the window (pass 1) and across pass 1's last step (pass 2)
MEDIUM_STEP  = 5e-3       # V
FINE_STEP    = 0.35e-3    # V
FINE_LIMITS  = (0.2e-3, 0.5e-3)
FINE_SPARE   = 2          # fine cycles over those that cross pass 1's last step
FINE_BRACKET = 1.2        # pass 1's last step may be this share of MEDIUM_STEP
CYCLE_BUDGET = 40         # clock periods of the four runs together, at most

NUMBER_LINE = re.compile(NUMBER)
FIGURES     = ("d_uv", "weight", "rest_pct", "cycles", "pass1_mv", "vfire_mv", "offset_mv", "step_uv")


# ------------------------------------------------------------------
# context of the deck
# ------------------------------------------------------------------

def context(design, netlists=(), model_lib=None, corner=None, spice_options=None, dut_line=DUT_LINE,
            offset=OFFSET, max_step=MAX_STEP, pass_options=PASS_OPTIONS):
    """Context of the threshold bench on DUT_LINE, whose cells NETLISTS hold.

    model_lib is "kit" for the kit's model library, None for none (macromodels), or a path. corner names one
    of the kit's corners for its process, temperature and supplies; None writes no temperature and the
    typical supplies, as signoff sets them per corner. offset is the comparator's expected systematic offset
    (V), the centre of pass 1's window less VTH. pass_options is the options line of the two passes.
    """
    found, facts = inputs.deck(BENCH, netlists, model_lib, corner, spice_options)
    vdd = facts["vdd"] if corner else positive(design, BENCH, "vdd")

    vcm = positive(design, BENCH, "vcm")
    vth = positive(design, BENCH, "spec", "vth")
    if vth <= vcm:
        raise UlucapError(f"design.json gives spec.vth = {vth} V, at or below vcm = {vcm} V")
    weight = positive(design, BENCH, "integrator", "weight_design")
    r = number(design, BENCH, "integrator", "predictions", "r")
    if not 0 < r < 1:
        raise UlucapError(f"design.json gives integrator.predictions.r = {r!r}, which must lie between 0 and 1")
    if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not math.isfinite(offset):
        raise UlucapError(f"the threshold bench's expected offset must be a finite number of volts, not {offset!r}")

    # The passes' line must name both parameters, or signoff's value of the other holds.
    named = set()
    if isinstance(pass_options, str):
        named = {word.partition("=")[0].lower() for word in pass_options.split()}
    if not {"reltol", "trtol"} <= named:
        raise UlucapError(f"the threshold bench's pass options must name reltol and trtol; got {pass_options!r}")

    # pass 1 starts at the window's foot and crosses it in medium steps
    half_window = WINDOW_SIGMAS * SIGMA_TARGET + GUARD
    landing = vth + offset - half_window
    if landing <= vcm:
        raise UlucapError(f"pass 1's landing level {landing:.4g} V lies at or below vcm = {vcm} V")
    medium_cycles = math.ceil(2 * half_window / MEDIUM_STEP - 1e-9) + 1
    fine_limit = math.ceil(FINE_BRACKET * MEDIUM_STEP / FINE_STEP - 1e-9) + FINE_SPARE

    found.update({"dut_line": dut_line, "probes": PROBES, "vdd": vdd, "vddd": VDDD * vdd / sky130.CORNERS["tt"]["vdd"],
                  "fclk": positive(design, BENCH, "spec", "fclk"), "vcm": vcm, "vth": vth,
                  "ibias": positive(design, BENCH, "ibias"), "edge": EDGE, "max_step": max_step,
                  "weight": weight, "r": r, "weight_tolerance": WEIGHT_TOLERANCE, "steady_steps": STEADY_STEPS,
                  "run_a_options": RUN_A_OPTIONS, "pass_options": pass_options,
                  "coarse_input": COARSE_INPUT, "landing": landing,
                  "medium_step": MEDIUM_STEP, "medium_cycles": medium_cycles,
                  "fine_step": FINE_STEP, "fine_min": FINE_LIMITS[0], "fine_max": FINE_LIMITS[1],
                  "fine_spare": FINE_SPARE, "fine_limit": fine_limit, "cycle_budget": CYCLE_BUDGET})
    return found


# ------------------------------------------------------------------
# figures of a run's log
# ------------------------------------------------------------------

def figures(text):
    """The bench's figures from the text that ngspice printed; a run with no vfire_mv fails with its reason."""
    found = {}
    for line in text.split("\n"):
        name, equals, value = line.strip().partition("=")
        name = name.strip().lower()
        if name not in FIGURES or not equals:
            continue
        value = value.strip()
        if not NUMBER_LINE.fullmatch(value) or not math.isfinite(float(value)):
            raise UlucapError(f"the threshold bench printed {name} = {value!r}, not a finite number")
        found[name] = float(value)
    if "vfire_mv" not in found:
        reasons = [line.strip() for line in text.split("\n") if line.strip().startswith("threshold: ")]
        raise UlucapError("the threshold bench found no firing level: "
                          + ("; ".join(reasons) if reasons else "it printed no vfire_mv and no reason"))
    return found
