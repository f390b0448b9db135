# ------------------------------------------------------------------
# test_centroid.py: common-centroid check on maps and drawn arrays
# ------------------------------------------------------------------

import random
import re
import types
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ulucap import spec as specs
from ulucap.checks import centroid
from ulucap.errors import UlucapError
from ulucap.layout import cap_array, magic
from ulucap.sizing import caps

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/centroid"


def passed(verdict):
    assert verdict.passed, verdict.lines
    assert verdict.lines[-1] == "centroid: PASS"


def failed(verdict, *words):
    assert not verdict.passed, verdict.lines
    assert verdict.lines[-1] == verdict.reason
    assert verdict.reason.startswith("centroid: FAIL (")
    for word in words:
        assert word in verdict.reason, verdict.lines


# ------------------------------------------------------------------
# Written maps
# ------------------------------------------------------------------

def test_centred_map():
    verdict = centroid.run(CASES / "centred.json")
    passed(verdict)
    assert "0.000 unit pitches apart" in verdict.lines[-2]


# C_s in column 3 of rows 1 and 2, at (3, 1.5); the 15 units of C_f at (3.733, 2.133): 0.969 pitches
def test_map_just_inside():
    verdict = centroid.run(CASES / "near.json")
    passed(verdict)
    assert "0.969 unit pitches apart" in verdict.lines[-2]


# C_s in columns 3 and 4 of row 3, at (3.5, 3); the 15 units of C_f at (3.667, 1.933): 1.080 pitches
def test_map_just_past():
    failed(centroid.run(CASES / "past.json"), "1.080 unit pitches apart")


# both C_s units one column to the right: C_s moves 1, C_f 0.1 back
def test_map_shifted_by_one_unit():
    failed(centroid.run(CASES / "shifted.json"), "1.100 unit pitches apart")


def test_map_without_dummies():
    failed(centroid.run(CASES / "no_dummies.json"), "C_f unit at row 0, column 0 is on the top edge")


def test_map_with_one_side_open():
    failed(centroid.run(CASES / "open_side.json"), "row 3, column 7 is on the right edge")


@pytest.mark.parametrize("case, words", [("garbled.json", "is not JSON"), ("no_map.json", "holds no integrator.map"),
                                         ("ragged.json", "not a rectangle"), ("letter.json", "letters ['Q']"),
                                         ("missing.json", "no design file")])
def test_bad_map_fails(case, words):
    failed(centroid.run(CASES / case), words)


def test_main_raises_on_fail(capsys):
    with pytest.raises(UlucapError, match="centroid: FAIL"):
        centroid.main(types.SimpleNamespace(path=str(CASES / "shifted.json"), cell="cap_array"))
    assert capsys.readouterr().out.strip().endswith("unit pitches apart; they must be under one)")
    centroid.main(types.SimpleNamespace(path=str(CASES / "centred.json"), cell="cap_array"))
    assert capsys.readouterr().out.strip().endswith("centroid: PASS")


# ------------------------------------------------------------------
# Judgement on positions
# ------------------------------------------------------------------

def ring(inner):
    rows = ["D" + row + "D" for row in inner]
    return ["D" * len(rows[0])] + rows + ["D" * len(rows[0])]


def units(rows, pitch_x=1.0, pitch_y=1.0):
    return [(letter, c * pitch_x, -r * pitch_y) for r, row in enumerate(rows) for c, letter in enumerate(row)]


# Unequal pitches in both orders: each axis is judged in its own pitch. C_s over the middle column sits
# 0.643 rows above C_f (1.5 against 15/7); C_s in the top row's left pair sits 0.643 columns and 1.286 rows
# from C_f (1.5 against 15/7, 1 against 16/7), 1.437 pitches.
@pytest.mark.parametrize("pitch_x, pitch_y", [(8.31, 14.45), (14.45, 8.31)])
def test_offset_in_each_axis_pitch(pitch_x, pitch_y):
    lines = centroid.judge(units(ring(["FSF", "FSF", "FFF"]), pitch_x, pitch_y))
    assert "0.643 unit pitches apart" in lines[-1]
    with pytest.raises(centroid.Fail, match="1.437 unit pitches apart"):
        centroid.judge(units(ring(["SSF", "FFF", "FFF"]), pitch_x, pitch_y))


