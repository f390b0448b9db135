# ------------------------------------------------------------------
# spec.py: the neuron spec, read from TOML and checked
# ------------------------------------------------------------------

import json
import re
import tomllib
from dataclasses import asdict, dataclass
from decimal import Decimal
from pathlib import Path

from . import kit as kits
from .errors import BadInput


# bound set by another key, plus an offset
@dataclass(frozen=True)
class Ref:
    key: str
    offset: str = ""


# Each key holds its unit ("" for a plain number), its lowest and its highest value, both ends allowed.
# A bound can be a quantity, a Ref to a key above it, or a tuple of both, in which case the tighter holds.
RANGES = {
    "supply.vdd":            ("V",  "3.0 V",                        "3.6 V"),
    "supply.vdd_min":        ("V",  "2.7 V",                        ("3.3 V", Ref("supply.vdd"))),
    "supply.vddd":           ("V",  "1.62 V",                       "1.98 V"),
    "clock.fclk":            ("Hz", "100 kHz",                      "10 MHz"),
    "membrane.vcm":          ("V",  "0.9 V",                        "1.5 V"),
    "membrane.vth":          ("V",  Ref("membrane.vcm", "+0.3 V"),  Ref("supply.vdd_min", "-0.6 V")),
    "membrane.input_max":    ("V",  "0.05 V",                       "0.6 V"),
    "integrator.weight":     ("",   "0.01",                         "0.5"),
    "integrator.tau_leak":   ("s",  "1 ms",                         "10 s"),
    "integrator.noise":      ("V",  "1 uV",                         "1 mV"),
    "integrator.cs_max":     ("F",  "10 fF",                        "20 pF"),
    "budget.supply_current": ("A",  "1 uA",                         "100 uA"),
    "budget.ota_current":    ("A",  "1 uA",                         Ref("budget.supply_current")),
    "budget.ibias":          ("A",  "0.1 uA",                       "10 uA"),
    "load.c_load":           ("F",  "0 pF",                         "5 pF"),
}

# sections and top-level keys
SECTIONS = {}
for _key in RANGES:
    _section, _name = _key.split(".")
    SECTIONS.setdefault(_section, []).append(_name)
TOP = ["kit", *SECTIONS]

# quantities ("15 uA", "0.2 pF")
PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "µ": -6, "m": -3, "": 0, "k": 3, "M": 6, "G": 9}
QUANTITY = re.compile(r"[ \t]*([+-]?)[ \t]*((?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?)[ \t]*"
                      r"(f|p|n|u|µ|m|k|M|G)?(V|Hz|A|F|s)[ \t]*")


# one spec point, SI units
@dataclass(frozen=True)
class Spec:
    vdd:            float
    vdd_min:        float
    vddd:           float
    fclk:           float
    vcm:            float
    vth:            float
    input_max:      float
    weight:         float    # C_s/C_f
    tau_leak:       float
    noise:          float    # rms per step
    cs_max:         float
    supply_current: float
    ota_current:    float
    ibias:          float
    c_load:         float
    kit:            str
    name:           str

    # membrane swing
    @property
    def swing_low(self):
        return self.vcm

    @property
    def step_max(self):
        return self.weight * self.input_max

    @property
    def swing_high(self):
        return self.vth + self.step_max

    # fields and swing for design.json
    def as_dict(self):
        return {**asdict(self), "swing_low": self.swing_low, "swing_high": self.swing_high,
                "step_max": self.step_max}


# Values are kept as exact decimals until the range check, to avoid a float sum refusing a value that lies on
# a cross-key bound (3.3 V - 0.6 V is 2.6999999999999997 in floats).
def parse_quantity(text):
    match = QUANTITY.fullmatch(text)
    if not match:
        return None
    sign, number, prefix, unit = match.groups()
    try:
        value = Decimal(number).scaleb(PREFIXES[prefix or ""])
    except ArithmeticError:
        return None
    return (-value if sign == "-" else value), unit


