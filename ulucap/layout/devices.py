# ------------------------------------------------------------------
# devices.py: device variants from the kit's generators
# ------------------------------------------------------------------

import dataclasses

from . import magic


# one drawn size of a device
@dataclasses.dataclass(frozen=True)
class Variant:
    kind: str      # "nfet" or "pfet"
    w:    float
    l:    float

    @property
    def cell(self):
        size = f"w{self.w:g}_l{self.l:g}".replace(".", "p")
        return f"ota_{self.kind}_{size}"

    @property
    def device(self):
        from ..kit import sky130
        return sky130.NFET if self.kind == "nfet" else sky130.PFET


# box and terminals in the variant's own coordinates, um
@dataclasses.dataclass(frozen=True)
class Geometry(magic.Extent):
    box:    tuple
    source: tuple    # metal1
    drain:  tuple    # metal1
    gate:   tuple    # metal1
    diff:   tuple


# Draw each variant once with magic::gencell, rename it to a stable name and read it back, so that placement
# and wiring use the generator's own geometry.
def generate_tcl(variants):
    lines = ["drc off", "snap internal"]
    for variant in variants:
        scratch = f"scratch_{variant.cell}"
        lines += [f"load {scratch} -silent", "box values 0 0 0 0",
                  f"magic::gencell sky130::{variant.device} dev w {variant.w:g} l {variant.l:g} nf 1 m 1 "
                  "guard 0 topc 1 botc 0 full_metal 1",
                  f"set child [lindex [cellname list children {scratch}] 0]",
                  f"cellname rename $child {variant.cell}",
                  f"load {variant.cell}", f"save {variant.cell}"]
    return "\n".join(lines)


# touching rectangles as bounding boxes
def _groups(rects):
    groups = []
    for rect in rects:
        touching = [g for g in groups if any(_touch(rect, other) for other in g)]
        merged = [rect] + [r for g in touching for r in g]
        groups = [g for g in groups if g not in touching] + [merged]
    return [tuple(f(r[i] for r in g) for i, f in enumerate((min, min, max, max))) for g in groups]


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


# terminals of a drawn variant
def geometry(mag_path):
    layers = magic.read_mag(mag_path)
    every = [rect for rects in layers.values() for rect in rects]
    box = tuple(f(r[i] for r in every) for i, f in enumerate((min, min, max, max)))
    metal = sorted(_groups(layers.get("metal1", [])), key=lambda r: r[0])
    if len(metal) != 3:
        raise ValueError(f"{mag_path}: expected three pieces of metal1 (source, gate, drain), found {len(metal)}")
    gate = max(metal, key=lambda r: r[3])
    source, drain = [r for r in metal if r != gate]
    diffs = [r for name in ("mvndiff", "mvpdiff") for r in layers.get(name, [])]
    diff = tuple(f(r[i] for r in diffs) for i, f in enumerate((min, min, max, max)))
    return Geometry(box, source, drain, gate, diff)
