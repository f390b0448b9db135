# ------------------------------------------------------------------
# ota_fc.py: Magic Tcl of the folded-cascode OTA
# ------------------------------------------------------------------

from . import devices, magic
from .magic import snap

PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]

# ------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------
UNIT_GAP    = 0.9     # between neighbouring diffusions
VIA         = 0.26    # via1 as Magic draws it
PAD         = 0.32    # metal1 and metal2 around a via1
LINE        = 0.30    # vertical metal2
TRACK       = 0.30    # horizontal metal1 track
TRACK_PITCH = 0.70
TAP         = 0.50    # tap strip or ring side
CONT        = 0.17    # licon and mcon strips
TAP_Y0      = 0.60    # bottom of the top tap strip
RING_CLEAR  = 0.60    # pair's diffusion to the ring
WELL_MARGIN = 0.60    # n-well beyond its contents
WELL_GAP    = 1.50    # n-well to the first n-channel diffusion

# ------------------------------------------------------------------
# Order of the row
# ------------------------------------------------------------------
P_ORDER = ["MB3", "MB5", "MB6", "MT", "PAIR", "M9", "M7", "M8", "M10"]
N_ORDER = ["MB1", "MB2", "MB4", "MB7", "M3", "M4", "M5", "M6"]


# ABBA ABBA for two devices
def interdigitate(a, b, count):
    order = []
    for i in range(count):
        order += [a, b] if i % 2 == 0 else [b, a]
    return order


# a device, or the devices of its series stack
def _named(design, name):
    return [d for d in design["devices"] if d["name"] == name or d["name"].startswith(name + "_")]


# (device, unit index), p-channel and n-channel parts
def units(design):
    by_name = {d["name"]: d for d in design["devices"]}
    p, n = [], []
    for name in P_ORDER:
        if name == "PAIR":
            count = by_name["M1"]["m"]
            if by_name["M2"]["m"] != count:
                raise ValueError("the input pair needs as many units of M1 as of M2")
            p += [(by_name[x], i) for i, x in enumerate(interdigitate("M1", "M2", count))]
        else:
            p += [(device, i) for device in _named(design, name) for i in range(device["m"])]
    n = [(device, i) for name in N_ORDER for device in _named(design, name) for i in range(device["m"])]
    placed = {d["name"] for d, _ in p + n}
    if missing := set(by_name) - placed:
        raise ValueError(f"devices with no place in the row: {sorted(missing)}")
    return p, n


