# ------------------------------------------------------------------
# __init__.py: bench decks rendered from Jinja2 templates
# ------------------------------------------------------------------

from pathlib import Path

import jinja2

from ..errors import UlucapError
from . import drift, leak, settle, supply, weight

FOLDER = Path(__file__).parent.parent / "templates" / "benches"

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(FOLDER), undefined=jinja2.StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)

INTEGRATOR_BENCHES = {module.NAME: module for module in (weight, settle, leak, drift, supply)}


# fail("...") in a template
def _fail(message):
    raise UlucapError(message)


_ENV.globals["fail"] = _fail


# deck text of one bench
def render(name, context):
    try:
        template = _ENV.get_template(f"{name}.sp.j2")
    except jinja2.TemplateNotFound:
        raise UlucapError(f"no bench template {name}.sp.j2 in {FOLDER}") from None
    try:
        return template.render(**context)
    except jinja2.UndefinedError as error:
        raise UlucapError(f"bench {name}: {error}") from None


# module of the integrator's bench NAME
def integrator_bench(name):
    if name not in INTEGRATOR_BENCHES:
        raise UlucapError(f"no integrator bench {name!r}; the benches are {', '.join(INTEGRATOR_BENCHES)}")
    return INTEGRATOR_BENCHES[name]
