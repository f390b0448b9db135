"""The cells' SPICE netlists, rendered from Jinja2 templates in ulucap/templates/cells."""

from pathlib import Path

import jinja2

from .kit import sky130

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def ota_fc(design):
    """The subcircuit ota_fc of a sized design."""
    template = environment().get_template("cells/ota_fc.spice.j2")
    return template.render(**design, kit_device={"nfet": sky130.NFET, "pfet": sky130.PFET})
