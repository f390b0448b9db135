# ------------------------------------------------------------------
# magic.py: Magic Tcl writer and runner
# ------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

from ..errors import BadInput, UlucapError

GRID = 0.005    # um, Magic's internal grid at magscale 1 2
DONE = "ULUCAP SCRIPT FINISHED"


# coordinate on the 5 nm grid
def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return f"{snap(value):.3f}um"


# script that draws one cell
class Tcl:
    def __init__(self, cell):
        self.cell = cell
        self.lines = ["drc off", "snap internal", f"load {cell} -silent", "select top cell", "erase *"]

    def box(self, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.lines.append(f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"paint {layer}")

    # label, and a port if indexed
    def label(self, text, layer, x0, y0, x1, y1, port=None):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"label {text} c {layer}")
        if port is not None:
            self.lines.append(f"port make {port}")

    # subcell by its lower-left corner
    def place(self, subcell, x, y, name):
        self.box(x, y, x, y)
        self.lines += [f"getcell {subcell}", f"identify {name}", "select clear"]

    def comment(self, text):
        self.lines.append(f"# {text}")

    def text(self):
        return "\n".join(self.lines) + "\n"


# Magic in batch with the kit's technology
def run(script, folder, log_name):
    from ..kit import sky130

    if not shutil.which("magic"):
        raise BadInput("magic is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{log_name}.tcl"

    # Wrap the script in a catch and print a marker at its end, because Magic exits 0 even when a script
    # stops on an error.
    path.write_text("crashbackups stop\nif {[catch {\n" + script + "\n} problem]} { puts \"Error: $problem\" } "
                    "else { puts \"\\n" + DONE + "\" }\nquit -noprompt\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(sky130.magicrc()), path.name],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    (folder / f"{log_name}.log").write_text(text)
    if DONE not in text:
        problem = next((line for line in text.split("\n") if line.startswith("Error")), "it stopped early")
        raise UlucapError(f"magic failed on {path}: {problem}; see {folder / (log_name + '.log')}")
    return text


# own paint of a .mag file, um
def read_mag(path):
    path = Path(path)
    if not path.is_file():
        raise UlucapError(f"{path} was not written")
    text = path.read_text()
    scale = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    unit = 0.01 * (int(scale[1]) / int(scale[2]) if scale else 1)
    found, layer = {}, None
    for line in text.split("\n"):
        if line.startswith("<< "):
            layer = line.strip("<> ").strip()
        elif line.startswith("rect ") and layer:
            x0, y0, x1, y1 = (int(word) * unit for word in line.split()[1:5])
            found.setdefault(layer, []).append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return found


# width and height of a drawn extent, box = (x0, y0, x1, y1) um
class Extent:
    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]
