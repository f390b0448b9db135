# ------------------------------------------------------------------
# netlist.py: cell netlists from Jinja2 templates
# ------------------------------------------------------------------

from .kit import sky130
from .render import environment
from .sizing import clamp, clkgen, comparator, ota, shifters
from .sizing.switches import SWITCHES


# subcircuit ota_fc of a sized design
def ota_fc(design):
    return ota.netlist(design)


# subcircuit switches of a sized design
def switches(design):
    sizes = design["integrator"]["switches"]
    gates = [(name, {"a": a, "b": b, "n": n, "p": p}) for name, (a, b, n, p) in SWITCHES.items()]
    template = environment().get_template("cells/switches.spice.j2")
    return template.render(point=design["point"], sizes=sizes, gates=gates, nfet=sky130.NFET, pfet=sky130.PFET)


# subcircuit cap_array of a sized design
def cap_array(design):
    integrator = design["integrator"]
    dummies = sum(row.count("D") for row in integrator["map"])
    template = environment().get_template("cells/cap_array.spice.j2")
    return template.render(**integrator, point=design["point"], n_d=dummies, mim=sky130.MIM)


# subcircuit integrator: ota_fc, cap_array and switches
def integrator(design):
    template = environment().get_template("cells/integrator.spice.j2")
    return template.render(point=design["point"])


# subcircuit lif_neuron with the subcircuits of its level shifters, clock generator, comparator and clamp
def lif_neuron(design):
    part, point = design["neuron"], design["point"]
    parts = "".join(module.netlist(part[name], point) for name, module in
                    (("shifters", shifters), ("clkgen", clkgen), ("comparator", comparator), ("clamp", clamp)))
    return environment().get_template("cells/lif_neuron.spice.j2").render(point=point, parts=parts.rstrip("\n"))
