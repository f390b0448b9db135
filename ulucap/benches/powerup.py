# ------------------------------------------------------------------
# powerup.py: context of the power-up bench
# ------------------------------------------------------------------

from . import inputs
from .inputs import DUT_LINE, number

NAME   = "powerup"
BENCH  = "the powerup bench"
PROBES = {"spike": "spike", "dec": "xdut.xcmp.dec", "decb": "xdut.xcmp.decb"}
START_NETS = ("mem", "x")

# decision latch at power-up: name, level of dec as a share of VDD
STARTS = (("high", 1), ("low", 0))

# timing, clock periods from power-up; CLK is high from power-up until TOGGLE
RELEASE = 0.4     # RST falls, CLK still high
TOGGLE  = 0.7     # CLK first falls: p2, the first evaluation at its end, then the p1 that loads it
READ    = 1.0     # periods read after TOGGLE

EDGE       = 1e-9      # s, CLK and RST edges
MAX_STEP   = 10e-9     # s
SPIKE_LOAD = 50e-15    # F on SPIKE

# tolerance: the figure is a count of logic levels; a run ten times tighter at every corner reads the same
TOLERANCE = "reltol=1e-3 trtol=7"


def _positive(design, *keys):
    return number(design, BENCH, *keys, kind="positive")


def context(design, netlists=(), model_lib=None, corner=None, spice_options=None, dut_line=DUT_LINE,
            tolerance=TOLERANCE, max_step=MAX_STEP):
    """Context of the powerup bench on DUT_LINE, whose cells NETLISTS hold.

    model_lib is "kit" for the kit's model library, None for none (macromodels), or a path. corner names one
    of the kit's corners for its process, temperature and supplies; None writes no temperature and the
    design's supplies, as signoff sets them per corner.
    """
    found, facts = inputs.deck(BENCH, netlists, model_lib, corner, spice_options)
    vdd, vddd = inputs.supplies(design, BENCH, facts, corner)
    vcm, vth = inputs.levels(design, BENCH)
    found.update({"dut_line": dut_line, "probes": PROBES, "start_nets": START_NETS, "starts": STARTS,
                  "vdd": vdd, "vddd": vddd,
                  "fclk": _positive(design, "spec", "fclk"), "vcm": vcm, "vth": vth,
                  "ibias": _positive(design, "ibias"), "release": RELEASE, "toggle": TOGGLE, "read": READ,
                  "edge": EDGE, "max_step": max_step, "spike_load": SPIKE_LOAD, "tolerance": tolerance})
    return found
