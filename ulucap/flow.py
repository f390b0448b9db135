# ------------------------------------------------------------------
# flow.py: the verbs size and build of ulucap
# ------------------------------------------------------------------

import json
import os
import tempfile
from pathlib import Path

from . import benches, netlist
from .layout import build as layout_build
from .sizing import ota


# Write through a temporary name, to keep the last good file whole if a run is interrupted.
def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as file:
        file.write(text)
    os.replace(temporary, path)


# sizing and design.json
def size(spec, args):
    folder = Path(args.out) / spec.name
    design = ota.size(spec, Path(args.tables), run_folder=folder / "sizing")
    _write(folder / "design.json", json.dumps(design, indent=1) + "\n")
    for line in ota.report(design):
        print(line)
    print(f"wrote {folder / 'design.json'}")
    return design


# netlist, benches and layout
def build(spec, args):
    design = size(spec, args)
    folder = Path(args.out) / spec.name
    cell = folder / "netlist/ota_fc.spice"
    _write(cell, netlist.ota_fc(design))
    _write(folder / "benches/ota_dc.sp", benches.render("ota_dc", ota.bench_context(design, cell.resolve())))
    layout_build.ota_fc(design, folder / "layout")
    print(f"wrote {folder}/netlist, {folder}/benches and {folder}/layout")
