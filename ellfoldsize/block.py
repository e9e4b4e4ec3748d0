"""The folding block as drawn: unit devices of its three amplifiers, its bias and its ladder.

The search sizes each device group by its whole width. Here every group becomes a count of equal unit
devices, so that each unit is one instance in the netlist and one device in the layout, and the tail
mirror's ratios become ratios of unit counts.
"""

from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

import yaml

from ellfoldsize import kits, ladder, sizes
from ellfoldsize.model import TERMINALS

AMP_PORTS = ("VSS", "VIN", "REF1", "REF2", "REF3", "VBN", "VCN", "OUTA", "OUTB")
PMOS_AMP_PORTS = ("VDD", "VIN", "REF1", "REF2", "REF3", "VBP", "VCP", "OUTA", "OUTB")
BIAS_PORTS = ("VDD", "VSS", "IBIAS", "VCN")
PMOS_BIAS_PORTS = BIAS_PORTS + ("VBP", "VCP")
LADDER_PORTS = tuple(f"TAP{index}" for index in range(1, 10)) + ("VSS",)
BLOCK_PORTS = ("VDD", "VSS", "VIN") + LADDER_PORTS[:-1] + ("IBIAS", "IFP", "IFN")
# the PMOS amplifiers' outputs, sourced into loads to VSS
SOURCED_PORTS = ("IFPS", "IFNS")
# the drawing's choices that only a block with a PMOS amplifier needs
PMOS_CHOICES = ("pmos_tail_units", "pmos_cascode_units")

# VIN side first; the search's ratio widens ML1 of a lower pair and MU2 of an upper pair
PAIRS = {"bottom": ("MB1", "MB2", None), "lower": ("ML1", "ML2", "ML1"), "upper": ("MU1", "MU2", "MU2")}

# each amplifier's outputs onto the folded outputs: IFP = A1.OUTB + A2.OUTA + A3.OUTB
OUTPUTS = (("IFN", "IFP"), ("IFP", "IFN"), ("IFN", "IFP"))
# A PMOS amplifier's output turns over against the NMOS one's, so in the same place it sources OUTA
# into IFPS where an NMOS amplifier would sink it from IFN (the model's Block.stages)
PMOS_OUTPUTS = tuple((f"{outb}S", f"{outa}S") for outa, outb in OUTPUTS)


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float


@dataclass(frozen=True)
class Resistor:
    name: str
    top: str
    bottom: str
    body: str
    model: str
    l: float
    # the model's own default width where None
    w: float | None = None


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    units: tuple
    resistors: tuple = ()


@dataclass(frozen=True)
class Choice:
    value: object
    why: str


@dataclass(frozen=True)
class Drawing:
    """The hand-chosen unit sizes of the cell, each with its reason."""

    top_unit_um: Choice
    bottom_units: Choice
    tail_units: Choice
    cascode_units: Choice
    copy_units: Choice
    mirror: Choice
    ladder: Choice
    pmos_tail_units: Choice | None = None
    pmos_cascode_units: Choice | None = None


@dataclass(frozen=True)
class Block:
    kit: str
    config: sizes.Config
    drawing: Drawing
    amps: tuple
    bias: Cell
    ladder: Cell
    ibias_ua: float
    tail_ua: float
    branch_ua: float

    @property
    def cells(self) -> tuple:
        return (*self.amps, self.bias, self.ladder)

    @property
    def polarities(self) -> tuple:
        return tuple(amp.polarity for amp in self.config.amps)

    @property
    def complementary(self) -> bool:
        return "pmos" in self.polarities

    @property
    def ports(self) -> tuple:
        return BLOCK_PORTS + SOURCED_PORTS if self.complementary else BLOCK_PORTS

    def outputs(self, index: int) -> tuple:
        """The block's nets on OUTA and OUTB of amplifier index (from 1)."""
        table = PMOS_OUTPUTS if self.polarities[index - 1] == "pmos" else OUTPUTS
        return table[index - 1]

    def amp_nets(self, index: int) -> tuple:
        """The block's nets on the ports of amplifier index (from 1), in the order of its cell's ports."""
        refs = tuple(f"TAP{3 * (index - 1) + tap}" for tap in (1, 2, 3))
        if self.polarities[index - 1] == "pmos":
            return ("VDD", "VIN", *refs, "VBP", "VCP", *self.outputs(index))
        return ("VSS", "VIN", *refs, self.vbn, "VCN", *self.outputs(index))

    @property
    def vbn(self) -> str:
        """The net of the NMOS tails' gates: IBIAS itself, or the level shift's output where there is one."""
        return "VBN" if self.config.shift is not None else "IBIAS"


