"""Bench decks: the Jinja2 templates under templates/benches, rendered into plain ngspice decks."""

from pathlib import Path

import jinja2

from .errors import UlucapError

FOLDER = Path(__file__).parent / "templates" / "benches"

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(FOLDER), undefined=jinja2.StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def _fail(message):
    """Called by a template, as {{ fail("...") }}, on a context that it cannot use."""
    raise UlucapError(message)


_ENV.globals["fail"] = _fail


def render(name, context):
    """The deck text of bench NAME (templates/benches/NAME.sp.j2) from CONTEXT (a dict).

    A missing template, a context without a key that the template uses, or one that the template
    refuses (fail) raises UlucapError."""
    try:
        template = _ENV.get_template(f"{name}.sp.j2")
    except jinja2.TemplateNotFound:
        raise UlucapError(f"no bench template {name}.sp.j2 in {FOLDER}") from None
    try:
        return template.render(**context)
    except jinja2.UndefinedError as error:
        raise UlucapError(f"bench {name}: {error}") from None
