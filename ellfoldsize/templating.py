"""The Jinja2 environment of every netlist, bench and sweep deck."""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    env.filters["num"] = lambda value: f"{value:g}"
    return env
