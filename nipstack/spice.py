# ----------------------------------------------------------------------------------------------
# spice.py  Jinja2 environment of the SPICE templates
# ----------------------------------------------------------------------------------------------
"""The Jinja2 environment for the SPICE templates in nipstack/templates/.

StrictUndefined: a template that names a parameter it was not given is an error, never an
empty string.
"""
from __future__ import annotations

from jinja2 import Environment, PackageLoader, StrictUndefined

from .rules import um_text

ENV = Environment(
    loader=PackageLoader("nipstack", "templates"),
    undefined=StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


ENV.filters["um"] = um_text  # sizes for the kit's models: w=10 l=6.5


def render(template: str, **params) -> str:
    return ENV.get_template(template).render(**params)
