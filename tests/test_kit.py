# ------------------------------------------------------------------
# test_kit.py: refusal of an unknown kit
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from ulucap import kit
from ulucap.errors import BadInput

ROOT = Path(__file__).resolve().parents[1]


def test_get_refuses_unknown_kit():
    with pytest.raises(BadInput) as refused:
        kit.get("nokit")
    assert "nokit" in str(refused.value) and "sky130" in str(refused.value)
    assert refused.value.code == 2


def test_get_knows_sky130():
    assert kit.get("sky130").NAME == "sky130"


def test_cli_refuses_unknown_kit(tmp_path):
    out = tmp_path / "out"
    run = subprocess.run([sys.executable, "-m", "ulucap", "size", "tests/cases/specs/nokit.toml", "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    lines = run.stderr.splitlines()
    assert len(lines) == 1
    assert "nokit" in lines[0] and "sky130" in lines[0]
    assert list(tmp_path.iterdir()) == []