# SI value with an engineering prefix
def show(value, unit):
    if not unit:
        return f"{value.normalize():f}"
    exponent = 0 if value == 0 else min(max(value.adjusted() // 3 * 3, -15), 9)
    prefix = {v: k for k, v in PREFIXES.items() if k != "µ"}[exponent]
    return f"{value.scaleb(-exponent).normalize():f} {prefix}{unit}"


# parsed value as written
def _given(raw):
    return raw if isinstance(raw, str) else repr(raw)


# unparsed value, quoted on one line
def _toml(raw):
    return json.dumps(raw, default=str, ensure_ascii=False)


# range checks in the order of RANGES
class _Checker:
    def __init__(self):
        self.values = {}

    # value, figure and rule of a bound
    def _bound(self, bound, unit):
        if isinstance(bound, Ref):
            value = self.values[bound.key]
            rule = bound.key
            if bound.offset:
                offset, _ = parse_quantity(bound.offset)
                value += offset
                rule += f" {'-' if offset < 0 else '+'} {bound.offset.lstrip('+- ')}"
            return value, show(value, unit), rule
        value = parse_quantity(bound)[0] if unit else Decimal(bound)
        return value, bound, bound

    # bounds in force and their text
    def limits(self, key):
        unit, low, high = RANGES[key]
        lows = [self._bound(b, unit) for b in _tuple(low)]
        highs = [self._bound(b, unit) for b in _tuple(high)]
        least = max(lows, key=lambda bound: bound[0])
        most = min(highs, key=lambda bound: bound[0])
        text = f"{least[1]} to {most[1]}"
        if any(isinstance(b, Ref) for b in (*_tuple(low), *_tuple(high))):
            text += f" ({_rule(lows, 'greater')} to {_rule(highs, 'lesser')})"
        return least[0], most[0], text

    def refuse(self, key, what):
        return BadInput(f"{key} {what}; allowed range: {self.limits(key)[2]}")

    def check(self, key, table):
        unit = RANGES[key][0]
        name = key.split(".")[1]
        if name not in table:
            raise self.refuse(key, "is missing")
        raw = table[name]
        value = self._quantity(key, raw, unit) if unit else self._number(key, raw)
        low, high, text = self.limits(key)
        if not low <= value <= high:
            raise BadInput(f"{key} = {_given(raw)} is out of range: {text}")
        self.values[key] = value
        return value

    def _quantity(self, key, raw, unit):
        if isinstance(raw, (int, float)) and not isinstance(raw, bool):
            raise self.refuse(key, f"= {raw!r} has no unit; write it as \"{raw!r} {unit}\"")
        if not isinstance(raw, str):
            raise self.refuse(key, f"= {_toml(raw)} is not a quantity; write a string such as \"1 {unit}\"")
        parsed = parse_quantity(raw)
        if parsed is None:
            raise self.refuse(key, f"= {_toml(raw)} does not parse as a quantity in {unit}")
        value, given_unit = parsed
        if given_unit != unit:
            raise self.refuse(key, f"= {_toml(raw)} is in {given_unit}, not {unit}")
        return value

    def _number(self, key, raw):
        if isinstance(raw, bool) or not isinstance(raw, (int, float)):
            raise self.refuse(key, f"= {_toml(raw)} is not a plain number")
        value = Decimal(repr(raw))
        if not value.is_finite():
            raise self.refuse(key, f"= {raw!r} is not a finite number")
        return value


# key as a message names it
def _bare(name):
    return name if re.fullmatch(r"[A-Za-z0-9_-]+", name) else _toml(name)


def _tuple(bound):
    return bound if isinstance(bound, tuple) else (bound,)


# cross-key bound as text
def _rule(bounds, word):
    texts = [rule for _, _, rule in bounds]
    return texts[0] if len(texts) == 1 else f"the {word} of {' and '.join(texts)}"


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"spec file {path} does not exist" if not path.exists() else f"spec {path} is not a file")
    try:
        text = path.read_bytes().decode("utf-8")
        return tomllib.loads(text)
    except OSError as error:
        raise BadInput(f"spec file {path} cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise BadInput(f"spec file {path} is not TOML: it is not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise BadInput(f"spec file {path} is not TOML: {' '.join(str(error).split())}") from None


# spec from a TOML file
def load(path):
    data = _read(path)

    # unknown keys
    for top in data:
        if top not in TOP:
            raise BadInput(f"{_bare(top)} is not a spec key; the top level holds: {', '.join(TOP)}")
    for section, names in SECTIONS.items():
        table = data.get(section, {})
        if not isinstance(table, dict):
            raise BadInput(f"{section} = {_toml(table)} is not a table; [{section}] holds: {', '.join(names)}")
        for name in table:
            if name not in names:
                raise BadInput(f"{section}.{_bare(name)} is not a spec key; [{section}] holds: {', '.join(names)}")

    # kit
    if "kit" not in data:
        raise BadInput(f"kit is missing; the kits known are: {', '.join(sorted(kits.KITS))}")
    if not isinstance(data["kit"], str):
        raise BadInput(f"kit = {_toml(data['kit'])} is not a kit name; the kits known are: "
                       f"{', '.join(sorted(kits.KITS))}")
    kits.get(data["kit"])

    # values in range
    checker = _Checker()
    values = {key.split(".")[1]: float(checker.check(key, data.get(key.split(".")[0], {}))) for key in RANGES}
    return Spec(**values, kit=data["kit"], name=Path(path).stem)
