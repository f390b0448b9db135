# ------------------------------------------------------------------
# guard_ring.py: input-pair guard-ring check, run in KLayout
# ------------------------------------------------------------------

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..errors import BadInput, UlucapError

SCRIPT = Path(__file__).with_name("guard_ring_klayout.py")
PASS   = "guard ring: PASS"


@dataclass
class Verdict:
    passed: bool
    lines:  list    # findings, the verdict last
    reason: str     # FAIL line, or PASS


# one cell of one GDS
def run(gds, cell="ota_fc"):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise BadInput("klayout is not on PATH; the guard-ring check runs in it")
    path = Path(gds)
    if not path.is_file():
        return _fail([], f"no GDS at {gds}")
    command = [klayout, "-zz", "-rx", "-r", str(SCRIPT), "-rd", f"gds={path.resolve()}", "-rd", f"cell={cell}"]
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)

    # Only exit 0 with a last line of PASS is a pass.
    lines = [line for line in done.stdout.splitlines() if line.strip()]
    last = lines[-1] if lines else ""
    if done.returncode == 0 and last == PASS:
        return Verdict(True, lines, PASS)
    if done.returncode != 0 and last.startswith("guard ring: FAIL ("):
        return Verdict(False, lines, last)
    error = done.stderr.strip().splitlines()
    tail = f": {error[-1]}" if error else ""
    return _fail(lines, f"klayout ended with code {done.returncode} and the last line {last!r}, not a verdict{tail}")


def _fail(lines, reason):
    line = f"guard ring: FAIL ({reason})"
    return Verdict(False, lines + [line], line)


def main(args):
    verdict = run(args.gds, args.cell)
    for line in verdict.lines:
        print(line)
    if not verdict.passed:
        raise UlucapError(verdict.reason)
