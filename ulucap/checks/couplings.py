# ------------------------------------------------------------------
# couplings.py: plate couplings of the extracted capacitor array
# ------------------------------------------------------------------

import re
from pathlib import Path

from ..errors import UlucapError
from ..kit import sky130

PORTS  = ["A", "B", "X", "MEM", "VSS"]
GROUND = {"0", "untied_substrate", "VSUBS"}

# plates of the drawn units, top first
UNITS = {"c_s": ("B", "A"), "c_f": ("X", "MEM"), "dummy": ("VSS", "VSS")}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER   = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)


# netlist that cannot be read whole
class Unread(UlucapError):
    pass


# SPICE number with its scale suffix
def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

# logical lines, continuations joined, comments dropped
def _lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Unread(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# capacitors between nets, summed over both orders, and the MIM units of each plate pair
def read(path, cell="cap_array"):
    path = Path(path)
    if not path.is_file():
        raise Unread(f"no extracted netlist at {path}")
    try:
        lines = _lines(path.read_text())
    except UnicodeDecodeError:
        raise Unread(f"{path} is not text") from None

    pairs, units, ports, inside = {}, {}, None, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside or len(words) < 2:
                raise Unread(f"{path}: unparsed line {line!r}")
            inside = words[1] == cell
            if inside:
                ports = words[2:]
        elif head == ".ends":
            inside = False
        elif not inside:
            continue
        elif head.startswith("c") and len(words) >= 4:
            try:
                value = number(words[3])
            except ValueError:
                raise Unread(f"{path}: unparsed capacitance in {line!r}") from None
            a, b = ("0" if n in GROUND else n for n in words[1:3])
            if a != b:
                key = tuple(sorted((a, b)))
                pairs[key] = pairs.get(key, 0.0) + value
        elif head.startswith("x") and len(words) >= 4 and words[3] == sky130.MIM:
            units[(words[1], words[2])] = units.get((words[1], words[2]), 0) + _multiplier(words[4:], path, line)
        elif head.startswith("r") and len(words) >= 4 and {words[1], words[2]} <= GROUND:
            continue
        elif head.startswith("r"):
            raise Unread(f"{path}: wire resistor {line!r}; the couplings read a netlist extracted with "
                         "capacitance only (parasitics = \"c\")")
        else:
            raise Unread(f"{path}: unparsed line {line!r}")

    if ports is None:
        raise Unread(f"{path} holds no subcircuit {cell}")
    if missing := [port for port in PORTS if port not in ports]:
        raise Unread(f"{path}: subcircuit {cell} has no port {', '.join(missing)}")
    return pairs, units


# m= of a device line
def _multiplier(words, path, line):
    found = 1
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == "m":
            try:
                found = int(number(value))
            except ValueError:
                raise Unread(f"{path}: unparsed multiplier in {line!r}") from None
    return found


# ------------------------------------------------------------------
# Couplings, F
# ------------------------------------------------------------------

# couplings between two nets, and from one net to all others
def between(pairs, a, b):
    return pairs.get(tuple(sorted((a, b))), 0.0)


def total(pairs, net):
    return sum(value for key, value in pairs.items() if net in key)


# The totals c_r and c_p hold every wiring capacitance on B and on X, including the couplings listed
# beside them (a_b, b_x, b_mem on B; x_mem, b_x, a_x on X), but none of the MIM units.
def couplings(path, cell="cap_array"):
    pairs, units = read(path, cell)
    for name, plates in UNITS.items():
        if name != "dummy" and not units.get(plates):
            raise Unread(f"{path}: no MIM unit with its top plate on {plates[0]} and bottom plate on {plates[1]}")
    if stray := sorted(set(units) - set(UNITS.values())):
        raise Unread(f"{path}: MIM units on plates {stray}, which are none of C_s, C_f or a dummy")
    nets = {net for key in pairs for net in key}
    if missing := [net for net in ("A", "B", "X", "MEM") if net not in nets]:
        raise Unread(f"{path}: no wiring capacitance on net {', '.join(missing)}")
    return {
        "a_b":   between(pairs, "A", "B"),
        "x_mem": between(pairs, "X", "MEM"),
        "b_mem": between(pairs, "B", "MEM"),
        "a_x":   between(pairs, "A", "X"),
        "b_x":   between(pairs, "B", "X"),
        "c_r":   total(pairs, "B"),
        "c_p":   total(pairs, "X"),
        "n_s":   units[UNITS["c_s"]],
        "n_f":   units[UNITS["c_f"]],
    }


# printed lines, fF
def report(found):
    per_s, per_f = found["a_b"] / found["n_s"], found["x_mem"] / found["n_f"]
    return [f"A to B {found['a_b'] * 1e15:.3f} fF ({per_s * 1e15:.3f} fF a C_s unit); "
            f"X to MEM {found['x_mem'] * 1e15:.3f} fF ({per_f * 1e15:.3f} fF a C_f unit)",
            f"B to MEM {found['b_mem'] * 1e15:.3f} fF; A to X {found['a_x'] * 1e15:.3f} fF; "
            f"B to X {found['b_x'] * 1e15:.3f} fF",
            f"wiring on B (C_r) {found['c_r'] * 1e15:.3f} fF; on X (C_p) {found['c_p'] * 1e15:.3f} fF"]
