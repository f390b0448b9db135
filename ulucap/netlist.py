# ------------------------------------------------------------------
# netlist.py: cell netlists from Jinja2 templates
# ------------------------------------------------------------------

from pathlib import Path

import jinja2

from .kit import sky130

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


# subcircuit ota_fc of a sized design
def ota_fc(design):
    template = environment().get_template("cells/ota_fc.spice.j2")
    return template.render(**design, kit_device={"nfet": sky130.NFET, "pfet": sky130.PFET})
