# ------------------------------------------------------------------
# ngspice.py: batch runs of ngspice and their printed figures
# ------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .errors import BadInput, UlucapError

# log patterns
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE  = re.compile(rf"^\s*([A-Za-z_][\w.\[\]@]*)\s*=\s*({NUMBER})\s*$")
_ERROR  = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|Unable to open input file|^Undefined parameter|Too (few|many) parameters", re.M)
_FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)


def executable():
    found = shutil.which("ngspice")
    if not found:
        raise BadInput("ngspice is not on PATH")
    return found


# one deck in its own folder
def run(deck, folder, init_lines):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(init_lines) + "\n")
    path, log = folder / "deck.sp", folder / "deck.log"
    path.write_text(deck)

    # one thread, this folder's .spiceinit
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    done = subprocess.run([executable(), "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)

    # errors and failed measures
    problems = [match.group(0).strip() for match in _ERROR.finditer(text)]
    failed = [(m[1] or m[2]) for m in _FAILED.finditer(text)]
    if done.returncode != 0 or problems or failed:
        what = problems[0] if problems else f"measure {failed[0]} failed" if failed else f"exit code {done.returncode}"
        raise UlucapError(f"ngspice failed on {path}: {what}; see {log}")
    return text


# last value of each 'name = number'
def values(text):
    found = {}
    for line in text.split("\n"):
        match = _VALUE.match(line)
        if match:
            number = float(match[2])
            if not math.isfinite(number):
                raise UlucapError(f"ngspice printed {match[1]} = {match[2]}, not a finite number")
            found[match[1].lower()] = number
    return found
