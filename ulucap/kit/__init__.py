# ------------------------------------------------------------------
# __init__.py: process kits known to Ulucap
# ------------------------------------------------------------------

from ..errors import BadInput
from . import sky130

KITS = {"sky130": sky130}


def get(name):
    try:
        return KITS[name]
    except KeyError:
        raise BadInput(f"kit {name!r} is not known; the kits known are: {', '.join(sorted(KITS))}") from None
