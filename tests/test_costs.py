# ------------------------------------------------------------------
# test_costs.py: core-seconds of a sign-off folder's runs
# ------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from ulucap import cli, costs
from ulucap.costs import Refused

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "costs"


def summary(case):
    runs, _ = costs.read(CASES / case)
    return {row.group: row for row in costs.rows(runs)}


# ------------------------------------------------------------------
# Greatest, least and sum of a bench
# ------------------------------------------------------------------

@pytest.mark.parametrize("case, at", [("longer_first", "ff_hv"), ("longer_last", "tt")])
def test_greatest_in_either_order(case, at):
    row = summary(case)["weight"]
    assert (row.runs, row.least, row.greatest, row.at) == (2, 1.5, 7.125, at)
    assert row.total == pytest.approx(8.625)


@pytest.mark.parametrize("case, first, second", [("larger_first", "clock", "drift"),
                                                 ("larger_last", "drift", "clock")])
def test_benches_sorted_by_sum(case, first, second):
    runs, _ = costs.read(CASES / case)
    found   = costs.rows(runs)
    assert [row.group for row in found] == [first, second]
    assert [row.total for row in found] == pytest.approx([9.0, 3.0])
    assert found[0].at == "tt"


# ------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------

def test_fault_runs_have_their_own_rows():
    found = summary("faults")
    assert set(found) == {"settle", "threshold", "fault no_overlap", "fault quarter_tail"}
    assert (found["fault no_overlap"].runs, found["fault no_overlap"].at) == (2, "weight/tt")
    assert found["fault no_overlap"].total == pytest.approx(24.125)
    assert found["fault quarter_tail"].at == "settle/ff_lv"
    assert found["threshold"].at == "tt_sample_2"


def test_fault_without_a_run_is_named():
    _, empty = costs.read(CASES / "faults")
    assert empty == ["no_guard_ring"]
    assert "Faults with no ngspice run, not counted: no_guard_ring." in costs.table(CASES / "faults")


# ------------------------------------------------------------------
# Printed table
# ------------------------------------------------------------------

# settle 12.500 + 3.250, threshold 0.875 + 1.125, no_overlap 20.000 + 4.125, quarter_tail 6.250
def test_table_against_a_hand_sum():
    lines = costs.table(CASES / "faults").splitlines()
    rows  = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines if line.startswith("|")]
    assert rows[0] == ["Bench or fault", "Runs", "Least (s)", "Greatest (s)", "Sum (s)", "Greatest at"]
    assert rows[2:] == [["fault no_overlap",   "2", "4.125",  "20.000", "24.125", "weight/tt"],
                        ["settle",             "2", "3.250",  "12.500", "15.750", "tt"],
                        ["fault quarter_tail", "1", "6.250",  "6.250",  "6.250",  "settle/ff_lv"],
                        ["threshold",          "2", "0.875",  "1.125",  "2.000",  "tt_sample_2"],
                        ["Total",              "7", "0.875",  "20.000", "48.125", ""]]
    assert "The 7 runs took 48.125 core-seconds (0.80 core-minutes)." in lines


def test_table_with_a_row_a_run():
    text = costs.table(CASES / "longer_last", with_runs=True)
    runs = [line for line in text.splitlines() if line.startswith("| spec/")]
    assert [line.split("|")[1].strip() for line in runs] == ["spec/weight/tt", "spec/weight/ff_hv"]
    assert "7.125" in runs[0] and "1.500" in runs[1]


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("missing_log",  "spec/weight/tt: run.sp without run.log"),
    ("no_line",      "spec/weight/tt/run.log: no line 'Total elapsed time (seconds) = N'"),
    ("bad_number",   "'Total elapsed time (seconds) = 6.3.99' does not parse"),
    ("two_lines",    "2 lines 'Total elapsed time (seconds) = N'"),
    ("outside_spec", "no_overlap/run/weight/tt: a run folder that is not spec/BENCH/WHERE"),
    ("no_spec",      "no_spec: holds no spec/ folder"),
    ("no_run",       "no_run: no run folder"),
    ("absent",       "absent: no such folder")])
def test_bad_folder_is_refused(case, words):
    with pytest.raises(Refused, match=re.escape(words)):
        costs.read(CASES / case)


def test_empty_folder_is_refused(tmp_path):
    with pytest.raises(Refused, match="holds no spec/ folder"):
        costs.read(tmp_path)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def test_verb_prints_the_table(capsys):
    assert cli.main(["costs", str(CASES / "faults"), "--runs"]) == 0
    out = capsys.readouterr().out
    assert "| Total" in out and "faults/no_overlap/run/spec/weight/tt" in out


def test_verb_refuses_in_one_line(capsys):
    assert cli.main(["costs", str(CASES / "two_lines")]) == 1
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 1
    assert err[0].startswith(f"ulucap costs: {CASES / 'two_lines'}")
