# ------------------------------------------------------------------
# test_spice_options.py: which options line ngspice obeys
# ------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from ulucap import ngspice
from ulucap.errors import UlucapError

CASES = Path(__file__).parent / "cases" / "options"
POINTS = re.compile(r"^Transient timepoints = (\d+)\s*$", re.M)

# signoff writes its [spice] options on an .option line near the top of the run deck; a bench's own line comes later
SIGNOFF = ".option seed=1 reltol=1e-5 trtol=1"


def _points(deck, folder):
    text = ngspice.run(deck, folder, ["set num_threads=1"])
    found = [int(count) for count in POINTS.findall(text)]
    assert found, f"no timepoint count in {folder}"
    return found


def _rc(folder, *lines):
    deck = (CASES / "rc.sp").read_text().replace("{options}", "\n".join(lines))
    return _points(deck, folder)[0]


# ------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------

def test_the_later_line_wins_for_the_parameters_it_names(tmp_path):
    tight = _rc(tmp_path / "tight", ".options reltol=1e-6")
    loose = _rc(tmp_path / "loose", ".options reltol=1e-3")
    assert tight > 2 * loose
    assert _rc(tmp_path / "loose_then_tight", ".option reltol=1e-3", ".options reltol=1e-6") == tight
    assert _rc(tmp_path / "tight_then_loose", ".option reltol=1e-6", ".options reltol=1e-3") == loose


def test_a_parameter_the_later_line_leaves_out_keeps_the_earlier_value(tmp_path):
    kept = _rc(tmp_path / "kept", SIGNOFF, ".options reltol=1e-3")
    assert kept == _rc(tmp_path / "both", ".options reltol=1e-3 trtol=1")
    assert kept != _rc(tmp_path / "default", ".options reltol=1e-3")


# ------------------------------------------------------------------
# The option command between runs of one deck
# ------------------------------------------------------------------

def test_option_after_reset_holds_for_the_next_run_and_before_reset_is_lost(tmp_path):
    first, after_reset, before_reset = _points((CASES / "per_run.sp").read_text(), tmp_path)
    assert after_reset > 2 * first
    assert before_reset == first


def test_a_garbled_options_line_fails(tmp_path):
    with pytest.raises(UlucapError, match="ngspice failed"):
        _rc(tmp_path, ".options reltol=")
