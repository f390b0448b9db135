# ------------------------------------------------------------------
# test_guard_ring.py: guard-ring check on drawn layouts
# ------------------------------------------------------------------

import os
import random
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ulucap import cli
from ulucap.checks import guard_ring

DRAW = Path(__file__).parent / "cases" / "guard_ring" / "draw_cases.py"
CASES = ["ring", "gap", "gap_narrow", "no_ring", "no_licon_side", "one_licon_side", "no_mcon_side", "untied",
         "wrong_rail", "ptap", "no_labels", "third", "third_on_inp", "two_rings"]


# ------------------------------------------------------------------
# Drawn layouts and verdicts
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("guard_ring")
    subprocess.run(["klayout", "-zz", "-rx", "-r", str(DRAW), "-rd", f"out={out}"], check=True,
                   capture_output=True, text=True)
    random_bytes = out / "garbled_random.gds"
    random_bytes.write_bytes(random.Random(7).randbytes(4096))
    whole = (out / "ring.gds").read_bytes()
    (out / "garbled_truncated.gds").write_bytes(whole[: len(whole) // 2])
    return out


# Each check starts klayout (about 2 s), so the drawn cases are judged together in one fixture, one klayout a
# core, and each test reads its verdict.
@pytest.fixture(scope="module")
def verdicts(drawn):
    jobs = {case: (drawn / f"{case}.gds", "ota_fc") for case in CASES}
    jobs["garbled_random"] = (drawn / "garbled_random.gds", "ota_fc")
    jobs["garbled_truncated"] = (drawn / "garbled_truncated.gds", "ota_fc")
    jobs["missing_cell"] = (drawn / "ring.gds", "nosuch")
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        futures = {name: pool.submit(guard_ring.run, gds, cell) for name, (gds, cell) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def failed(verdict, *words):
    assert not verdict.passed, verdict.lines
    assert verdict.lines[-1] == verdict.reason
    assert verdict.reason.startswith("guard ring: FAIL (")
    for word in words:
        assert word in verdict.reason, verdict.lines


def passed(verdict):
    assert verdict.passed, verdict.lines
    assert verdict.lines[-1] == "guard ring: PASS"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def test_cli_ring_passes_exit_0(drawn, capsys):
    assert cli.main(["check-guard", str(drawn / "ring.gds"), "--cell", "ota_fc"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "guard ring: PASS"
    assert "guard ring: INP: 2 gates" in out and "guard ring: INN: 2 gates" in out


def test_cli_gap_fails_exit_1(drawn, capsys):
    assert cli.main(["check-guard", str(drawn / "gap.gds")]) == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-1].startswith("guard ring: FAIL (")
    assert "guard ring" in captured.err and "open ring" in captured.err


def test_cli_missing_gds_fails_exit_1(tmp_path, capsys):
    assert cli.main(["check-guard", str(tmp_path / "nothing.gds")]) == 1
    captured = capsys.readouterr()
    assert captured.out.strip() == f"guard ring: FAIL (no GDS at {tmp_path / 'nothing.gds'})"
    assert "guard ring" in captured.err


def test_cli_missing_klayout_exit_2(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["check-guard", str(tmp_path / "any.gds")]) == 2
    assert "klayout" in capsys.readouterr().err


# ------------------------------------------------------------------
# Drawn cases
# ------------------------------------------------------------------

# closed ring

def test_ring_passes(verdicts):
    passed(verdicts["ring"])
    assert any("inside ring 1, contacted and tied to VDD" in line for line in verdicts["ring"].lines)


def test_gap_of_one_contact_pitch_fails_naming_the_open_ring(verdicts):
    failed(verdicts["gap"], "open ring", "4 of 4 pair gates")


def test_gap_of_10_nm_fails(verdicts):
    failed(verdicts["gap_narrow"], "open ring")


def test_no_ring_fails(verdicts):
    failed(verdicts["no_ring"], "no closed ring of tap")


# contacted on each side

def test_side_without_licon_fails(verdicts):
    failed(verdicts["no_licon_side"], "left side: no licon1 on the tap")


def test_side_with_one_licon_passes(verdicts):
    passed(verdicts["one_licon_side"])
    assert any("left 1 licon1" in line for line in verdicts["one_licon_side"].lines)


def test_side_without_mcon_fails(verdicts):
    failed(verdicts["no_mcon_side"], "top side: no mcon")


# tied to its rail

def test_ring_not_tied_to_vdd_fails(verdicts):
    failed(verdicts["untied"], "no net labelled VDD")


def test_n_tap_ring_on_vss_fails(verdicts):
    failed(verdicts["wrong_rail"], "no net labelled VDD")


def test_p_tap_ring_on_vss_passes(verdicts):
    passed(verdicts["ptap"])
    assert any("p-tap" in line for line in verdicts["ptap"].lines)


# devices judged

def test_no_pair_labels_fails(verdicts):
    failed(verdicts["no_labels"], "no INP label")


def test_third_transistor_outside_the_ring_not_on_the_pair_passes(verdicts):
    passed(verdicts["third"])


def test_third_transistor_outside_the_ring_on_inp_fails(verdicts):
    failed(verdicts["third_on_inp"], "1 of 5 pair gates", "(14.500, 4.000) um")


def test_each_device_in_its_own_ring_passes(verdicts):
    passed(verdicts["two_rings"])
    lines = verdicts["two_rings"].lines
    assert any(line.startswith("guard ring: INP gate") and "inside ring 1" in line for line in lines)
    assert any(line.startswith("guard ring: INN gate") and "inside ring 2" in line for line in lines)


# unreadable input

def test_garbled_gds_fails(verdicts):
    failed(verdicts["garbled_random"], "not a GDSII stream")


def test_truncated_gds_fails(verdicts):
    failed(verdicts["garbled_truncated"], "cannot read the GDS")


def test_missing_cell_fails(verdicts):
    failed(verdicts["missing_cell"], "no cell nosuch", "ota_fc")


# ------------------------------------------------------------------
# Kit's Magic device generator
# ------------------------------------------------------------------

# Two pfet_g5v0d10v5, each with its guard ring, with gates and rings labelled on met1 pads in the top cell.
# With via coverage on the ring (viag* 100) the ring has mcon and met1 and passes. The generator's default
# ring stops at li1 and fails.
KIT_TCL = """load ota_fc
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 p1 w 4 l 1 nf 1 guard 1 {vias}
box values 10um 0 10um 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 p2 w 4 l 1 nf 1 guard 1 {vias}
select top cell
{labels}
writeall force
gds write ota_fc.gds
quit -noprompt
"""
KIT_LABELS = (
    ("INP", 1.315,  5.33),
    ("INN", 11.315, 5.33),
    ("VDD", 0.0,    3.0),
    ("VDD", 10.0,   3.0),
)


def kit_gds(folder, vias):
    labels = "\n".join(f"box values {x - 0.1:.3f}um {y - 0.1:.3f}um {x + 0.1:.3f}um {y + 0.1:.3f}um\n"
                       f"paint metal1\nlabel {name} c metal1" for name, x, y in KIT_LABELS)
    (folder / "kit.tcl").write_text(KIT_TCL.format(vias=vias, labels=labels))
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "kit.tcl"], cwd=folder, check=True,
                   capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return folder / "ota_fc.gds"


def test_kit_generator_ring_with_vias_passes(tmp_path):
    verdict = guard_ring.run(kit_gds(tmp_path, "viagb 100 viagt 100 viagl 100 viagr 100"))
    passed(verdict)
    assert "guard ring: INP: 1 gate" in verdict.lines and "guard ring: INN: 1 gate" in verdict.lines


def test_kit_generator_default_ring_without_met1_fails(tmp_path):
    failed(guard_ring.run(kit_gds(tmp_path, "")), "no mcon on the li1")
