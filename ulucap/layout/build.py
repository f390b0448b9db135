# ------------------------------------------------------------------
# build.py: layout writers run in Magic
# ------------------------------------------------------------------

import shutil
from pathlib import Path

from . import devices, magic, ota_fc as ota_layout


# ota_fc.mag, its variants and ota_fc.gds
def ota_fc(design, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # device variants
    variants = sorted({devices.Variant(d["kind"], d["w"], d["l"]) for d in design["devices"]}, key=lambda v: v.cell)
    magic.run(devices.generate_tcl(variants), folder, "variants")
    geometry = {v: devices.geometry(folder / f"{v.cell}.mag") for v in variants}

    # cell and GDS
    script = ota_layout.script(design, geometry) + "gds write ota_fc.gds\n"
    magic.run(script, folder, "ota_fc")

    # files written
    for name in ["ota_fc.mag", "ota_fc.gds"] + [f"{v.cell}.mag" for v in variants]:
        if not (folder / name).is_file():
            raise magic.UlucapError(f"magic wrote no {folder / name}")


# every cell of the integrator; ota_fc first, because it empties the folder
def every_cell(design, folder):
    from . import cap_array, switches

    ota_fc(design, folder)
    cap_array.build(design, folder)
    switches.build(design, folder)
