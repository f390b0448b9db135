# ------------------------------------------------------------------
# costs.py: core-seconds of the runs of a sign-off folder
# ------------------------------------------------------------------

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import UlucapError

# rusage totalcputime prints the wall-clock seconds since ngspice started, a shell sleep included. A run
# that shares its core with another reads high.
ELAPSED = "Total elapsed time (seconds) ="
NUMBER  = re.compile(r"\d+(\.\d+)?")
DECK    = "run.sp"
LOG     = "run.log"


@dataclass
class Run:
    group:   str      # BENCH, or "fault FAULT"
    where:   str      # corner or sample; BENCH/WHERE in a fault
    seconds: float
    folder:  str      # relative to the sign-off folder


@dataclass
class Row:
    group:    str
    runs:     int
    least:    float
    greatest: float
    total:    float
    at:       str     # where of the greatest


class Refused(UlucapError):
    pass


# ------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------

def seconds(log):
    if not log.is_file():
        raise Refused(f"{log.parent}: {DECK} without {LOG}")
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise Refused(f"{log}: cannot be read ({error.strerror})")

    found = [line.split(ELAPSED, 1)[1].strip() for line in text.splitlines() if ELAPSED in line]
    if not found:
        raise Refused(f"{log}: no line '{ELAPSED} N' (the deck must end its .control with rusage totalcputime)")
    if len(found) > 1:
        raise Refused(f"{log}: {len(found)} lines '{ELAPSED} N', where one is expected")
    if not NUMBER.fullmatch(found[0]):
        raise Refused(f"{log}: '{ELAPSED} {found[0]}' does not parse as seconds")
    return float(found[0])


# run folders below base, each with its path parts relative to base
def _run_folders(base):
    folders = []
    for path, names, files in os.walk(base):
        names.sort()
        if DECK in files:
            folders.append((Path(path), Path(path).relative_to(base).parts))
    return folders


# BENCH and WHERE of a run folder's parts, from the first spec/ among them
def _bench_where(parts, folder):
    marks = [i for i, part in enumerate(parts) if part == "spec" and len(parts) - i >= 3]
    if not marks:
        raise Refused(f"{folder}: a run folder that is not spec/BENCH/WHERE")
    return parts[marks[0] + 1], "/".join(parts[marks[0] + 2:])


def read(folder):
    top = Path(folder)
    if not top.is_dir():
        raise Refused(f"{top}: no such folder")
    if not (top / "spec").is_dir():
        raise Refused(f"{top}: holds no spec/ folder")

    # runs of the benches
    runs = []
    for path, parts in _run_folders(top / "spec"):
        bench, where = _bench_where(("spec",) + parts, path)
        runs.append(Run(bench, where, seconds(path / LOG), str(path.relative_to(top))))

    # runs of the faults
    faults = top / "faults"
    empty  = []
    if faults.is_dir():
        for fault in sorted(p for p in faults.iterdir() if p.is_dir()):
            found = _run_folders(fault)
            if not found:
                empty.append(fault.name)
            for path, parts in found:
                bench, where = _bench_where(parts, path)
                runs.append(Run(f"fault {fault.name}", f"{bench}/{where}", seconds(path / LOG),
                                str(path.relative_to(top))))

    if not runs:
        raise Refused(f"{top}: no run folder (none below spec/ or faults/ holds {DECK})")
    return runs, empty


# ------------------------------------------------------------------
# Rows and table
# ------------------------------------------------------------------

def rows(runs):
    groups = {}
    for run in runs:
        groups.setdefault(run.group, []).append(run)

    found = []
    for group, members in groups.items():
        greatest = max(members, key=lambda run: (run.seconds, run.where))
        found.append(Row(group, len(members), min(run.seconds for run in members), greatest.seconds,
                         sum(run.seconds for run in members), greatest.where))
    return sorted(found, key=lambda row: (-row.total, row.group))


def _markdown(header, lines, right):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule   = ["-" * (w - 1) + ":" if r else "-" * w for w, r in zip(widths, right)]

    def cells(values):
        return "| " + " | ".join(v.rjust(w) if r else v.ljust(w) for v, w, r in zip(values, widths, right)) + " |"

    return [cells(header), cells(rule)] + [cells(line) for line in lines]


def table(folder, with_runs=False):
    runs, empty = read(folder)
    summary     = rows(runs)
    total       = sum(run.seconds for run in runs)

    # a row a bench and a row a fault
    lines  = [f"The core-seconds of the ngspice runs in {folder} are listed below, largest sum first.", ""]
    body   = [[row.group, str(row.runs), f"{row.least:.3f}", f"{row.greatest:.3f}", f"{row.total:.3f}", row.at]
              for row in summary]
    body  += [["Total", str(len(runs)), f"{min(run.seconds for run in runs):.3f}",
               f"{max(run.seconds for run in runs):.3f}", f"{total:.3f}", ""]]
    lines += _markdown(["Bench or fault", "Runs", "Least (s)", "Greatest (s)", "Sum (s)", "Greatest at"], body,
                       [False, True, True, True, True, False])
    lines += ["", f"The {len(runs)} runs took {total:.3f} core-seconds ({total / 60:.2f} core-minutes)."]
    if empty:
        lines += [f"Faults with no ngspice run, not counted: {', '.join(empty)}."]

    # a row a run
    if with_runs:
        order  = {row.group: i for i, row in enumerate(summary)}
        ranked = sorted(runs, key=lambda run: (order[run.group], -run.seconds, run.folder))
        lines += ["", "The core-seconds of each run are listed below.", ""]
        lines += _markdown(["Run folder", "Core-seconds"], [[run.folder, f"{run.seconds:.3f}"] for run in ranked],
                           [False, True])
    return "\n".join(lines)


def main(args):
    print(table(args.folder, args.runs))
