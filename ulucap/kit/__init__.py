"""Process kits that Ulucap knows. An unknown name is refused with exit 2."""

from ..errors import BadInput
from . import sky130

KITS = {"sky130": sky130}


def get(name):
    """The kit module of this name."""
    try:
        return KITS[name]
    except KeyError:
        raise BadInput(f"kit {name!r} is not known; the kits known are: {', '.join(sorted(KITS))}") from None
