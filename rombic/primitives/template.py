"""Jinja2 environment for the primitive templates."""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)

# lengths are kept in nanometres and printed in um
environment.filters["um"] = lambda value: f"{value / 1000:g}"
# a whole number of nanometres keeps every digit, since a resistor can be millimetres long
environment.filters["um_exact"] = lambda value: f"{value / 1000:.3f}".rstrip("0").rstrip(".")
environment.filters["um2"] = lambda value: f"{value / 1e6:.6g}"


def render(template, **values):
    return environment.get_template(template).render(**values)
