# ------------------------------------------------------------------
# clock_bench.py: context of the clock bench
# ------------------------------------------------------------------

import math

from .errors import UlucapError
from .kit import sky130

DUT_LINE = "xdut vdd vss vddd clk rst vin vcm vth ibias spike lif_neuron"
PROBES   = {"p1": "xdut.p1", "p1e": "xdut.p1e", "p2": "xdut.p2", "p1b": "xdut.p1b", "p2b": "xdut.p2b"}
KIT      = "kit"

TURN_ON  = 0.9       # V over VCM, where the switches' nfet gates turn on
EDGE     = 1e-9      # s, CLK rise and fall
STARTUP  = 2         # periods before the first read
PERIODS  = 4         # periods read
MAX_STEP = 0.1e-9    # s
VDDD     = 1.8       # V, the interface supply at the typical VDD, scaled with VDD at the corners

# window edges of each read: a, m, b lie an eighth of a period before CLK's rise, its fall and its next rise;
# c closes the next rising window
LOWS  = [("p1", "a"), ("p1e", "a"), ("p2b", "a"), ("p2", "m"), ("p1b", "m"),
         ("p1", "b"), ("p1e", "b"), ("p2b", "b"), ("p2", "c")]
HIGHS = [("p2", "a"), ("p1b", "a"), ("p1", "m"), ("p1e", "m"), ("p2b", "m"), ("p2", "b"), ("p1b", "b")]


def _number(design, *keys):
    found = design
    for depth, key in enumerate(keys):
        if not isinstance(found, dict) or key not in found:
            raise UlucapError(f"design.json has no {'.'.join(keys[:depth + 1])}, which the clock bench needs")
        found = found[key]
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found) or found <= 0:
        raise UlucapError(f"design.json gives {'.'.join(keys)} = {found!r}, not a positive number")
    return float(found)


def context(design, dut_line=DUT_LINE, netlists=(), model_lib=None, corner=None, spice_options=None,
            max_step=MAX_STEP, periods=PERIODS):
    """Context of the clock bench on DUT_LINE, whose cells NETLISTS hold.

    model_lib is "kit" for the kit's model library, None for none (macromodels), or a path. corner names one
    of the kit's corners for its process, temperature and supplies; None writes no temperature and the
    typical supplies, as signoff sets them per corner.
    """
    if isinstance(netlists, (str, bytes)) or not hasattr(netlists, "__iter__"):
        netlists = [netlists]
    netlists = [str(path) for path in netlists]
    if not netlists:
        raise UlucapError("the clock bench needs the netlist that holds the device under test")
    if model_lib == KIT:
        model_lib = sky130.model_lib()
    if corner is not None and corner not in sky130.CORNERS:
        raise UlucapError(f"no corner {corner!r}; the corners are {', '.join(sky130.CORNERS)}")
    facts = sky130.CORNERS[corner or "tt"]
    vdd = facts["vdd"] if corner else _number(design, "vdd")

    vcm = _number(design, "vcm")
    vth = _number(design, "spec", "vth")
    if vth <= vcm:
        raise UlucapError(f"design.json gives spec.vth = {vth} V, at or below vcm = {vcm} V")
    return {"model_lib": None if model_lib is None else str(model_lib), "netlists": netlists,
            "spice_options": spice_options, "process": facts["process"],
            "temp": facts["temp"] if corner else None, "dut_line": dut_line, "probes": PROBES,
            "vdd": vdd, "vddd": VDDD * vdd / sky130.CORNERS["tt"]["vdd"], "fclk": _number(design, "spec", "fclk"),
            "vcm": vcm, "vth": vth, "ibias": _number(design, "ibias"), "vgap": vcm + TURN_ON, "edge": EDGE,
            "startup": STARTUP, "periods": periods, "max_step": max_step, "lows": LOWS, "highs": HIGHS}
