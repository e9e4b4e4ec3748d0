"""ngspice sweep of amplifier cells on fixed taps, the second simulation that the model is held to."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ellfoldsize import kits, mismatch, netlist, templating
from ellfoldsize.design import AMP_DEVICES
from ellfoldsize.benches.dc_post import PostError, find_vector, read_raw


class CheckError(ValueError):
    pass


@dataclass(frozen=True)
class Placed:
    """One cell in the check: its taps (indices into the tap list) and the sign of its output."""

    taps: tuple
    sign: int


def _library(kit, corner, seed):
    """The kit's models at the corner; with a seed its mismatch is switched on and drawn from that seed."""
    if seed is None:
        return kit.library(corner.process)
    return f"{mismatch.library(kit, corner.process)}\n.option seed={seed}"


def _stage(taps, sign) -> dict:
    # a cell of sign +1 sinks OUTA from IFP
    return {"refs": [f"tap{index + 1}" for index in taps], "outputs": ("ifp", "ifn") if sign > 0 else ("ifn", "ifp")}


def _write(folder, name, text) -> Path:
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def sweep_range(config) -> tuple:
    """The dc bench's sweep of a configuration: the taps and three steps beyond each end."""
    step = config.step_mv / 1000
    return round(config.taps_v[0] - 3 * step, 6), round(config.taps_v[-1] + 3 * step, 6)


def render(design, corner, cell, taps, placed, sweep, step_v, folder, seed=None) -> Path:
    """The check deck of amplifier cells on taps; with a seed the kit's mismatch is switched on."""
    kit = kits.get(design.kit)
    library = _library(kit, corner, seed)
    stages = [_stage(item.taps, item.sign) for item in placed]
    text = templating.environment().get_template("model_check.sp.j2").render(
        kit=design.kit, source=design.path.as_posix(), corner=corner, library=library,
        cell=Path(cell).resolve(), taps=list(taps), stages=stages, tail_ua=design.tail_ua, nmos=design.nmos,
        tail=design.groups["MT"], cascode=design.groups["MC"], diode=design.bench["vcn_diode"],
        load_ohm=design.bench["load_ohm"], sweep=sweep, step_v=step_v)
    return _write(folder, f"model_check_{corner.name}.sp", text)


def simulate(design, corner_name, taps, placed, sweep, step_v, folder, seed=None) -> tuple[np.ndarray, np.ndarray]:
    """VIN and IFP minus IFN of the cells of design placed on taps, swept at one corner."""
    kit = kits.get(design.kit)
    corner = kits.corner(kit, corner_name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = netlist.render_amp(design, folder)
    deck = render(design, corner, cell, taps, placed, sweep, step_v, folder, seed)
    return _run(kit, deck, folder / "model_check.raw")


# a block configuration of the search, each device group one instance of its whole width
@dataclass(frozen=True)
class Drawn:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float


def _amp_devices(sizes, bulk_to_source: bool) -> list:
    drawn = []
    for name, (gate, source, drain) in AMP_DEVICES.items():
        device = sizes[name]
        bulk = source.lower() if bulk_to_source and name not in ("MT", "MC") else "vss"
        drawn.append(Drawn(name, drain.lower(), gate.lower(), source.lower(), bulk, device.width_um, device.length_um))
    return drawn


def render_block(config, corner, sweep, step_v, folder, seed=None) -> Path:
    """The check deck of a sizing configuration, with ideal taps and its own cascoded reference."""
    from ellfoldsize import sizing

    kit = kits.get(config.kit)
    block = sizing.block(config)
    library = _library(kit, corner, seed)
    stages = [_stage([config.taps_v.index(tap) for tap in stage.refs], stage.sign) for stage in block.stages()]
    reference = {name: {"w": device.width_um, "l": device.length_um}
                 for name, device in (("tail", block.bias.tail), ("cascode", block.bias.cascode),
                                      ("diode", block.bias.diode))}
    text = templating.environment().get_template("block_check.sp.j2").render(
        kit=config.kit, corner=corner, library=library, nmos=kit.model("nmos"), suffix=kit.length_suffix,
        amps=[_amp_devices(sizes, config.bulk_to_source) for sizes in block.amps], taps=list(config.taps_v),
        stages=stages, bias_ua=config.bias_ua, reference=reference, load_ohm=block.load_ohm, sweep=sweep,
        step_v=step_v)
    return _write(folder, f"block_check_{corner.name}.sp", text)


def simulate_block(config, corner_name, sweep, step_v, folder, seed=None) -> tuple[np.ndarray, np.ndarray]:
    """VIN and IFP minus IFN of a configuration's block, swept at one corner."""
    if getattr(config, "end_pairs", False):
        raise CheckError("the check deck has no end pairs")
    kit = kits.get(config.kit)
    corner = kits.corner(kit, corner_name)
    folder = Path(folder)
    deck = render_block(config, corner, sweep, step_v, folder, seed)
    return _run(kit, deck, folder / "block_check.raw")


def _run(kit, deck: Path, raw: Path) -> tuple[np.ndarray, np.ndarray]:
    raw.unlink(missing_ok=True)
    status = kit.run_ngspice(deck, deck.with_suffix(".log"))
    if status != 0 or not raw.is_file():
        raise CheckError(f"ngspice failed on {deck} (exit {status}), see {deck.stem}.log")
    try:
        data = read_raw(raw)
        return find_vector(data, "v(vin)", raw), find_vector(data, "ifold", raw)
    except PostError as error:
        raise CheckError(str(error)) from None