def _choice(data, key, where, kind):
    entry = data.get(key) if isinstance(data, dict) else None
    if not isinstance(entry, dict) or "value" not in entry or not str(entry.get("why", "")).strip():
        raise BlockError(f"{where}.{key}: expected a value and its reason (why)")
    if set(entry) - {"value", "why"}:
        raise BlockError(f"{where}.{key}: unknown keys {sorted(set(entry) - {'value', 'why'})}")
    value = entry["value"]
    if kind is int and (isinstance(value, bool) or not isinstance(value, int) or value < 1):
        raise BlockError(f"{where}.{key}: expected a whole number of at least 1, got {value!r}")
    if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0):
        raise BlockError(f"{where}.{key}: expected a positive number, got {value!r}")
    if kind is dict:
        if not isinstance(value, dict):
            raise BlockError(f"{where}.{key}: expected a mapping")
        for name, number in value.items():
            if name != "model" and (isinstance(number, bool) or not isinstance(number, (int, float)) or not number > 0):
                raise BlockError(f"{where}.{key}.{name}: expected a positive number, got {number!r}")
    return Choice(value, str(entry["why"]).strip())


def drawing_from(data, where="block_cell") -> Drawing:
    if not isinstance(data, dict):
        raise BlockError(f"{where}: not a mapping")
    drawing = Drawing(
        top_unit_um=_choice(data, "top_unit_um", where, float),
        bottom_units=_choice(data, "bottom_units", where, int),
        tail_units=_choice(data, "tail_units", where, int),
        cascode_units=_choice(data, "cascode_units", where, int),
        copy_units=_choice(data, "copy_units", where, int),
        mirror=_choice(data, "mirror", where, dict),
        ladder=_choice(data, "ladder", where, dict),
        **{key: _choice(data, key, where, int) for key in PMOS_CHOICES if key in data},
    )
    # a ladder unit's width is optional, because SKY130's poly resistors come in fixed widths
    for name, choice, keys, optional in (("mirror", drawing.mirror, {"w", "l"}, set()),
                                         ("ladder", drawing.ladder, {"model", "l", "units_per_step"}, {"w"})):
        missing = keys - set(choice.value)
        if missing:
            raise BlockError(f"{where}.{name}: missing {', '.join(sorted(missing))}")
        unknown = set(choice.value) - keys - optional
        if unknown:
            raise BlockError(f"{where}.{name}: unknown keys {sorted(unknown)}")
    steps = drawing.ladder.value["units_per_step"]
    if isinstance(steps, bool) or not isinstance(steps, int):
        raise BlockError(f"{where}.ladder.units_per_step: expected a whole number, got {steps!r}")
    unknown = set(data) - set(Drawing.__dataclass_fields__)
    if unknown:
        raise BlockError(f"{where}: unknown keys {sorted(unknown)}")
    return drawing


def _counts(pair: sizes.Pair, unit_um: float) -> tuple:
    """Unit counts of the reference side and the widened side, and the unit width that keeps the
    reference side at its sized width."""
    plain = max(1, round(pair.width_um / unit_um))
    width = round(pair.width_um / plain, 2)
    wide = max(1, round(pair.width_um * pair.ratio / width))
    return plain, wide, width


def _units(group, count, drain, gate, source, bulk, model, w, l) -> list:
    return [Unit(f"{group}_{index}", drain, gate, source, bulk, model, w, l) for index in range(1, count + 1)]


