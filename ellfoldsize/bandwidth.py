"""Small-signal folded current of the block against frequency, and its bandwidth at each tap.

Every device group is linearised at the operating point that the model solves with VIN on a tap: its gm,
gmb and gds and its capacitance matrix from the tables, with the overlaps, the junctions of its drawn
units and, where a pair's bulk sits on its source, the well under it. The nodes of every amplifier (T, S0,
SL and SR), the outputs and the ladder's inner taps are then solved at each frequency, so each group's
current reaches the loads through the poles of its own nodes, VIN reaches the outputs through the overlap
of its devices, and S0 is charged through the bottom pair.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ellfoldsize import gmid, junctions, model
from ellfoldsize.benches.block_ac import POINTS_PER_DECADE, START_HZ, STOP_HZ, InBand, bandwidth_hz
from ellfoldsize.benches.dc_post import PostError
from ellfoldsize.design import AMP_PAIRS

INNER = ("T", "S0", "SL", "SR")
# the width of a unit when a group's well is estimated from its total width
WELL_UNIT_UM = 32.0
# step of the finite differences that give gm, gmb and gds
STEP_V = 1e-3
# How close the model is held to the ac bench at the worst tap and the amplifier-boundary taps (design
# review R32). The search keeps this share of the bandwidth row as its margin, so the two move together.
HELD_WITHIN = 0.15


class BandwidthError(ValueError):
    pass


def connections(polarity: str) -> dict:
    """Gate, source and drain of each group of an amplifier of a polarity."""
    if polarity not in model.TERMINALS:
        raise BandwidthError(f"unknown polarity '{polarity}' (known: {', '.join(model.TERMINALS)})")
    return model.TERMINALS[polarity]


def check_capacitances(nodes, capacitance):
    """Every node needs capacitance to the rest, or its pole is not defined."""
    for number, name in enumerate(nodes):
        least = float(np.min(capacitance[:, number, number]))
        if not least > 0:
            raise BandwidthError(f"node {name} has a capacitance of {least:.3g} F")


def frequencies() -> np.ndarray:
    """The ac bench's own grid."""
    decades = np.log10(STOP_HZ / START_HZ)
    count = int(round(decades * POINTS_PER_DECADE)) + 1
    return START_HZ * 10 ** (np.arange(count) / POINTS_PER_DECADE)


@dataclass
class Network:
    """Conductance and capacitance matrices of the unknown nodes, and the columns of VIN, at each of a
    set of operating points (the first axis)."""

    nodes: list
    conductance: np.ndarray
    capacitance: np.ndarray
    input_conductance: np.ndarray
    input_capacitance: np.ndarray
    outputs: dict = field(default_factory=dict)

    def index(self, name: str) -> int:
        return self.nodes.index(name)


class _Builder:
    def __init__(self, nodes, count):
        self.nodes = list(nodes)
        size = len(self.nodes)
        self.conductance = np.zeros((count, size, size))
        self.capacitance = np.zeros((count, size, size))
        self.input_conductance = np.zeros((count, size))
        self.input_capacitance = np.zeros((count, size))

    def _where(self, node):
        if node == "VIN":
            return "in"
        return self.nodes.index(node) if node in self.nodes else None

    def add(self, matrix, row, column, value):
        """value times V(column) leaves node row."""
        where_row, where_column = self._where(row), self._where(column)
        if where_row in (None, "in"):
            return
        if where_column is None:
            return
        target = self.conductance if matrix == "g" else self.capacitance
        if where_column == "in":
            target = self.input_conductance if matrix == "g" else self.input_capacitance
            target[:, where_row] += value
        else:
            target[:, where_row, where_column] += value

    def capacitor(self, first, second, value):
        self.add("c", first, first, value)
        self.add("c", second, second, value)
        self.add("c", first, second, -value)
        self.add("c", second, first, -value)

    def conductor(self, first, second, value):
        self.add("g", first, first, value)
        self.add("g", second, second, value)
        self.add("g", first, second, -value)
        self.add("g", second, first, -value)


def _matrix(values) -> dict:
    """The intrinsic capacitance matrix over gate, drain, source and bulk, as dQx/dVy, from the tables'
    entries (-dQx/dVy off the diagonal). Rows and columns both sum to zero."""
    m = {("g", "g"): values["cgs"] + values["cgd"] + values["cgb"], ("g", "d"): -values["cgd"],
         ("g", "s"): -values["cgs"], ("d", "g"): -values["cdg"], ("d", "d"): values["cdd"],
         ("d", "s"): -values["cds"], ("s", "g"): -values["csg"], ("s", "d"): -values["csd"],
         ("s", "s"): values["css"]}
    for x in "gds":
        m[(x, "b")] = -sum(m[(x, y)] for y in "gds")
    for y in "gdsb":
        m[("b", y)] = -sum(m[(x, y)] for x in "gds")
    return m


