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


# Tables swept by `make tables` in the same run, passed by path; their index must be that of a full sweep by
# today's code, so a stale or reduced table is refused rather than read (design review DR-23).
def _swept(folder):
    from ulucap import kit as kits
    from ulucap import tables

    folder = Path(folder)
    index_path = folder / "index.json"
    assert index_path.is_file(), f"ULUCAP_TABLES={folder} holds no index.json"
    index = json.loads(index_path.read_text())
    kit = kits.get("sky130")
    wanted = {"generated_by": "ulucap tables", "kit": kit.NAME, "widths_um": list(tables.FULL.w),
              "axes": list(tables.AXES), "grids": {axis: list(getattr(tables.FULL, axis)) for axis in tables.AXES},
              "corners": {process: {"temp_c": kit.TABLE_CORNERS[process]} for process in tables.FULL.processes}}
    for key, value in wanted.items():
        assert index.get(key) == value, f"{index_path}: {key} is not that of a full sweep by this code"
    missing = [name for name in list(index.get("files", {}).values()) + ["pelgrom.json"] if not (folder / name).is_file()]
    assert not missing, f"{folder} lacks {', '.join(missing)}"
    return folder


@pytest.fixture(scope="session")
def full_tables(tmp_path_factory):
    if os.environ.get("ULUCAP_TABLES"):
        return _swept(os.environ["ULUCAP_TABLES"])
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
