"""ngspice sweep of amplifier cells on fixed taps, the second simulation that the model is held to."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ellfoldsize import kits, mismatch, model, netlist, templating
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


# a block configuration of the search, or any amplifiers on taps, each device group drawn whole (as
# units on SG13G2, see WIDEST_UM)
@dataclass(frozen=True)
class Drawn:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float


# the nets of each polarity: the tail and cascode gates, the rail, and the two folded outputs
NETS = {"nmos": {"gates": ("vbn", "vcn"), "rail": "vss", "outputs": ("ifp", "ifn"), "sense": ("vsensep", "vsensen")},
        "pmos": {"gates": ("vbp", "vcp"), "rail": "vdd", "outputs": ("ifps", "ifns"), "sense": ("vsenseps", "vsensens")}}
# Widest instance drawn, in um. SG13G2's models do not scale with W in one finger beyond about 15 um (a
# 40/1 um pfet passes 0.078 uA where four 10 um ones pass 5.6 uA), so its groups are drawn as repeated
# units no wider than the tables' device. SKY130's stay whole, as the model has been held to them.
WIDEST_UM = {"sg13g2": 10.0}


def _units(kit, name, drain, gate, source, bulk, width_um, length_um) -> list:
    widest = WIDEST_UM.get(kit.name)
    count = 1 if widest is None else max(1, math.ceil(width_um / widest - 1e-9))
    if count == 1:
        return [Drawn(name, drain, gate, source, bulk, width_um, length_um)]
    return [Drawn(f"{name}_{index}", drain, gate, source, bulk, width_um / count, length_um)
            for index in range(1, count + 1)]


def _amp_devices(kit, sizes) -> list:
    rail = NETS[sizes.polarity]["rail"]
    drawn = []
    for name, (gate, source, drain) in model.TERMINALS[sizes.polarity].items():
        device = sizes[name]
        bulk = source.lower() if sizes.bulk_to_source and name in model.PAIR_GROUPS else rail
        drawn += _units(kit, name, drain.lower(), gate.lower(), source.lower(), bulk, device.width_um, device.length_um)
    return drawn


def _reference(kit, bias) -> list:
    """The cascoded reference of a polarity: tail copy, cascode copy and the diode of the cascode gate."""
    nets = {"nmos": (("BT", "nbias", "vbn", "vss"), ("BC", "vbn", "vcn", "nbias"), ("BD", "vcn", "vcn", "vss")),
            "pmos": (("PT", "pbias", "vbp", "vdd"), ("PC", "vbp", "vcp", "pbias"), ("PD", "vcp", "vcp", "vdd"))}
    rail = NETS[bias.polarity]["rail"]
    drawn = []
    for (name, drain, gate, source), device in zip(nets[bias.polarity], (bias.tail, bias.cascode, bias.diode)):
        drawn += _units(kit, name, drain, gate, source, rail, device.width_um, device.length_um)
    return drawn


def _tap_index(taps, voltage) -> int:
    for index, tap in enumerate(taps):
        if abs(tap - voltage) < 1e-9:
            return index
    raise CheckError(f"reference {voltage} V is none of the taps")


def render_stages(kit_name, corner, stages, taps, biases: dict, load_ohm, sweep, step_v, folder, seed=None,
                  name="block_check", anchor=None, saved=()) -> Path:
    """The check deck of model stages on ideal taps, each polarity's tails on its own cascoded reference
    fed from an ideal source (biases by polarity), and each polarity's outputs on their own loads.

    With an anchor the taps follow VIN, each tap minus the anchor above it, and saved names more
    vectors for the raw file.
    """
    kit = kits.get(kit_name)
    polarities = {stage.sizes.polarity for stage in stages}
    missing = sorted(polarity for polarity in polarities if biases.get(polarity) is None)
    if missing:
        raise CheckError(f"no {' or '.join(missing)} reference for the deck's amplifiers")
    rendered = []
    for stage in stages:
        nets = NETS[stage.sizes.polarity]
        outputs = nets["outputs"] if stage.sign > 0 else nets["outputs"][::-1]
        rendered.append({"refs": [f"tap{_tap_index(taps, ref) + 1}" for ref in stage.refs], "outputs": outputs,
                         "gates": nets["gates"], "rail": nets["rail"]})
    amps = [{"devices": _amp_devices(kit, stage.sizes), "model": kit.model(stage.sizes.polarity),
             "gates": NETS[stage.sizes.polarity]["gates"], "rail": NETS[stage.sizes.polarity]["rail"]}
            for stage in stages]
    references = {polarity: None for polarity in NETS}
    for polarity in polarities:
        if biases[polarity].polarity != polarity:
            raise CheckError(f"the {polarity} reference given is a {biases[polarity].polarity} one")
        references[polarity] = {"current": biases[polarity].current_ua, "devices": _reference(kit, biases[polarity])}
    # the folded current, (IFP - IFN) + (IFPS - IFNS) over the outputs that the deck has
    folded = " + ".join(f"i({NETS[polarity]['sense'][0]}) - i({NETS[polarity]['sense'][1]})"
                        for polarity in NETS if polarity in polarities)
    text = templating.environment().get_template("block_check.sp.j2").render(
        kit=kit.name, corner=corner, library=_library(kit, corner, seed), nmos=kit.model("nmos"),
        pmos=kit.model("pmos"), suffix=kit.length_suffix, amps=amps, taps=list(taps), stages=rendered,
        references=references, load_ohm=load_ohm, sweep=sweep, step_v=step_v, folded=folded, raw=f"{name}.raw",
        anchor=anchor, saved=list(saved))
    return _write(folder, f"{name}_{corner.name}.sp", text)


def render_block(config, corner, sweep, step_v, folder, seed=None) -> Path:
    """The check deck of a sizing configuration, with ideal taps and its own cascoded references."""
    from ellfoldsize import sizing

    block = sizing.block(config)
    biases = {"nmos": block.bias, "pmos": block.bias_pmos}
    return render_stages(config.kit, corner, block.stages(), config.taps_v, biases, block.load_ohm, sweep, step_v,
                         folder, seed)


def simulate_block(config, corner_name, sweep, step_v, folder, seed=None) -> tuple[np.ndarray, np.ndarray]:
    """VIN and the folded current of a configuration's block, swept at one corner."""
    if getattr(config, "end_pairs", False):
        raise CheckError("the check deck has no end pairs")
    kit = kits.get(config.kit)
    corner = kits.corner(kit, corner_name)
    folder = Path(folder)
    deck = render_block(config, corner, sweep, step_v, folder, seed)
    return _run(kit, deck, folder / "block_check.raw")


