"""Kit-independent placement of the three-level amplifier: rows of unit devices, tracks and a side channel."""

import math
from dataclasses import dataclass

from ellfoldsize.design import AMP_DEVICES, AMP_PAIRS, AMP_PORTS

DUMMY = "DUMMY"


@dataclass(frozen=True)
class Unit:
    name: str
    device: str
    gate: str
    left: str
    right: str
    w: float
    l: float

    @property
    def dummy(self):
        return self.device == DUMMY


@dataclass
class Row:
    name: str
    units: list
    # tracks over the diffusion, bottom to top
    diffusion_nets: list
    # tracks above the row, bottom to top
    gate_nets: list


@dataclass
class Placement:
    cell: str
    rows: list
    channel_nets: list
    ports: tuple
    ring_net: str
    dummy_net: str
    supply_net: str


def centroid_order(count_a, count_b):
    """A palindrome of count_a A and count_b B units, so both sides share one centroid."""
    if count_a < 1 or count_b < 1:
        raise ValueError("each side needs at least one unit")
    if count_a % 2 and count_b % 2:
        raise ValueError(f"{count_a} and {count_b} units can't share a centroid in one row")
    if (count_a + count_b) % 2:
        middle = "A" if count_a % 2 else "B"
        count_a -= middle == "A"
        count_b -= middle == "B"
    else:
        middle = ""

    # Spread the rarer side evenly over the half row.
    half_a, half_b = count_a // 2, count_b // 2
    length = half_a + half_b
    rare, common, rare_count = ("A", "B", half_a) if half_a < half_b else ("B", "A", half_b)
    spots = {math.floor((index + 0.5) * length / rare_count) for index in range(rare_count)} if rare_count else set()
    half = [rare if index in spots else common for index in range(length)]
    return "".join(half) + middle + "".join(reversed(half))


def _pair_row(design, row_name, pair):
    vin_side, ref_side = (design.groups[name] for name in AMP_PAIRS[pair])
    order = centroid_order(vin_side.units, ref_side.units)
    units = [Unit(f"D{row_name}_1", DUMMY, "VSS", "VSS", "VSS", vin_side.w, vin_side.l)]
    taken = {vin_side.name: 0, ref_side.name: 0}
    for index, side in enumerate(order):
        group = vin_side if side == "A" else ref_side
        taken[group.name] += 1
        gate, source, drain = AMP_DEVICES[group.name]
        # Mirror every other unit, so neighbours share their source side.
        left, right = (drain, source) if index % 2 == 0 else (source, drain)
        units.append(Unit(f"{group.name}_{taken[group.name]}", group.name, gate, left, right, group.w, group.l))
    units.append(Unit(f"D{row_name}_2", DUMMY, "VSS", "VSS", "VSS", vin_side.w, vin_side.l))
    return units


def amp_placement(design):
    rows = []

    tail_units = []
    for name in ("MT", "MC"):
        group = design.groups[name]
        gate, source, drain = AMP_DEVICES[name]
        for index in range(group.units):
            tail_units.append(Unit(f"{name}_{index + 1}", name, gate, drain, source, group.w, group.l))
    rows.append(Row("tail", tail_units, ["VSS", "T", "S0"], ["VBN", "VCN"]))

    rows.append(Row("bottom", _pair_row(design, "B", "bottom"), ["S0", "SL", "SR"], ["REF2", "VIN"]))
    rows.append(Row("lower", _pair_row(design, "L", "lower"), ["SL", "OUTB", "OUTA"], ["REF1", "VIN"]))
    rows.append(Row("upper", _pair_row(design, "U", "upper"), ["SR", "OUTB", "OUTA"], ["REF3", "VIN"]))

    return Placement(
        cell="three_level_amp",
        rows=rows,
        channel_nets=["S0", "SL", "SR", "VIN", "OUTA", "OUTB"],
        ports=AMP_PORTS,
        ring_net="VSS",
        dummy_net="VSS",
        supply_net="VDD",
    )


def check_placement(placement):
    """Every net of a unit has a track, and every net on two rows has a channel wire."""
    rows_of = {}
    for row in placement.rows:
        wanted = {placement.dummy_net} | set(row.diffusion_nets) | set(row.gate_nets)
        for unit in row.units:
            if unit.dummy:
                continue
            for net in (unit.left, unit.right):
                if net not in row.diffusion_nets:
                    raise ValueError(f"row {row.name}: {unit.name} needs a diffusion track for {net}")
            if unit.gate not in row.gate_nets:
                raise ValueError(f"row {row.name}: {unit.name} needs a gate track for {unit.gate}")
        for net in wanted - {placement.dummy_net}:
            rows_of.setdefault(net, []).append(row.name)
    for net, rows in rows_of.items():
        if len(rows) > 1 and net not in placement.channel_nets:
            raise ValueError(f"net {net} is on rows {rows} but has no channel wire")
    for net in placement.channel_nets:
        if net not in rows_of:
            raise ValueError(f"channel net {net} is on no row")
    return True