def _stamp_device(builder: _Builder, terminals: dict, values: dict, well=None):
    """One device group: terminals maps g, d, s and b to node names."""
    gm, gmb, gds = values["gm"], values["gmb"], values["gds"]
    d, g, s, b = (terminals[name] for name in "dgsb")
    for row, sign in ((d, 1.0), (s, -1.0)):
        builder.add("g", row, g, sign * gm)
        builder.add("g", row, b, sign * gmb)
        builder.add("g", row, d, sign * gds)
        builder.add("g", row, s, -sign * (gm + gmb + gds))
    for (x, y), value in _matrix(values).items():
        builder.add("c", terminals[x], terminals[y], value)
    builder.capacitor(g, s, values["cgso"])
    builder.capacitor(g, d, values["cgdo"])
    builder.capacitor(s, b, values["cjs"])
    builder.capacitor(d, b, values["cjd"])
    if well is not None:
        builder.capacitor(s, "VSS", well)


def conductances(table, device, vgs, vds, vsb) -> dict:
    """gm, gmb and gds as slopes of the tables' own current, the same current that sets the model's DC
    transfer. The operating point's gm reads 3% to 9% above that slope, because ngspice gives it at the
    device's inner nodes, inside its source and drain resistance."""
    def current(gate, drain, body):
        return table.current(device, gate, drain, body)

    low_vds = np.maximum(vds - STEP_V, 0.0)
    low_vsb = np.maximum(vsb - STEP_V, 0.0)
    return {
        "gm": (current(vgs + STEP_V, vds, vsb) - current(vgs - STEP_V, vds, vsb)) / (2 * STEP_V),
        "gds": (current(vgs, vds + STEP_V, vsb) - current(vgs, low_vds, vsb)) / (vds + STEP_V - low_vds),
        "gmb": (current(vgs, vds, low_vsb) - current(vgs, vds, vsb + STEP_V)) / (vsb + STEP_V - low_vsb),
    }


def network(block: model.Block, devices: model.Devices, point, vin, ladder_step_ohm=None,
            wells=None) -> tuple[Network, model.Transfer]:
    """The linearised block at each input of vin. point is the block's BiasPoints (or the one BiasPoint of
    an NMOS block); wells is the corner's well table, needed where a pair's bulk sits on its source.
    Without a ladder the taps are ideal sources."""
    if block.end_pairs:
        raise BandwidthError("the bandwidth model has no end pairs")
    vin = np.atleast_1d(np.asarray(vin, float))
    stages = block.stages()
    result = model.transfer(devices, stages, point, vin, block.load_ohm)
    vdd = devices.corner.vdd
    kit = devices.kit.name

    # nodes
    taps = [f"TAP{index}" for index in range(1, 10)]
    outputs = {"nmos": ("IFP", "IFN"), "pmos": ("IFPS", "IFNS")}
    polarities = [stage.sizes.polarity for stage in stages]
    nodes = [f"A{index}.{name}" for index in range(1, len(stages) + 1) for name in INNER]
    nodes += [name for polarity in ("nmos", "pmos") if polarity in polarities for name in outputs[polarity]]
    if ladder_step_ohm is not None:
        if not ladder_step_ohm > 0:
            raise BandwidthError(f"a ladder step of {ladder_step_ohm} Ohm")
        nodes += taps[1:-1]
    builder = _Builder(nodes, vin.size)

    for index, (stage, amp, polarity) in enumerate(zip(stages, result.points, polarities), start=1):
        sizes = stage.sizes
        positive, negative = outputs[polarity]
        out_a, out_b = (positive, negative) if stage.sign > 0 else (negative, positive)
        refs = {f"REF{number}": taps[block.taps_v.index(tap)] for number, tap in enumerate(stage.refs, start=1)}
        # the bias lines and the rails are small-signal ground
        names = {"OUTA": out_a, "OUTB": out_b, "VIN": "VIN", "VSS": "VSS", "VDD": "VSS", "VBN": "VSS",
                 "VCN": "VSS", "VBP": "VSS", "VCP": "VSS", **refs, **{name: f"A{index}.{name}" for name in INNER}}
        table = devices.of(polarity)
        biases = model.device_biases(amp, sizes)
        for group, connection in connections(polarity).items():
            device = sizes[group]
            vgs, vds, vsb = (np.broadcast_to(np.asarray(value, float), vin.shape) for value in biases[group])
            values = conductances(table, device, vgs, vds, vsb)
            values.update({name: table.value(name, device, vgs, vds, vsb) for name in gmid.CAPACITANCES})
            gate, source, drain = (names[name] for name in connection)
            bulk_on_source = bool(sizes.bulk_to_source and group in model.PAIR_GROUPS)
            well = None
            if bulk_on_source:
                source_v = {"SL": amp.sl, "SR": amp.sr, "S0": amp.s0}[connection[1]]
                well = _well(kit, sizes, group, polarity, source_v, vdd, wells)
            _stamp_device(builder, {"g": gate, "s": source, "d": drain, "b": source if bulk_on_source else "VSS"},
                          values, well)

    for name in nodes:
        if name in ("IFP", "IFN", "IFPS", "IFNS"):
            builder.conductor(name, "VSS", 1.0 / block.load_ohm)
    if ladder_step_ohm is not None:
        for low, high in zip(taps[:-1], taps[1:]):
            builder.conductor(low, high, 1.0 / ladder_step_ohm)

    check_capacitances(nodes, builder.capacitance)
    found = Network(nodes=nodes, conductance=builder.conductance, capacitance=builder.capacitance,
                    input_conductance=builder.input_conductance, input_capacitance=builder.input_capacitance,
                    outputs={polarity: outputs[polarity] for polarity in set(polarities)})
    return found, result


