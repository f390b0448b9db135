# ------------------------------------------------------------------
# switches.py: Magic Tcl of the integrator's switches
# ------------------------------------------------------------------

from pathlib import Path

from ..errors import UlucapError
from ..sizing.switches import SWITCHES
from . import devices, magic, ota_fc
from .magic import snap

PORTS  = ["VDD", "VSS", "VIN", "VCM", "A", "B", "X", "MEM", "P1", "P1B", "P1E", "P1EB", "P2", "P2B", "R", "RB"]
CLOCKS = ["P1", "P1B", "P1E", "P1EB", "P2", "P2B", "R", "RB"]

# ------------------------------------------------------------------
# Order of the row and of the tracks
# ------------------------------------------------------------------
# switch, left net and right net: the chain VIN-A-VCM-B-X-MEM
CHAIN = [("S1", "VIN", "A"), ("S4", "A", "VCM"), ("S3", "VCM", "B"), ("S2", "B", "X"), ("SR", "X", "MEM")]

# Signal tracks from the row down. MEM comes first, so that the columns of SR's X and MEM run side by side
# for the least length; VSS lies between MEM and X and between the plates of C_s.
SIGNAL_TRACKS = ["MEM", "VSS", "X", "B", "VCM", "VSS", "A", "VIN"]

# clock tracks from the row up, VSS first as the shield
CLOCK_TRACKS = ["VSS"] + CLOCKS

# ------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------
CHANNEL_GAP = 1.0     # lowest diffusion or n-well to the first signal track
RAIL_ROOM   = 1.0     # rail beyond the last unit, for the VSS column


# nfet and pfet of each switch, in the row's terms
def units(design):
    sizes = design["integrator"]["switches"]
    if set(sizes) != set(SWITCHES):
        raise ValueError(f"the switches are {sorted(SWITCHES)}; the design has {sorted(sizes)}")
    p, n = [], []
    for name, left, right in CHAIN:
        a, b, gate_n, gate_p = SWITCHES[name]
        if {left, right} != {a, b}:
            raise ValueError(f"{name} joins {a} and {b}, not {left} and {right}")
        size = sizes[name]
        for kind, w, gate, row in (("pfet", size["wp"], gate_p, p), ("nfet", size["wn"], gate_n, n)):
            bulk = "VDD" if kind == "pfet" else "VSS"
            device = dict(name=f"M{name}{kind[0].upper()}", kind=kind, w=w, l=size["l"], m=1,
                          s=left, d=right, g=gate, b=bulk)
            row.append((device, 0))
    return p, n


def variants(design):
    p, n = units(design)
    return sorted({devices.Variant(d["kind"], d["w"], d["l"]) for d, _ in p + n}, key=lambda v: v.cell)