def _tail_parts(config, drawing, polarity) -> tuple:
    """The tail and cascode of a polarity, each as its sized group, its unit count and its unit width."""
    if polarity == "nmos":
        groups = ((config.tail, drawing.tail_units), (config.cascode, drawing.cascode_units))
    else:
        groups = ((config.pmos_tail, drawing.pmos_tail_units), (config.pmos_cascode, drawing.pmos_cascode_units))
    return tuple((pair, choice.value, round(pair.width_um / choice.value, 2)) for pair, choice in groups)


def _amp(kit, config, drawing, index, amp) -> Cell:
    """One amplifier cell. A PMOS amplifier is the NMOS one's mirror image: its tail and cascode hang
    from VDD, and its pairs' bulks sit at VDD unless the amplifier puts them on their sources."""
    device = kit.model(amp.polarity)
    terminals = TERMINALS[amp.polarity]
    rail = "VSS" if amp.polarity == "nmos" else "VDD"
    on_source = config.bulk_to_source if amp.bulk_to_source is None else amp.bulk_to_source
    units = []

    def bulk(name, source):
        return source if on_source and name not in ("MT", "MC") else rail

    for name, (pair, count, width) in zip(("MT", "MC"), _tail_parts(config, drawing, amp.polarity)):
        gate, source, drain = terminals[name]
        units += _units(name, count, drain, gate, source, rail, device, width, pair.length_um)

    for part, (vin_side, ref_side, widened) in PAIRS.items():
        pair = getattr(amp, part)
        if part == "bottom":
            count = drawing.bottom_units.value
            counts = {vin_side: count, ref_side: count}
            width = round(pair.width_um / count, 2)
        else:
            plain, wide, width = _counts(pair, drawing.top_unit_um.value)
            counts = {vin_side: plain, ref_side: plain}
            counts[widened] = wide
        for name in (vin_side, ref_side):
            gate, source, drain = terminals[name]
            units += _units(name, counts[name], drain, gate, source, bulk(name, source), device, width, pair.length_um)
    ports = PMOS_AMP_PORTS if amp.polarity == "pmos" else AMP_PORTS
    return Cell(f"folding_amp{index}", ports, tuple(units))


def _reference_counts(config, tail_units, cascode_units, what) -> tuple:
    """Units of the tail and of its cascode that carry the bias current, at the tail's own density."""
    reference_units = round(tail_units * config.bias_ua / config.tail_ua)
    reference_cascodes = round(cascode_units * config.bias_ua / config.tail_ua)
    if reference_units < 1 or reference_cascodes < 1:
        raise BlockError(f"the {what} needs at least one unit of the tail and of its cascode")
    if reference_units * cascode_units != reference_cascodes * tail_units:
        raise BlockError(f"the {what}'s {reference_units} tail units and {reference_cascodes} cascode units "
                         f"don't keep the tail's ratio of {tail_units} to {cascode_units}")
    return reference_units, reference_cascodes


