# ------------------------------------------------------------------
# conftest.py: full gm/ID tables and the sized default point
# ------------------------------------------------------------------

import contextlib
import fcntl
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------
# One result a session, shared by the xdist workers
# ------------------------------------------------------------------

def _shared_folder(tmp_path_factory):
    # Each xdist worker has its own base temp folder inside one folder of the session; a result made
    # there under a file lock is made once and read by every worker.
    base = tmp_path_factory.getbasetemp()
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


@contextlib.contextmanager
def _locked(path):
    with open(path, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


@pytest.fixture(scope="session")
def full_tables(tmp_path_factory):
    shared = _shared_folder(tmp_path_factory)
    folder, done = shared / "full_tables", shared / "full_tables.done"
    with _locked(shared / "full_tables.lock"):
        if not done.exists():
            jobs = str(max(1, min(6, os.cpu_count() or 1)))
            swept = subprocess.run([sys.executable, "-m", "ulucap", "tables", "--out", str(folder), "--jobs", jobs],
                                   cwd=ROOT, capture_output=True, text=True)
            assert swept.returncode == 0, swept.stderr[-2000:]
            done.write_text("swept\n")
    return folder


@pytest.fixture(scope="session")
def sized_default(tmp_path_factory, full_tables):
    from ulucap import spec as specs
    from ulucap.sizing import ota

    shared = _shared_folder(tmp_path_factory)
    path = shared / "sized_default.json"
    with _locked(shared / "sized_default.lock"):
        if not path.exists():
            design = ota.size(specs.load(ROOT / "specs/neuron.toml"), full_tables, run_folder=shared / "sized_default")
            path.write_text(json.dumps(design))
    return json.loads(path.read_text())