def simulate_stages(kit_name, corner_name, stages, taps, biases, sweep, step_v, folder, seed=None,
                    load_ohm=1000.0) -> tuple[np.ndarray, np.ndarray]:
    """VIN and the folded current of model stages on taps, swept at one corner."""
    kit = kits.get(kit_name)
    corner = kits.corner(kit, corner_name)
    folder = Path(folder)
    deck = render_stages(kit.name, corner, stages, taps, biases, load_ohm, sweep, step_v, folder, seed, "stages_check")
    return _run(kit, deck, folder / "stages_check.raw")


# the inner nodes of one amplifier as the model names them
NODES = {"tail": "t", "s0": "s0", "sl": "sl", "sr": "sr"}


def sweep_nodes(kit_name, corner_name, stage, bias, anchor, sweep, step_v, folder, load_ohm=1000.0) -> dict:
    """One amplifier with its taps following VIN (each reference minus the anchor above it), swept at
    one corner: VIN, its inner nodes, its outputs and its tail and cascode gates by the model's names."""
    kit = kits.get(kit_name)
    corner = kits.corner(kit, corner_name)
    nets = NETS[stage.sizes.polarity]
    outputs = dict(zip(("outa", "outb"), nets["outputs"] if stage.sign > 0 else nets["outputs"][::-1]))
    vectors = {name: f"v(xa1.{node})" for name, node in NODES.items()}
    vectors.update({name: f"v({net})" for name, net in outputs.items()})
    vectors.update({gate: f"v({gate})" for gate in nets["gates"]})
    folder = Path(folder)
    deck = render_stages(kit.name, corner, [stage], stage.refs, {stage.sizes.polarity: bias}, load_ohm, sweep, step_v,
                         folder, None, "nodes_check", anchor, list(vectors.values()))
    nodes = _read(kit, deck, folder / "nodes_check.raw", {**vectors, "vin": "v(vin)"})
    nodes["gates"] = tuple(nodes.pop(gate) for gate in nets["gates"])
    return nodes


def _read(kit, deck: Path, raw: Path, vectors: dict) -> dict:
    """Runs a deck and reads the named vectors of its raw file."""
    raw.unlink(missing_ok=True)
    status = kit.run_ngspice(deck, deck.with_suffix(".log"))
    if status != 0 or not raw.is_file():
        raise CheckError(f"ngspice failed on {deck} (exit {status}), see {deck.stem}.log")
    try:
        data = read_raw(raw)
        return {name: find_vector(data, vector, raw) for name, vector in vectors.items()}
    except PostError as error:
        raise CheckError(str(error)) from None


def _run(kit, deck: Path, raw: Path) -> tuple[np.ndarray, np.ndarray]:
    found = _read(kit, deck, raw, {"vin": "v(vin)", "ifold": "ifold"})
    return found["vin"], found["ifold"]
