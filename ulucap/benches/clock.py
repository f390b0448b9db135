# ------------------------------------------------------------------
# clock.py: context of the clock bench
# ------------------------------------------------------------------

from ..errors import UlucapError
from ..kit import sky130
from . import inputs
from .inputs import DUT_LINE, number

NAME   = "clock"
BENCH  = "the clock bench"
PROBES = {"p1": "xdut.p1", "p1e": "xdut.p1e", "p2": "xdut.p2", "p1b": "xdut.p1b", "p2b": "xdut.p2b"}

TURN_ON   = 0.9                    # V over VCM, where the switches' nfet gates turn on
EDGE      = 1e-9                   # s, CLK rise and fall
STARTUP   = 2                      # periods before the first read
PERIODS   = 4                      # periods read
MAX_STEP  = 5e-9                   # s
TOLERANCE = "reltol=1e-4 trtol=7"
VDDD      = 1.8                    # V, the interface supply at the typical VDD, scaled with VDD at the corners

# The phases' edges set the time step at reltol 1e-4, so the 5 ns largest step reads the gap and lead of ff_hv
# within 0.01 ns of a run at 0.1 ns and reltol 1e-5. At reltol 1e-3 the solver steps over the edges and the gap
# reads 0.3 ns short, so the bench sets its own tolerance.

# window edges of each read: a, m, b lie an eighth of a period before CLK's rise, its fall and its next rise;
# c closes the next rising window
LOWS  = [("p1", "a"), ("p1e", "a"), ("p2b", "a"), ("p2", "m"), ("p1b", "m"),
         ("p1", "b"), ("p1e", "b"), ("p2b", "b"), ("p2", "c")]
HIGHS = [("p2", "a"), ("p1b", "a"), ("p1", "m"), ("p1e", "m"), ("p2b", "m"), ("p2", "b"), ("p1b", "b")]


def _positive(design, *keys):
    return number(design, BENCH, *keys, kind="positive")


def context(design, dut_line=DUT_LINE, netlists=(), model_lib=None, corner=None, spice_options=None,
            max_step=MAX_STEP, periods=PERIODS):
    """Context of the clock bench on DUT_LINE, whose cells NETLISTS hold.

    model_lib is "kit" for the kit's model library, None for none (macromodels), or a path. corner names one
    of the kit's corners for its process, temperature and supplies; None writes no temperature and the
    typical supplies, as signoff sets them per corner.
    """
    found, facts = inputs.deck(BENCH, netlists, model_lib, corner, spice_options)
    vdd = facts["vdd"] if corner else _positive(design, "vdd")

    vcm = _positive(design, "vcm")
    vth = _positive(design, "spec", "vth")
    if vth <= vcm:
        raise UlucapError(f"design.json gives spec.vth = {vth} V, at or below vcm = {vcm} V")
    found.update({"dut_line": dut_line, "probes": PROBES, "vdd": vdd, "vddd": VDDD * vdd / sky130.CORNERS["tt"]["vdd"],
                  "fclk": _positive(design, "spec", "fclk"), "vcm": vcm, "vth": vth,
                  "ibias": _positive(design, "ibias"), "vgap": vcm + TURN_ON, "edge": EDGE, "startup": STARTUP,
                  "periods": periods, "max_step": max_step, "tolerance": TOLERANCE, "lows": LOWS, "highs": HIGHS})
    return found
