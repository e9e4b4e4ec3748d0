"""Cell netlists and testbenches rendered from the Jinja2 templates."""

from dataclasses import dataclass
from pathlib import Path

import jinja2

from ellfoldsize.design import AMP_DEVICES, AMP_PORTS
from ellfoldsize.layout.placement import amp_placement

TEMPLATES = Path(__file__).parent / "templates"


@dataclass(frozen=True)
class Instance:
    name: str
    gate: str
    source: str
    drain: str
    w: float
    l: float


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def amp_instances(design):
    """Every unit of the amplifier, dummies included, in the order the layout places them."""
    instances = []
    for row in amp_placement(design).rows:
        for unit in row.units:
            if unit.dummy:
                instances.append(Instance(unit.name, "VSS", "VSS", "VSS", unit.w, unit.l))
            else:
                gate, source, drain = AMP_DEVICES[unit.device]
                instances.append(Instance(unit.name, gate, source, drain, unit.w, unit.l))
    return instances


def _fmt(value):
    return f"{value:g}"


def render_amp(design, out):
    out = Path(out)
    source = design.path.as_posix()
    text = environment().get_template("three_level_amp.spice.j2").render(
        kit=design.kit, source=source, ports=AMP_PORTS, nmos=design.nmos,
        units=[Instance(i.name, i.gate, i.source, i.drain, _fmt(i.w), _fmt(i.l)) for i in amp_instances(design)])
    path = out / "netlist" / "three_level_amp.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def render_amp_dc(design, out):
    out = Path(out)
    bench = design.bench
    groups = design.groups

    def units(name):
        group = groups[name]
        return [Instance(f"{name}_{index + 1}", "", "", "", _fmt(group.w), _fmt(group.l)) for index in range(group.units)]

    text = environment().get_template("amp_dc.sp.j2").render(
        source=design.path.as_posix(), refs=[_fmt(value) for value in bench["refs_v"]],
        tail_ua=_fmt(design.tail_ua), nmos=design.nmos, bias_tail=units("MT"), bias_cascode=units("MC"),
        diode={key: _fmt(value) for key, value in bench["vcn_diode"].items()}, load_ohm=_fmt(bench["load_ohm"]),
        sweep=[_fmt(value) for value in bench["sweep_v"]], step_v=_fmt(bench["step_mv"] / 1000))
    path = out / "benches" / "amp_dc.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