def _well(kit, sizes, group, polarity, source, vdd, wells):
    """Half of the well under a pair, put on the source node of each of its two groups."""
    if wells is None:
        raise BandwidthError("a pair with its bulk on its source needs the well table")
    # the two sides of a pair share one well
    part = next(name for name, members in AMP_PAIRS.items() if group in members)
    first, second = (sizes[name] for name in AMP_PAIRS[part])
    total = first.width_um + second.width_um
    units = max(2, int(round(total / WELL_UNIT_UM)))
    kind = "nwell" if polarity == "pmos" else "isolated"
    outline = junctions.well(kit, units, total / units, first.length_um, kind)
    reverse = source if polarity == "pmos" else vdd - source
    return 0.5 * wells.capacitance(kind, outline.area_um2, outline.perimeter_um, reverse)


def folded(found: Network, frequency, load_ohm: float) -> np.ndarray:
    """The folded current (IFP - IFN) + (IFPS - IFNS), with each output's current taken through its load
    as the bench's sense sources see it, per volt of VIN, shape (inputs, frequencies)."""
    frequency = np.atleast_1d(np.asarray(frequency, float))
    omega = 2 * np.pi * frequency
    matrix = found.conductance[:, None] + 1j * omega[None, :, None, None] * found.capacitance[:, None]
    drive = -(found.input_conductance[:, None] + 1j * omega[None, :, None] * found.input_capacitance[:, None])
    voltages = np.linalg.solve(matrix, drive[..., None])[..., 0]
    current = np.zeros(voltages.shape[:2], dtype=complex)
    for polarity, (positive, negative) in found.outputs.items():
        v_positive = voltages[..., found.index(positive)]
        v_negative = voltages[..., found.index(negative)]
        # an NMOS output sinks from its load to VDD, a PMOS output sources into its load to VSS
        difference = (v_negative - v_positive) if polarity == "nmos" else (v_positive - v_negative)
        current += difference / load_ohm
    return current


@dataclass
class Bandwidth:
    taps_v: np.ndarray
    frequency: np.ndarray
    response: np.ndarray
    bw_mhz: np.ndarray
    low_frequency_gm: np.ndarray

    @property
    def worst(self) -> int:
        """Index of the tap with the least bandwidth; a tap without one counts as the least."""
        if np.isnan(self.bw_mhz).any():
            return int(np.flatnonzero(np.isnan(self.bw_mhz))[0])
        return int(np.argmin(self.bw_mhz))


def at_taps(block: model.Block, devices: model.Devices, point, ladder_step_ohm=None, wells=None) -> Bandwidth:
    """The folded current against frequency with VIN on each tap, and its bandwidth by the ac bench's
    definition. A tap whose response stays inside the band over the whole grid gets nan, as on the bench."""
    taps = np.asarray(block.taps_v, float)
    found, _ = network(block, devices, point, taps, ladder_step_ohm, wells)
    frequency = frequencies()
    response = folded(found, frequency, block.load_ohm)
    bandwidths = []
    for row in response:
        try:
            bandwidths.append(bandwidth_hz(frequency, row) / 1e6)
        except InBand:
            bandwidths.append(np.nan)
        except PostError as error:
            raise BandwidthError(str(error)) from None
    return Bandwidth(taps_v=taps, frequency=frequency, response=response, bw_mhz=np.array(bandwidths),
                     low_frequency_gm=response[:, 0].real)
