"""The Jinja2 environment of every netlist, bench and sweep deck."""

from pathlib import Path

import jinja2

from ellfoldsize import junctions

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    env.filters["num"] = lambda value: f"{value:g}"
    # AS, AD, PS and PD of a one-finger unit of a width, as our layouts draw it
    env.globals["junctions"] = lambda kit, width: junctions.unit(kit, width).parameters(kit)
    return env
