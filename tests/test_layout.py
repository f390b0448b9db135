# ------------------------------------------------------------------
# test_layout.py: ota_fc row order and Magic drawing
# ------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from ulucap.checks import guard_ring
from ulucap.layout import build, ota_fc

ROOT = Path(__file__).resolve().parents[1]
DESIGN = json.loads((ROOT / "tests/cases/layout/ota_fc_design.json").read_text())


def test_interdigitated_abba():
    assert ota_fc.interdigitate("M1", "M2", 2) == ["M1", "M2", "M2", "M1"]
    assert ota_fc.interdigitate("M1", "M2", 4) == ["M1", "M2", "M2", "M1", "M1", "M2", "M2", "M1"]


def test_pair_of_unequal_units_is_refused():
    design = json.loads(json.dumps(DESIGN))
    next(d for d in design["devices"] if d["name"] == "M2")["m"] += 1
    with pytest.raises(ValueError, match="as many units"):
        ota_fc.units(design)


def test_device_with_no_place_is_refused():
    design = json.loads(json.dumps(DESIGN))
    design["devices"].append(dict(DESIGN["devices"][0], name="MX"))
    with pytest.raises(ValueError, match="MX"):
        ota_fc.units(design)


def test_every_unit_is_placed_once():
    p, n = ota_fc.units(DESIGN)
    assert len(p) + len(n) == sum(d["m"] for d in DESIGN["devices"])
    pair = [d["name"] for d, _ in p if d["name"] in ("M1", "M2")]
    assert pair == ota_fc.interdigitate("M1", "M2", len(pair) // 2)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    build.ota_fc(DESIGN, folder)
    return folder


def test_drawn_cell_has_its_ports_on_metal(drawn):
    text = (drawn / "ota_fc.mag").read_text()
    found = {}
    for line in text.split("\n"):
        if line.startswith(("rlabel", "flabel")):
            words = line.split()
            found[words[-1]] = words[1]
    assert set(ota_fc.PORTS) <= set(found), found
    assert all(found[port].startswith("metal") for port in ota_fc.PORTS)
    assert all((drawn / f"{use}.mag").is_file() for use in re.findall(r"^use (\S+)", text, re.M))


def test_drawn_pair_is_in_its_guard_ring(drawn):
    verdict = guard_ring.run(drawn / "ota_fc.gds", "ota_fc")
    assert verdict.passed, verdict.lines
