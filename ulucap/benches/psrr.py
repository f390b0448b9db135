# ------------------------------------------------------------------
# psrr.py: context of the supply-ripple bench
# ------------------------------------------------------------------

from ..errors import UlucapError
from . import inputs
from .inputs import DUT_LINE, number

NAME  = "psrr"
BENCH = "the psrr bench"
PROBE = "xdut.mem"

# ripple on VDD
RIPPLE      = 10e-3     # V, amplitude
RIPPLE_FREQ = 100e3     # Hz

# run lengths, clock periods
STARTUP     = 2         # before the first read, reset and kick included
KICK_PERIOD = 1         # the kicked run's one excitatory sample, after the reset's period
RIPPLES     = 1         # ripple periods read

# clock and input
EDGE     = 1e-9         # s, CLK and RST edges, and the time before CLK rises at which MEM is read
MAX_STEP = 10e-9        # s
KICK     = 0.05         # V over VCM on VIN for one period of the kicked run

# tolerance
# The row misses on the schematic, so the bench keeps reltol 1e-5 and trtol 1 whatever the configuration sets.
TOLERANCE = "reltol=1e-5 trtol=1"

# floor and levels
# The floor is twenty times the 100 kHz component of the kicked run against the quiet one, so a component
# above it is read within 20 log10(1 + 1/20) = 0.42 dB of its own value whatever the phase of that error.
FLOOR_FACTOR    = 20
FLOOR_LEAST     = 0.1e-6    # V, 100 dB below the ripple; two runs of an ideal model may differ by nothing
LEVEL_TOLERANCE = 0.25      # every MEM read lies within this share of the swing from VCM


def _positive(design, *keys):
    return number(design, BENCH, *keys, kind="positive")


def context(design, netlists=(), model_lib=None, corner=None, spice_options=None, dut_line=DUT_LINE,
            startup=STARTUP, kick_period=KICK_PERIOD, ripples=RIPPLES, max_step=MAX_STEP):
    """Context of the psrr bench on DUT_LINE, whose cells NETLISTS hold.

    model_lib is "kit" for the kit's model library, None for none (macromodels), or a path. corner names one
    of the kit's corners for its process, temperature and supplies; None writes no temperature and the
    design's supplies, as signoff sets them per corner.
    """
    found, facts = inputs.deck(BENCH, netlists, model_lib, corner, spice_options)

    # supplies, the interface supply scaled with VDD at a corner
    vdd, vddd = inputs.supplies(design, BENCH, facts, corner)

    # whole clock periods in each ripple period
    fclk = _positive(design, "spec", "fclk")
    per_ripple = fclk / RIPPLE_FREQ
    if abs(per_ripple - round(per_ripple)) > 1e-9 * per_ripple or round(per_ripple) < 3:
        raise UlucapError(f"spec.fclk = {fclk:g} Hz holds no whole number of at least 3 clock periods in each "
                          f"ripple period of {RIPPLE_FREQ:g} Hz")

    vcm, vth = inputs.levels(design, BENCH)
    found.update({"dut_line": dut_line, "probe": PROBE, "vdd": vdd, "vddd": vddd, "fclk": fclk, "vcm": vcm,
                  "vth": vth, "ibias": _positive(design, "ibias"), "ripple": RIPPLE, "ripple_freq": RIPPLE_FREQ,
                  "per_ripple": round(per_ripple), "startup": startup, "read": ripples * round(per_ripple),
                  "kick": KICK, "kick_period": kick_period,
                  "tolerance": TOLERANCE, "edge": EDGE, "max_step": max_step,
                  "floor_factor": FLOOR_FACTOR, "floor_least": FLOOR_LEAST,
                  "window": LEVEL_TOLERANCE * (vth - vcm)})
    return found