def test_hole_in_the_grid():
    found = [u for u in units(ring(["FSF", "FSF"])) if (u[1], u[2]) != (2.0, -1.0)]
    with pytest.raises(centroid.Fail, match="no unit at row 1, column 2"):
        centroid.judge(found)


def test_uneven_columns():
    found = [(letter, x + (0.5 if x >= 2 else 0.0), y) for letter, x, y in units(ring(["FSF", "FSF"]))]
    with pytest.raises(centroid.Fail, match="not evenly spaced"):
        centroid.judge(found)


def test_no_c_s_unit():
    with pytest.raises(centroid.Fail, match="no C_s unit"):
        centroid.judge(units(ring(["FFF", "FFF"])))


# ------------------------------------------------------------------
# Drawn arrays
# ------------------------------------------------------------------

SHIFTED    = ["DDDDDDDD", "DFFFFFDD", "DFFFSFFD", "DFFFFSFD", "DDFFFFFD", "DDDDDDDD"]
NO_DUMMIES = ["FFFFFD", "FFSFFF", "FFFSFF", "DFFFFF"]


def draw(integrator, rows, folder):
    design = {"point": "test", "integrator": dict(integrator, map=rows)}
    cap_array.build(design, folder)
    return folder / "cap_array.gds"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    integrator = caps.size(specs.load(ROOT / "specs/neuron.toml"))
    base = tmp_path_factory.mktemp("cap_array")
    layouts = {"centred": integrator["map"], "shifted": SHIFTED, "no_dummies": NO_DUMMIES}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(draw, integrator, rows, base / name) for name, rows in layouts.items()}
        gds = {name: future.result() for name, future in futures.items()}
    random_bytes = base / "garbled_random.gds"
    random_bytes.write_bytes(random.Random(7).randbytes(4096))
    whole = gds["centred"].read_bytes()
    (base / "garbled_truncated.gds").write_bytes(whole[: len(whole) // 2])
    gds["garbled_random"] = random_bytes
    gds["garbled_truncated"] = base / "garbled_truncated.gds"
    return gds


def test_drawn_array_is_centred(drawn):
    verdict = centroid.run(drawn["centred"])
    passed(verdict)
    assert "6 x 8 units at a pitch of 8.31 x 14.45 um" in verdict.lines[0]
    assert "0.000 unit pitches apart" in verdict.lines[1]


def test_drawn_array_shifted_by_one_unit(drawn):
    failed(centroid.run(drawn["shifted"]), "1.100 unit pitches apart")


def test_drawn_array_without_dummies(drawn):
    failed(centroid.run(drawn["no_dummies"]), "is on the top edge")


@pytest.mark.parametrize("case, words", [("garbled_random", "is not a GDSII stream"),
                                         ("garbled_truncated", "cannot read the GDS")])
def test_garbled_gds_fails(drawn, case, words):
    failed(centroid.run(drawn[case]), words)


def test_missing_gds_and_cell_fail(drawn, tmp_path):
    failed(centroid.run(tmp_path / "none.gds"), "no GDS at")
    failed(centroid.run(drawn["centred"], "nosuch"), "no cell nosuch")


def test_drawn_cell_has_its_ports_on_metal(drawn):
    folder = drawn["centred"].parent
    text = (folder / "cap_array.mag").read_text()
    found = {}
    for line in text.split("\n"):
        if line.startswith(("rlabel", "flabel")):
            words = line.split()
            found[words[-1]] = words[1]
    assert set(cap_array.PORTS) <= set(found), found
    assert all(found[port].startswith("metal") for port in cap_array.PORTS)
    assert all((folder / f"{use}.mag").is_file() for use in re.findall(r"^use (\S+)", text, re.M))

    # each label's corners and centre on metal4 drawn in the top cell
    paint = magic.read_mag(folder / "cap_array.mag")["metal4"]
    for line in text.split("\n"):
        if line.startswith("rlabel"):
            x0, y0, x1, y1 = (round(int(word) * 0.005, 3) for word in line.split()[2:6])
            for x, y in ((x0, y0), (x0, y1), (x1, y0), (x1, y1), ((x0 + x1) / 2, (y0 + y1) / 2)):
                assert any(r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in paint), line
