"""ulucap size and ulucap build: from a loaded spec to build/POINT/ (design.json, netlists, benches, layout)."""

import json
import os
import shutil
import tempfile
from pathlib import Path

from . import benches, netlist
from .layout import build as layout_build
from .sizing import ota


def _write(path, text):
    """Write through a temporary name, so an interrupted run leaves the last good file whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as file:
        file.write(text)
    os.replace(temporary, path)


def size(spec, args):
    """Size the OTA, print the predictions and write build/POINT/design.json. Returns the design."""
    folder = Path(args.out) / spec.name
    design = ota.size(spec, Path(args.tables), run_folder=folder / "sizing")
    _write(folder / "design.json", json.dumps(design, indent=1) + "\n")
    for line in ota.report(design):
        print(line)
    print(f"wrote {folder / 'design.json'}")
    return design


def build(spec, args):
    """Size, then write the cell netlist, the benches and the layout into build/POINT."""
    design = size(spec, args)
    folder = Path(args.out) / spec.name
    cell = folder / "netlist/ota_fc.spice"
    _write(cell, netlist.ota_fc(design))
    _write(folder / "benches/ota_dc.sp", benches.render("ota_dc", ota.bench_context(design, cell.resolve())))
    layout_build.ota_fc(design, folder / "layout")
    print(f"wrote {folder}/netlist, {folder}/benches and {folder}/layout")