def _bias(kit, config, drawing) -> tuple:
    """The cascoded reference that IBIAS enters, and VCN from a diode fed through a PMOS mirror by an
    uncascoded copy of the tail. With VCN low the reference cascode starves, IBIAS pulls its gate line
    up and the copy conducts, so the bias starts by itself.

    Where the block holds a PMOS amplifier, two cascoded copies of the reference sink IBIAS each, one
    from a cascoded PMOS reference (VBP) and one from a PMOS diode (VCP), so both polarities' tails
    come from the one reference current."""
    nmos, pmos = kit.model("nmos"), kit.model("pmos")
    (tail, tail_units, tail_w), (cascode, cascode_units, cascode_w) = _tail_parts(config, drawing, "nmos")
    reference_units, reference_cascodes = _reference_counts(config, tail_units, cascode_units, "bias reference")
    copy_units = drawing.copy_units.value
    length = tail.length_um

    ibias = config.tail_ua * reference_units / tail_units
    branch = ibias * copy_units / reference_units
    # the diode keeps the search's W/L per unit of current, by its length
    diode_l = round(config.diode.length_um * config.bias_ua / branch, 2)
    mirror = drawing.mirror.value

    # With a level shift, IBIAS enters the reference cascode's drain and a source follower puts VBN
    # below it, loaded by tail units at VBN, so that the reference cascode stays saturated where VBN
    # alone is lower than its VDS,sat and the tail's (SG13G2 at ff_hot).
    vbn = "IBIAS"
    ports = BIAS_PORTS
    units = []
    if config.shift is not None:
        vbn, ports = "VBN", BIAS_PORTS + ("VBN",)
        sinks = round(tail_units * config.shift_ua / config.tail_ua, 6)
        if sinks < 1 or sinks != int(sinks):
            raise BlockError(f"the level shift's {config.shift_ua} uA is not a whole number of the {tail_units} "
                             f"tail units of {config.tail_ua / tail_units:.4g} uA")
        units += _units("MF", 1, "VDD", "IBIAS", "VBN", "VSS", nmos, config.shift.width_um, config.shift.length_um)
        units += _units("MFS", int(sinks), "VBN", "VBN", "VSS", "VSS", nmos, tail_w, length)
    units += _units("MRT", reference_units, "NREF", vbn, "VSS", "VSS", nmos, tail_w, length)
    units += _units("MRC", reference_cascodes, "IBIAS", "VCN", "NREF", "VSS", nmos, cascode_w, cascode.length_um)
    units += _units("MKT", copy_units, "NP", vbn, "VSS", "VSS", nmos, tail_w, length)
    units += _units("MP1", 1, "NP", "NP", "VDD", "VDD", pmos, float(mirror["w"]), float(mirror["l"]))
    units += _units("MP2", 1, "VCN", "NP", "VDD", "VDD", pmos, float(mirror["w"]), float(mirror["l"]))
    units += _units("MD", 1, "VCN", "VCN", "VSS", "VSS", nmos, config.diode.width_um, diode_l)
    if not config.has_pmos:
        return Cell("bias", ports, tuple(units)), ibias, branch

    (pmos_tail, pmos_tail_units, pmos_tail_w), (pmos_cascode, pmos_cascode_units, pmos_cascode_w) = \
        _tail_parts(config, drawing, "pmos")
    pmos_units, pmos_cascodes = _reference_counts(config, pmos_tail_units, pmos_cascode_units, "PMOS reference")
    # the PMOS tails copy IBIAS by their own unit ratio, which must be the NMOS one
    if pmos_units * tail_units != reference_units * pmos_tail_units:
        raise BlockError(f"the PMOS reference's {pmos_units} of {pmos_tail_units} tail units don't give the PMOS "
                         f"tails the NMOS tails' current ({reference_units} of {tail_units} units)")
    for copy, drain in (("MKB", "VBP"), ("MKC", "VCP")):
        units += _units(f"{copy}T", reference_units, f"N{copy[-1]}", vbn, "VSS", "VSS", nmos, tail_w, length)
        units += _units(f"{copy}C", reference_cascodes, drain, "VCN", f"N{copy[-1]}", "VSS", nmos, cascode_w,
                        cascode.length_um)
    units += _units("MPRT", pmos_units, "PREF", "VBP", "VDD", "VDD", pmos, pmos_tail_w, pmos_tail.length_um)
    units += _units("MPRC", pmos_cascodes, "VBP", "VCP", "PREF", "VDD", pmos, pmos_cascode_w, pmos_cascode.length_um)
    # The PMOS diode carries IBIAS itself and keeps the search's size, so that the model, which runs its
    # diode at IBIAS (drawn_config), and the drawing hold the same device.
    units += _units("MPD", 1, "VCP", "VCP", "VDD", "VDD", pmos, config.pmos_diode.width_um,
                    config.pmos_diode.length_um)
    return Cell("bias", PMOS_BIAS_PORTS + ports[len(BIAS_PORTS):], tuple(units)), ibias, branch


def _ladder(drawing) -> Cell:
    ladder = drawing.ladder.value
    per_step = ladder["units_per_step"]
    width = float(ladder["w"]) if "w" in ladder else None
    resistors = []
    for tap in range(1, 9):
        nodes = [f"TAP{tap}"] + [f"N{tap}_{index}" for index in range(1, per_step)] + [f"TAP{tap + 1}"]
        for index in range(per_step):
            resistors.append(Resistor(f"R{tap}_{index + 1}", nodes[index], nodes[index + 1], "VSS",
                                      str(ladder["model"]), float(ladder["l"]), width))
    return Cell("ladder", LADDER_PORTS, (), tuple(resistors))


