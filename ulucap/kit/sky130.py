"""SKY130 facts for the 3.3 V island: devices, model library, MIM density, corners, layout set-up."""

import os
from pathlib import Path

from ..errors import BadInput

NAME = "sky130"
PDK = "sky130A"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Smallest drawn sizes of the g5v0d10v5 devices, um.
L_MIN = 0.5
W_MIN = 0.42

# MIM capacitance of cap_mim_m3_1: 2.0 fF/um2 typical, 1.78 and 2.23 at the cap corners, no perimeter term
# (design review, kit facts measured by the reviewers).
MIM_FF_PER_UM2 = 2.0

# The five corners of the specification, and the temperature at which each process is swept for the tables.
CORNERS = {
    "tt": {"process": "tt", "vdd": 3.3, "temp": 27},
    "ss_lv": {"process": "ss", "vdd": 2.97, "temp": 85},
    "ss_hv": {"process": "ss", "vdd": 3.63, "temp": 85},
    "ff_lv": {"process": "ff", "vdd": 2.97, "temp": -40},
    "ff_hv": {"process": "ff", "vdd": 3.63, "temp": -40},
}
TABLE_CORNERS = {"tt": 27, "ss": 85, "ff": -40}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BadInput("PDK_ROOT is not set; it names the folder that holds sky130A")
    if not Path(root, PDK).is_dir():
        raise BadInput(f"PDK_ROOT={root} holds no {PDK}")
    return Path(root)


def model_lib():
    """The kit's combined model library, which loads several times faster than libs.tech/ngspice's."""
    return pdk_root() / PDK / "libs.tech/combined/sky130.lib.spice"


def magicrc():
    return pdk_root() / PDK / "libs.tech/magic/sky130A.magicrc"


def spiceinit_lines():
    """ngspice start-up lines for this kit: BSIM nf handling, no model check, one thread."""
    return ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]
