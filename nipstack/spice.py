"""The Jinja2 environment for the SPICE templates in nipstack/templates/.

StrictUndefined: a template that names a parameter it was not given is an error, never an
empty string.
"""
from __future__ import annotations

from jinja2 import Environment, PackageLoader, StrictUndefined

ENV = Environment(
    loader=PackageLoader("nipstack", "templates"),
    undefined=StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def um(value_nm: int) -> str:
    """A size in nm written in um for the kit's models (w=10 l=6.5), without trailing zeros."""
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text


ENV.filters["um"] = um


def render(template: str, **params) -> str:
    return ENV.get_template(template).render(**params)