def build(config: sizes.Config, drawing: Drawing) -> Block:
    if config.end_pairs:
        raise BlockError("the block cell has no end pairs")
    if config.assignment != "contiguous":
        raise BlockError(f"the block cell draws the contiguous assignment, not '{config.assignment}'")
    polarities = [amp.polarity for amp in config.amps]
    if polarities != sorted(polarities, key=lambda polarity: polarity != "pmos"):
        raise BlockError(f"PMOS amplifiers take the lowest taps, below the NMOS ones (got "
                         f"{', '.join(f'A{index} {polarity.upper()}' for index, polarity in enumerate(polarities, start=1))})")
    if config.has_pmos and any(getattr(drawing, key) is None for key in PMOS_CHOICES):
        raise BlockError("block_cell: a PMOS amplifier needs pmos_tail_units and pmos_cascode_units")
    kit = kits.get(config.kit)
    amps = tuple(_amp(kit, config, drawing, index, amp) for index, amp in enumerate(config.amps, start=1))
    bias, ibias, branch = _bias(kit, config, drawing)
    return Block(kit=config.kit, config=config, drawing=drawing, amps=amps, bias=bias, ladder=_ladder(drawing),
                 ibias_ua=round(ibias, 4), tail_ua=config.tail_ua, branch_ua=round(branch, 4))


def load(path) -> Block:
    path = Path(path)
    config = sizes.load_config(path)
    data = yaml.safe_load(path.read_text())
    if "block_cell" not in data:
        raise BlockError(f"{path}: no block_cell section")
    return build(config, drawing_from(data["block_cell"], f"{path}: block_cell"))


def ladder_unit(path) -> ladder.Unit | None:
    """The ladder unit of a design file's drawn block, or None where the design draws no block."""
    path = Path(path)
    data = yaml.safe_load(path.read_text())
    if not isinstance(data, dict) or "block_cell" not in data:
        return None
    chosen = drawing_from(data["block_cell"], f"{path}: block_cell").ladder.value
    width = float(chosen["w"]) if "w" in chosen else None
    return ladder.Unit(str(chosen["model"]), float(chosen["l"]), chosen["units_per_step"], width)


def drawn_config(block: Block) -> sizes.Config:
    """The search's configuration as the units draw it, for the model."""
    config = block.config

    def pair(cell, vin_side, ref_side, widened, length):
        width = {name: sum(unit.w for unit in cell.units if unit.name.rsplit("_", 1)[0] == name)
                 for name in (vin_side, ref_side)}
        plain = width[ref_side] if widened == vin_side or widened is None else width[vin_side]
        ratio = 1.0 if widened is None else width[widened] / plain
        return sizes.Pair(plain, length, ratio)

    def drawn(group, choice):
        return replace(group, width_um=round(group.width_um / choice.value, 2) * choice.value)

    amps = []
    for cell, amp in zip(block.amps, config.amps):
        parts = {part: pair(cell, *PAIRS[part], getattr(amp, part).length_um) for part in PAIRS}
        amps.append(sizes.AmpConfig(**parts, polarity=amp.polarity, bulk_to_source=amp.bulk_to_source))
    pmos = {}
    if config.has_pmos:
        pmos = {"pmos_tail": drawn(config.pmos_tail, block.drawing.pmos_tail_units),
                "pmos_cascode": drawn(config.pmos_cascode, block.drawing.pmos_cascode_units)}
    return replace(config, tail=drawn(config.tail, block.drawing.tail_units),
                   cascode=drawn(config.cascode, block.drawing.cascode_units), amps=tuple(amps),
                   bias_ua=block.ibias_ua, **pmos)


def supply_ua(block: Block) -> float:
    """The block's own current: three tails, IBIAS and the two branches that set VCN, where the block
    holds a PMOS amplifier the two copies of IBIAS that set VBP and VCP, and the level shift's follower."""
    copies = 2 * block.ibias_ua if block.complementary else 0.0
    shift = block.config.shift_ua if block.config.shift is not None else 0.0
    return 3 * block.tail_ua + block.ibias_ua + 2 * block.branch_ua + copies + shift
