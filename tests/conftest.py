"""Fixtures shared by the tests. The full gm/ID tables are swept once a session into a temporary folder:
no test reads build/."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def full_tables(tmp_path_factory):
    """build/tables as `ulucap tables` writes it, swept here (about 90 s with 6 runs at once)."""
    folder = tmp_path_factory.mktemp("tables")
    jobs = str(max(1, min(6, os.cpu_count() or 1)))
    done = subprocess.run([sys.executable, "-m", "ulucap", "tables", "--out", str(folder), "--jobs", jobs],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    return folder
