# ------------------------------------------------------------------
# flow.py: the verbs size, build and predict of ulucap
# ------------------------------------------------------------------

import json
import math
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import benches, netlist
from .benches import clock, lower_limit, ota_dc, powerup, psrr, threshold
from .benches.inputs import KIT
from .checks import couplings
from .errors import BadInput, UlucapError
from .layout import build as layout_build
from .sizing import budget, caps, clamp, clkgen, comparator, integrator, ota, shifters, switches

CELLS          = ("ota_fc", "cap_array", "switches")
INTEGRATOR     = ("weight", "settle", "leak", "drift")
NEURON         = ("weight", "settle", "leak", "drift", "supply")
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
    design["neuron"] = neuron(spec, design, Path(args.tables))
    _write(folder / "design.json", json.dumps(design, indent=1) + "\n")
    for line in ota.report(design) + caps.report(sized, spec) + switches.report(found):
        print(line)
    part = design["neuron"]
    for line in (shifters.report(part["shifters"]) + clkgen.report(part["clkgen"])
                 + comparator.report(part["comparator"]) + clamp.report(part["clamp"]) + budget.report(part["budget"])):
        print(line)
    print(f"wrote {folder / 'design.json'}")
    return design


# one unit of the OTA's bias diode MB1, which the comparator's preamplifier tail mirrors
def _bias_unit(design):
    diode = next(device for device in design["devices"] if device["name"] == "MB1")
    return {"w": diode["w"], "l": diode["l"]}


# level shifters, clock generator and comparator, and the neuron's current by part
def neuron(spec, design, tables):
    loads = clkgen.switch_loads(design["integrator"]["switches"], tables)
    part = {"shifters": shifters.size(spec, tables), "clkgen": clkgen.size(spec, tables, loads),
            "comparator": comparator.size(spec, tables, sink=_bias_unit(design))}
    part["comparator"]["predictions"]["spread"] = comparator.spread(part["comparator"], design, ota.Tables(tables))
    part["clamp"] = clamp.size(spec, tables, design)
    shares = {"ota_fc": {"vdd": design["currents"]["total"]}}
    for name, module in (("shifters", shifters), ("clkgen", clkgen), ("comparator", comparator), ("clamp", clamp)):
        shares[name] = module.current(part[name], spec)
    part["budget"] = budget.check(spec, shares)
    return part


# the least MEM that the clamp lets through at any corner, to 10 mV below, where the OTA's gain is also read
def _limit_levels(design):
    least = min(corner["least_v"] for corner in design["neuron"]["clamp"]["predictions"].values())
    return [math.floor(least * 100) / 100]


# ------------------------------------------------------------------
# build: netlists, the OTA's bench and the layout
# ------------------------------------------------------------------

def netlists(design, folder):
    for cell in CELLS + ("integrator", "lif_neuron"):
        _write(folder / f"netlist/{cell}.spice", getattr(netlist, cell)(design))


# the netlists again from design.json, with no sizing (the faults' build step)
def rewrite(spec, args):
    folder = Path(args.out) / spec.name
    netlists(_design(folder), folder)
    print(f"wrote {folder}/netlist")


def build(spec, args):
    design = size(spec, args)
    folder = Path(args.out) / spec.name
    netlists(design, folder)
    cell = (folder / "netlist/ota_fc.spice").resolve()
    _write(folder / "benches/ota_dc.sp",
           benches.render(ota_dc.NAME, ota_dc.context(design, cell, _limit_levels(design))))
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
               benches.render(name, benches.integrator_bench(name).context(design, schematic)))
    whole = [(folder / f"netlist/{cell}.spice").resolve() for cell in CELLS + ("lif_neuron",)]
    for name in NEURON:
        _write(folder / f"benches/lif_{name}.sp",
               benches.render(name, benches.integrator_bench(name).context(design, whole, dut="lif_neuron")))
    _write(folder / "benches/clock.sp",
           benches.render(clock.NAME, clock.context(design, netlists=whole, model_lib=KIT)))
    _write(folder / "benches/psrr.sp",
           benches.render(psrr.NAME, psrr.context(design, netlists=whole, model_lib=KIT)))
    _write(folder / "benches/lif_lower_limit.sp",
           benches.render(lower_limit.NAME, lower_limit.context(design, whole, dut="lif_neuron", model_lib=KIT)))
    _write(folder / "benches/threshold.sp",
           benches.render(threshold.NAME, threshold.context(design, netlists=whole, model_lib=KIT)))
    _write(folder / "benches/powerup.sp",
           benches.render(powerup.NAME, powerup.context(design, netlists=whole, model_lib=KIT)))
    for line in integrator.report(part):
        print(line)
    print(f"wrote {folder / 'design.json'} and {folder}/benches")