# ------------------------------------------------------------------
# Placement and wiring, y = 0 at the top of every gate contact
# ------------------------------------------------------------------
class Cell(ota_fc.Row):
    def __init__(self, design, geometry):
        self.design, self.geometry = design, geometry
        self.tcl = magic.Tcl("switches")
        self.columns = []   # (x, y, net) of each terminal's via
        self.placed = []    # (device, diffusion x0, x1, y0)

    def draw(self):
        p_units, n_units = units(self.design)
        tcl = self.tcl
        rail_y0, rail_y1 = ota_fc.TAP_Y0, ota_fc.TAP_Y0 + ota_fc.TAP

        # p-channel units in one n-well, the VDD rail along its top
        tcl.comment("p-channel units in one n-well")
        p_end = self.place_units(p_units, 0.0)
        p_bottom = min(y0 for d, _, _, y0 in self.placed if d["kind"] == "pfet")
        well_x0, well_x1 = -ota_fc.WELL_MARGIN - 1.0, p_end + ota_fc.WELL_MARGIN
        well_y0 = p_bottom - ota_fc.WELL_MARGIN
        tcl.paint("nwell", well_x0, well_y0, well_x1, rail_y1 + ota_fc.WELL_MARGIN)
        tcl.comment("the VDD rail: n-tap along the top of the n-well")
        self.tap_strip("n", well_x0 + 0.4, rail_y0, well_x1 - 0.4, rail_y1)
        tcl.label("VDD", "metal1", well_x0 + 0.4, rail_y0, well_x0 + 0.4 + ota_fc.PAD, rail_y1,
                  port=PORTS.index("VDD") + 1)

        # n-channel units, the VSS rail along their top
        tcl.comment("n-channel units")
        n_x0 = well_x1 + ota_fc.WELL_GAP
        n_end = self.place_units(n_units, n_x0)
        tcl.comment("the VSS rail: p-tap along the top of the n-channel units")
        rail_x1 = n_end + 0.4 + RAIL_ROOM
        self.tap_strip("p", n_x0 - 0.4, rail_y0, rail_x1, rail_y1)

        # tracks: signals below the row, clocks above the rails
        low = min(well_y0, min(y0 for *_, y0 in self.placed))
        signal_top = low - CHANNEL_GAP
        clock_base = rail_y1 + ota_fc.TRACK_PITCH
        left = min(x for x, _, _ in self.columns) - ota_fc.PAD / 2
        vss_x = rail_x1 - ota_fc.PAD / 2 - 0.1
        signal_y = [signal_top - ota_fc.TRACK_PITCH * i - ota_fc.TRACK / 2 for i in range(len(SIGNAL_TRACKS))]
        clock_y = [clock_base + ota_fc.TRACK_PITCH * i + ota_fc.TRACK / 2 for i in range(len(CLOCK_TRACKS))]

        tcl.comment("VSS column from the rail to every shield track")
        shields = [y for y, net in zip(signal_y + clock_y, SIGNAL_TRACKS + CLOCK_TRACKS) if net == "VSS"]
        self.pad(vss_x, (rail_y0 + rail_y1) / 2)
        tcl.paint("metal2", vss_x - ota_fc.LINE / 2, min(shields), vss_x + ota_fc.LINE / 2, max(shields))
        for y in shields:
            tcl.paint("metal1", left, y - ota_fc.TRACK / 2, vss_x + ota_fc.PAD / 2, y + ota_fc.TRACK / 2)
            self.pad(vss_x, y)
        y = clock_y[0]
        tcl.label("VSS", "metal1", left, y - ota_fc.TRACK / 2, left + ota_fc.PAD, y + ota_fc.TRACK / 2,
                  port=PORTS.index("VSS") + 1)

        tcl.comment("signal tracks below the row")
        for y, net in zip(signal_y, SIGNAL_TRACKS):
            if net != "VSS":
                self.track(net, y)
        tcl.comment("clock tracks above the VSS shield")
        for y, net in zip(clock_y, CLOCK_TRACKS):
            if net != "VSS":
                self.track(net, y)
        return tcl

    # one metal1 track, its columns in metal2 and its port label
    def track(self, net, y):
        xs = [x for x, _, n in self.columns if n == net]
        if not xs:
            raise ValueError(f"no terminal reaches the {net} track")
        h = ota_fc.PAD / 2
        self.tcl.paint("metal1", min(xs) - h, y - ota_fc.TRACK / 2, max(xs) + h, y + ota_fc.TRACK / 2)
        for x, y_via, n in self.columns:
            if n == net:
                self.tcl.paint("metal2", x - ota_fc.LINE / 2, min(y, y_via), x + ota_fc.LINE / 2, max(y, y_via))
                self.pad(x, y)
        x = min(xs)
        self.tcl.label(net, "metal1", x - h, y - ota_fc.TRACK / 2, x + h, y + ota_fc.TRACK / 2,
                       port=PORTS.index(net) + 1)


# ------------------------------------------------------------------
# Script and build
# ------------------------------------------------------------------
def script(design, geometry):
    tcl = Cell(design, geometry).draw()
    tcl.lines += ["select top cell", "save switches"]
    return tcl.text()


# switches.mag, its variants and switches.gds
def build(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # A variant's name holds every generator parameter, so one already in the folder (the OTA's) is reused as it
    # is, to keep the timestamps that its other parents recorded.
    needed = variants(design)
    missing = [v for v in needed if not (folder / f"{v.cell}.mag").is_file()]
    if missing:
        magic.run(devices.generate_tcl(missing), folder, "switches_variants")
    geometry = {v: devices.geometry(folder / f"{v.cell}.mag") for v in needed}

    # cell and GDS
    magic.run(script(design, geometry) + "gds write switches.gds\n", folder, "switches")
    for name in ["switches.mag", "switches.gds"] + [f"{v.cell}.mag" for v in needed]:
        if not (folder / name).is_file():
            raise UlucapError(f"magic wrote no {folder / name}")
