# ------------------------------------------------------------------
# inputs.py: design keys, netlists, models and corner of a bench
# ------------------------------------------------------------------

import math

from ..errors import UlucapError
from ..kit import sky130

KIT      = "kit"
DUT_LINE = "xdut vdd vss vddd clk rst vin vcm vth ibias spike lif_neuron"


# verb of BENCH: "the clock bench needs", "the integrator benches need"
def _needs(bench):
    return "need" if bench.endswith("benches") else "needs"


# ------------------------------------------------------------------
# design.json
# ------------------------------------------------------------------

def number(design, bench, *keys, kind="finite"):
    """design.json's number at KEYS, which BENCH ("the clock bench") reads.

    kind "finite" takes any finite number; kind "positive" also refuses zero and below, in the same message.
    """
    found = design
    for depth, key in enumerate(keys):
        if not isinstance(found, dict) or key not in found:
            raise UlucapError(f"design.json has no {'.'.join(keys[:depth + 1])}, which {bench} {_needs(bench)}")
        found = found[key]
    if (isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found)
            or kind == "positive" and found <= 0):
        raise UlucapError(f"design.json gives {'.'.join(keys)} = {found!r}, not a {kind} number")
    return float(found)


# a finite number, then above zero
def positive(design, bench, *keys):
    value = number(design, bench, *keys)
    if value <= 0:
        raise UlucapError(f"design.json gives {'.'.join(keys)} = {value!r}, which must be positive")
    return value


# ------------------------------------------------------------------
# netlists, model library and corner
# ------------------------------------------------------------------

# netlists, one path or several, as a list of strings
def paths(netlists, bench):
    if isinstance(netlists, (str, bytes)) or not hasattr(netlists, "__iter__"):
        netlists = [netlists]
    netlists = [str(path) for path in netlists]
    if not netlists:
        raise UlucapError(f"{bench} {_needs(bench)} the netlist that holds the device under test")
    return netlists


def library(model_lib):
    """The deck's model library: "kit" for the kit's, None for none (macromodels), or a path."""
    if model_lib == KIT:
        model_lib = sky130.model_lib()
    return None if model_lib is None else str(model_lib)


def deck(bench, netlists, model_lib, corner, spice_options):
    """The context's netlists, model library, options, process and temperature, and the kit's facts of CORNER.

    corner names one of the kit's corners for its process and temperature; None takes tt's facts and writes no
    temperature.
    """
    listed = paths(netlists, bench)
    found = {"model_lib": library(model_lib), "netlists": listed, "spice_options": spice_options}
    if corner is not None and corner not in sky130.CORNERS:
        raise UlucapError(f"no corner {corner!r}; the corners are {', '.join(sky130.CORNERS)}")
    facts = sky130.CORNERS[corner or "tt"]
    found.update({"process": facts["process"], "temp": facts["temp"] if corner else None})
    return found, facts


# ------------------------------------------------------------------
# supplies and levels of a bench on the neuron
# ------------------------------------------------------------------

def supplies(design, bench, facts, corner):
    """VDD and VDDD: CORNER's VDD from the kit's FACTS, or the design's where corner is None, and the interface
    supply scaled with it."""
    design_vdd = number(design, bench, "vdd", kind="positive")
    vdd = facts["vdd"] if corner else design_vdd
    return vdd, number(design, bench, "spec", "vddd", kind="positive") * vdd / design_vdd


def levels(design, bench):
    """VCM and VTH, the threshold above VCM."""
    vcm = number(design, bench, "vcm", kind="positive")
    vth = number(design, bench, "spec", "vth", kind="positive")
    if vth <= vcm:
        raise UlucapError(f"design.json gives spec.vth = {vth} V, at or below vcm = {vcm} V")
    return vcm, vth
