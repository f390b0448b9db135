# ------------------------------------------------------------------
# sky130.py: SKY130 facts for the 3.3 V island
# ------------------------------------------------------------------

import os
from pathlib import Path

from ..errors import BadInput

NAME = "sky130"
PDK  = "sky130A"

# devices
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM  = "sky130_fd_pr__cap_mim_m3_1"

# smallest drawn sizes, um
L_MIN = 0.5
W_MIN = 0.42

# MIM density of cap_mim_m3_1 is 2.0 fF/um2 typical, 1.78 and 2.23 at the cap corners, with no perimeter term
# (kit facts of "Design review of the architecture", section "Lesser findings").
MIM_FF_PER_UM2 = 2.0

# sign-off corners
CORNERS = {
    "tt":    {"process": "tt", "vdd": 3.3,  "temp": 27},
    "ss_lv": {"process": "ss", "vdd": 2.97, "temp": 85},
    "ss_hv": {"process": "ss", "vdd": 3.63, "temp": 85},
    "ff_lv": {"process": "ff", "vdd": 2.97, "temp": -40},
    "ff_hv": {"process": "ff", "vdd": 3.63, "temp": -40},
}

# table temperature of each process, C
TABLE_CORNERS = {"tt": 27, "ss": 85, "ff": -40}


# ------------------------------------------------------------------
# kit files
# ------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BadInput("PDK_ROOT is not set; it names the folder that holds sky130A")
    if not Path(root, PDK).is_dir():
        raise BadInput(f"PDK_ROOT={root} holds no {PDK}")
    return Path(root)


# Use the combined model library because it loads several times faster than libs.tech/ngspice's.
def model_lib():
    return pdk_root() / PDK / "libs.tech/combined/sky130.lib.spice"


def magicrc():
    return pdk_root() / PDK / "libs.tech/magic/sky130A.magicrc"


# ngspice start-up: hsa, no model check, one thread
def spiceinit_lines():
    return ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]
