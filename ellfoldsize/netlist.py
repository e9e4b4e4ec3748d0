"""Cell netlists and testbenches rendered from the Jinja2 templates."""

from dataclasses import dataclass
from pathlib import Path

import jinja2

from ellfoldsize import kits
from ellfoldsize.benches.range_bounds import TOP_DEVICES, vdsat_vector
from ellfoldsize.design import AMP_DEVICES, AMP_PORTS
from ellfoldsize.layout.placement import amp_placement

TEMPLATES = Path(__file__).parent / "templates"
# the range sweep runs past the supply, because with 1 kOhm loads the upper bound lies above VDD
RANGE_PAST_SUPPLY = 1.2
RANGE_STEP = 0.005


@dataclass(frozen=True)
class Instance:
    name: str
    gate: str
    source: str
    drain: str
    w: float
    l: float


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    env.filters["num"] = lambda value: f"{value:g}"
    return env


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


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def render_amp(design, out):
    text = environment().get_template("three_level_amp.spice.j2").render(
        kit=design.kit, source=design.path.as_posix(), ports=AMP_PORTS, nmos=design.nmos,
        units=amp_instances(design))
    return _write(Path(out) / "netlist" / "three_level_amp.spice", text)


def render_amp_dc(design, out):
    bench = design.bench
    text = environment().get_template("amp_dc.sp.j2").render(
        source=design.path.as_posix(), refs=bench["refs_v"], tail_ua=design.tail_ua, nmos=design.nmos,
        tail=design.groups["MT"], cascode=design.groups["MC"], diode=bench["vcn_diode"],
        load_ohm=bench["load_ohm"], sweep=bench["sweep_v"], step_v=bench["step_mv"] / 1000)
    return _write(Path(out) / "benches" / "amp_dc.sp", text)


def render_amp_range(design, corner, cell, out):
    """The common-mode sweep of the amplifier at one corner, run by our own ngspice, not by signoff."""
    kit = kits.get(design.kit)
    bench = design.bench
    model = design.nmos
    watched = ["MC_1"] + [f"{device}_1" for device in TOP_DEVICES]
    vectors = ["v(vin)", "v(outa)", "v(outb)"] + [f"v(xdut.{name})" for name in ("s0", "t", "sl", "sr")]
    vectors += [vdsat_vector(unit, model) for unit in watched]
    text = environment().get_template("amp_range.sp.j2").render(
        source=design.path.as_posix(), corner=corner, library=kit.library(corner.process),
        cell=Path(cell).resolve(), tail_ua=design.tail_ua, nmos=model, tail=design.groups["MT"],
        cascode=design.groups["MC"], diode=bench["vcn_diode"], load_ohm=bench["load_ohm"],
        vectors=vectors, sweep_end=round(corner.vdd + RANGE_PAST_SUPPLY, 6), step_v=RANGE_STEP)
    return _write(Path(out) / f"amp_range_{corner.name}.sp", text)
