# ------------------------------------------------------------------
# flow.py: the verbs size, build and predict of ulucap
# ------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import benches, integrator_benches, netlist
from .checks import couplings
from .errors import BadInput, UlucapError
from .layout import build as layout_build
from .sizing import caps, integrator, ota, switches

CELLS          = ("ota_fc", "cap_array", "switches")
INTEGRATOR     = ("weight", "settle", "leak", "drift")
SIGNOFF_CONFIG = "signoff/lif_neuron.toml"


# Write through a temporary name, to keep the last good file whole if a run is interrupted.
def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as file:
        file.write(text)
    os.replace(temporary, path)


def _design(folder):
    path = Path(folder) / "design.json"
    if not path.is_file():
        raise BadInput(f"{path} is missing; `ulucap build` writes it")
    return json.loads(path.read_text())


# ------------------------------------------------------------------
# size: OTA, capacitors and switches into design.json
# ------------------------------------------------------------------

def size(spec, args):
    folder = Path(args.out) / spec.name
    design = ota.size(spec, Path(args.tables), run_folder=folder / "sizing")
    sized = caps.size(spec)
    found = switches.size(spec, sized, design, Path(args.tables))
    design["integrator"] = {**sized, "switches": found["switches"], "switch_predictions": found["predictions"],
                            "switch_levels": found["levels"], "switch_model": found["model"], "predictions": None}
    _write(folder / "design.json", json.dumps(design, indent=1) + "\n")
    for line in ota.report(design) + caps.report(sized, spec) + switches.report(found):
        print(line)
    print(f"wrote {folder / 'design.json'}")
    return design


# ------------------------------------------------------------------
# build: netlists, the OTA's bench and the layout
# ------------------------------------------------------------------

def build(spec, args):
    design = size(spec, args)
    folder = Path(args.out) / spec.name
    for cell in CELLS:
        _write(folder / f"netlist/{cell}.spice", getattr(netlist, cell)(design))
    _write(folder / "netlist/integrator.spice", netlist.integrator(design))
    cell = (folder / "netlist/ota_fc.spice").resolve()
    _write(folder / "benches/ota_dc.sp", benches.render("ota_dc", ota.bench_context(design, cell)))
    layout_build.every_cell(design, folder / "layout")
    print(f"wrote {folder}/netlist, {folder}/benches and {folder}/layout")


# ------------------------------------------------------------------
# predict: the integrator's predictions from the extracted cells
# ------------------------------------------------------------------

def extract(spec, folder):
    target, logs = folder / "extracted", folder / "extract"
    if shutil.which("signoff") is None:
        raise BadInput("signoff is not on PATH; the predictions read the cells that `signoff extract` writes")
    done = subprocess.run(["signoff", "extract", SIGNOFF_CONFIG, "-D", f"point={spec.name}", *CELLS,
                           "--to", str(target), "--out", str(logs)], capture_output=True, text=True)
    missing = [cell for cell in CELLS if not (target / f"{cell}.spice").is_file()]
    if done.returncode != 0 or missing:
        raise UlucapError(f"signoff extract failed (exit {done.returncode}; missing {', '.join(missing) or 'none'}); "
                          f"see {logs}: {(done.stdout + done.stderr)[-600:]}")
    return {cell: target / f"{cell}.spice" for cell in CELLS}


def predict(spec, args):
    folder = Path(args.out) / spec.name
    design = _design(folder)
    if "integrator" not in design:
        raise BadInput(f"{folder / 'design.json'} has no integrator; `ulucap build` writes it")
    extracted = extract(spec, folder)

    # simulations at tt
    runs = folder / "predict"
    mid = spec.vcm + 0.5 * (spec.vth - spec.vcm)
    table = integrator.node_caps(design, extracted.values(), runs / "node_caps", mid)
    node = integrator.parasitics(table, design["c_load"])
    v_os = integrator.ota_offset(design, folder / "netlist/ota_fc.spice", runs / "ota_offset")

    # predictions, the second pass with the switches' charge
    part = design["integrator"]
    part["node_caps"] = node
    part["couplings"] = couplings.couplings(extracted["cap_array"])
    part["predictions"] = integrator.predict(spec, design, node, v_os, 0.0)
    cells = [extracted["cap_array"], extracted["switches"]]
    q_x = integrator.switch_charge(design, cells, runs / "switch_charge", node["c_f_eff"])
    part["predictions"] = integrator.predict(spec, design, node, v_os, q_x)

    # benches
    _write(folder / "design.json", json.dumps(design, indent=1) + "\n")
    schematic = [(folder / f"netlist/{cell}.spice").resolve() for cell in CELLS + ("integrator",)]
    for name in INTEGRATOR:
        _write(folder / f"benches/{name}.sp",
               benches.render(name, integrator_benches.context(design, name, schematic)))
    for line in integrator.report(part):
        print(line)
    print(f"wrote {folder / 'design.json'} and {folder}/benches")