# ------------------------------------------------------------------
# Placement and wiring, y = 0 at the top of every gate contact
# ------------------------------------------------------------------
class Row:
    def __init__(self, design, geometry):
        self.design, self.geometry = design, geometry
        self.tcl = magic.Tcl("ota_fc")
        self.columns = []   # (x, y_top, net) of each metal2 line
        self.placed = []    # (device, diffusion x0, x1, y0)

    def variant(self, device):
        return devices.Variant(device["kind"], device["w"], device["l"])

    # units from x; the x after the last diffusion
    def place_units(self, row, x):
        for device, index in row:
            geo = self.geometry[self.variant(device)]
            dx, dy = x - geo.diff[0], -geo.gate[3]
            self.tcl.place(self.variant(device).cell, geo.box[0] + dx, geo.box[1] + dy, f"{device['name']}_{index}")
            terminals = {"s": geo.source, "d": geo.drain, "g": geo.gate}
            for key, rect in terminals.items():
                # Put the via at the bottom of the terminal's metal1, so that the gate contact's pad reaches
                # up, away from the diffusion.
                cx, cy = (rect[0] + rect[2]) / 2 + dx, rect[1] + dy + PAD / 2
                self.pad(cx, cy)
                self.columns.append((snap(cx), snap(cy), device[key]))
            self.placed.append((device, geo.diff[0] + dx, geo.diff[2] + dx, geo.diff[1] + dy))
            x = geo.diff[2] + dx + UNIT_GAP
        return x - UNIT_GAP

    # via1 with its pads
    def pad(self, cx, cy):
        h = PAD / 2
        self.tcl.paint("metal1", cx - h, cy - h, cx + h, cy + h)
        self.tcl.paint("metal2", cx - h, cy - h, cx + h, cy + h)
        v = VIA / 2
        self.tcl.paint("via1", cx - v, cy - v, cx + v, cy + v)

    # tap, contacts and metal1; contacts stop ENDS short
    def tap_strip(self, kind, x0, y0, x1, y1, ends=0.30):
        tap, cont = ("mvnsd", "mvnsc") if kind == "n" else ("mvpsd", "mvpsc")
        horizontal = (x1 - x0) >= (y1 - y0)
        self.tcl.paint(tap, x0, y0, x1, y1)
        self.tcl.paint("locali", x0, y0, x1, y1)
        self.tcl.paint("metal1", x0, y0, x1, y1)
        if horizontal:
            cy = (y0 + y1) / 2
            box = (x0 + ends, cy - CONT / 2, x1 - ends, cy + CONT / 2)
        else:
            cx = (x0 + x1) / 2
            box = (cx - CONT / 2, y0 + ends, cx + CONT / 2, y1 - ends)
        self.tcl.paint(cont, *box)
        self.tcl.paint("viali", *box)

    # Draw three sides of the n-tap ring only, because the VDD rail is its top side. Each side's contacts stop
    # short of the sides that cross it.
    def ring(self, x0, y0, x1, y1):
        t, clear = TAP, TAP + 0.25
        self.tap_strip("n", x0, y0, x1, y0 + t, ends=clear)   # bottom
        self.tap_strip("n", x0, y0, x0 + t, y1, ends=clear)   # left
        self.tap_strip("n", x1 - t, y0, x1, y1, ends=clear)   # right

    def draw(self):
        p_units, n_units = units(self.design)
        tcl = self.tcl

        # p-channel units, the pair inside its ring
        tcl.comment("p-channel units in one n-well")
        x = 0.0
        pair = [i for i, (d, _) in enumerate(p_units) if d["name"] in ("M1", "M2")]
        before, inside, after = p_units[:pair[0]], p_units[pair[0]:pair[-1] + 1], p_units[pair[-1] + 1:]
        x = self.place_units(before, x) + UNIT_GAP
        ring_x0 = x
        x = self.place_units(inside, x + TAP + RING_CLEAR)
        ring_x1 = x + RING_CLEAR + TAP
        x = self.place_units(after, ring_x1 + UNIT_GAP)
        p_end = x

        # n-well and VDD rail
        pair_bottom = min(y0 for d, _, _, y0 in self.placed if d["name"] in ("M1", "M2"))
        ring_y0 = pair_bottom - RING_CLEAR - TAP
        p_bottom = min(y0 for d, _, _, y0 in self.placed if d["kind"] == "pfet")
        well_x0, well_x1 = -WELL_MARGIN - 1.0, p_end + WELL_MARGIN
        well_y0 = min(p_bottom, ring_y0) - WELL_MARGIN
        rail_y0, rail_y1 = TAP_Y0, TAP_Y0 + TAP
        tcl.paint("nwell", well_x0, well_y0, well_x1, rail_y1 + WELL_MARGIN)
        tcl.comment("the VDD rail: n-tap along the top of the n-well")
        self.tap_strip("n", well_x0 + 0.4, rail_y0, well_x1 - 0.4, rail_y1)
        tcl.comment("the guard ring of the input pair")
        self.ring(ring_x0, ring_y0, ring_x1, rail_y1)

        # n-channel units and VSS rail
        tcl.comment("n-channel units")
        n_x0 = well_x1 + WELL_GAP
        n_end = self.place_units(n_units, n_x0)
        tcl.comment("the VSS rail: p-tap along the top of the n-channel units")
        self.tap_strip("p", n_x0 - 0.4, rail_y0, n_end + 0.4 + 1.0, rail_y1)

        # rails down to their tracks
        vdd_x = well_x0 + 0.4 + PAD / 2 + 0.1
        vss_x = n_end + 0.4 + 1.0 - PAD / 2 - 0.1
        for cx, net in ((vdd_x, "VDD"), (vss_x, "VSS")):
            self.pad(cx, (rail_y0 + rail_y1) / 2)
            self.columns.append((snap(cx), snap((rail_y0 + rail_y1) / 2), net))

        # channel below the row
        low = min(well_y0, min(y0 for *_, y0 in self.placed))
        self.channel(low - 1.0)
        return tcl

    # one metal1 track per net, ports first, each port labelled
    def channel(self, top):
        nets = sorted({net for _, _, net in self.columns}, key=lambda n: (n.upper() not in PORTS, n))
        for i, net in enumerate(nets):
            y = top - TRACK_PITCH * i - TRACK / 2
            xs = [x for x, _, n in self.columns if n == net]
            self.tcl.paint("metal1", min(xs) - PAD / 2, y - TRACK / 2, max(xs) + PAD / 2, y + TRACK / 2)
            for x, y_top, n in self.columns:
                if n == net:
                    self.tcl.paint("metal2", x - LINE / 2, y, x + LINE / 2, y_top)
                    self.pad(x, y)
            if net.upper() in PORTS:
                x = min(xs)
                self.tcl.label(net.upper(), "metal1", x - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2,
                               port=PORTS.index(net.upper()) + 1)


# ------------------------------------------------------------------
# Script
# ------------------------------------------------------------------
def script(design, geometry):
    row = Row(design, geometry)
    tcl = row.draw()
    tcl.lines += ["select top cell", "save ota_fc"]
    return tcl.text()
