# ------------------------------------------------------------------
# ota_dc.py: context of the OTA's DC gain bench
# ------------------------------------------------------------------

from . import inputs
from .inputs import KIT

NAME      = "ota_dc"
TOLERANCE = "reltol=1e-5 trtol=1"


def context(design, netlist_path, limit_levels=()):
    return {"model_lib": inputs.library(KIT), "netlist": str(netlist_path), "tolerance": TOLERANCE,
            "vcm": design["vcm"], "limit_levels": list(limit_levels),
            "ibias": design["ibias"], "c_load": design["c_load"], "levels": design["levels"],
            "weight": design["spec"]["weight"], "fclk": design["spec"]["fclk"],
            "tau_request": design["spec"]["tau_leak"]}
