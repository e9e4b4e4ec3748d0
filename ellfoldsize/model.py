"""Behavioural model of the folding block. Each device's current is read from the gm/ID tables at its own
bias and each amplifier's inner nodes are solved, so that a pair pushed into triode is modelled as such."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ellfoldsize import gmid, kits
from ellfoldsize.design import AMP_DEVICES
from ellfoldsize.sizes import ASSIGNMENTS, POLARITIES

GROUPS = ("MT", "MC", "MB1", "MB2", "ML1", "ML2", "MU1", "MU2")
PAIR_GROUPS = ("MB1", "MB2", "ML1", "ML2", "MU1", "MU2")
# gate, source and drain of each device. A PMOS tail hangs from VDD, and a PMOS device conducts more as
# its gate falls, so its MB1 (on VIN) feeds the pair on REF1 and its MB2 the pair on REF3.
TERMINALS = {
    "nmos": AMP_DEVICES,
    "pmos": dict(AMP_DEVICES, MT=("VBP", "VDD", "T"), MC=("VCP", "T", "S0"), MB1=("VIN", "S0", "SL"),
                 MB2=("REF2", "S0", "SR")),
}
# A PMOS amplifier is solved as an NMOS one with every voltage taken from VDD. Its references then
# fall, so its pair on REF1 takes the place of the NMOS upper pair and its pair on REF3 that of the
# lower pair, and SL and SR change places with them.
MIRRORED = {"ML1": "MU1", "ML2": "MU2", "MU1": "ML1", "MU2": "ML2"}
# each amplifier's differential output enters the folded current with these signs, so that it
# alternates between +Iss and -Iss and changes sign at every tap (IFP = A1.OUTB + A2.OUTA + A3.OUTB)
SIGNS = (-1, 1, -1)
# search limits, by count
ITERATIONS = 60
TOLERANCE_V = 1e-7
# input grid of the transfer before its crossings are refined
GRID_STEP_V = 0.002
# half width of a search around a guess
WINDOW_V = 0.003


class ModelError(ValueError):
    pass


def balance(feed, draw):
    """Normalised difference of two currents, between -1 and 1. Against a node voltage it looks like a
    tanh, which the bracketed search resolves in about a dozen steps where a plain difference of
    exponential currents takes thirty."""
    return (feed - draw) / (feed + draw + gmid.CURRENT_FLOOR)


@dataclass(frozen=True)
class Device:
    """A device group: total width and length in um."""

    width_um: float
    length_um: float

    def __post_init__(self):
        if not (self.width_um > 0 and self.length_um > 0):
            raise ModelError(f"device W = {self.width_um} um, L = {self.length_um} um must be positive")


@dataclass(frozen=True)
class AmpSizes:
    """Device groups of one amplifier. With bulk_to_source the pair devices sit in their own well with
    the bulk on the source, so they see no body effect; otherwise an NMOS bulk is at VSS and a PMOS
    bulk at VDD."""

    devices: dict
    bulk_to_source: bool = False
    polarity: str = "nmos"

    def __post_init__(self):
        missing = [name for name in GROUPS if name not in self.devices]
        if missing:
            raise ModelError(f"amplifier lacks the groups {', '.join(missing)}")
        _known(self.polarity, "amplifier")

    def __getitem__(self, name) -> Device:
        return self.devices[name]


def _known(polarity, what):
    if polarity not in POLARITIES:
        raise ModelError(f"{what} of unknown polarity '{polarity}' (known: {', '.join(POLARITIES)})")


@dataclass(frozen=True)
class Bias:
    """The cascoded reference of the tail mirrors: a diode for VCN, and copies of MT and MC at the
    reference current. Each tail runs at the reference current times its W over the copy's W. A PMOS
    reference sets VBP and VCP the same way from VDD."""

    current_ua: float
    diode: Device
    tail: Device
    cascode: Device
    branches: int = 2
    polarity: str = "nmos"
    # a source follower from the reference cascode's drain to VBN, and the copy of the tail that sinks it
    shift: Device | None = None
    shift_sink: Device | None = None

    def __post_init__(self):
        _known(self.polarity, "bias reference")
        if (self.shift is None) != (self.shift_sink is None):
            raise ModelError("a level shift needs its follower and its sink")


@dataclass(frozen=True)
class EndPair:
    """A pair one step beyond the block's first or last tap, with its own tail.

    One device (side "vin" or "ref") sinks from a folded output (sign +1 the positive one) and the other
    from VDD, so the pair adds a one-sided step of its tail current at its tap.
    """

    tap_v: float
    pair: Device
    tail: Device
    cascode: Device
    side: str
    sign: int

    def __post_init__(self):
        if self.side not in ("vin", "ref"):
            raise ModelError(f"an end pair sinks through its 'vin' or 'ref' device, not '{self.side}'")


@dataclass(frozen=True)
class Block:
    """Three amplifiers on nine taps. PMOS amplifiers take the lowest taps, below the NMOS ones, and
    their tails come from bias_pmos, a PMOS reference fed with the same reference current."""

    kit: str
    taps_v: tuple
    amps: tuple
    bias: Bias
    assignment: str = "contiguous"
    load_ohm: float = 1000.0
    end_pairs: tuple = ()
    bias_pmos: Bias | None = None

    def __post_init__(self):
        if self.assignment not in ASSIGNMENTS:
            raise ModelError(f"unknown tap assignment '{self.assignment}' (known: {', '.join(ASSIGNMENTS)})")
        if len(self.amps) != 3:
            raise ModelError(f"a block has three amplifiers, got {len(self.amps)}")
        if len(self.taps_v) != 9 or not all(b > a for a, b in zip(self.taps_v, self.taps_v[1:])):
            raise ModelError("a block needs nine rising taps")
        polarities = [sizes.polarity for sizes in self.amps]
        if "pmos" in polarities:
            if self.bias_pmos is None or self.bias_pmos.polarity != "pmos":
                raise ModelError("a block with a PMOS amplifier needs a PMOS bias reference (bias_pmos)")
            if self.assignment != "contiguous":
                raise ModelError(f"a block with a PMOS amplifier takes contiguous taps, not '{self.assignment}'")
            if polarities != sorted(polarities, key=lambda polarity: polarity != "pmos"):
                raise ModelError(f"PMOS amplifiers take the lowest taps, below the NMOS ones "
                                 f"(got {', '.join(polarities)})")
            if self.end_pairs:
                raise ModelError("end pairs are NMOS pairs of an NMOS-only block")

    def stages(self) -> list:
        # a PMOS amplifier's output is the NMOS one's turned over, so its sign is too
        return [Stage(sizes, tuple(self.taps_v[tap] for tap in taps), sign if sizes.polarity == "nmos" else -sign)
                for sizes, taps, sign in zip(self.amps, ASSIGNMENTS[self.assignment], SIGNS)]

    @property
    def polarities(self) -> tuple:
        return tuple(sizes.polarity for sizes in self.amps)

    @property
    def step_v(self) -> float:
        return (self.taps_v[-1] - self.taps_v[0]) / 8


# vectorized bracketed search
def _finite(values, label):
    values = np.asarray(values, float)
    if not np.isfinite(values).all():
        raise ModelError(f"{label}: the function is not a number at some point")
    return values


def solve_rising(function, low, high, label, wide=None):
    """The root of function, rising in x, between low and high, element by element (Illinois steps).

    wide is an outer bracket (low, high) for the elements whose root lies outside the first one, so a
    narrow bracket around a guess costs nothing when the guess is wrong. An element whose function
    does not change sign inside its bracket is held at the nearer end.
    """
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    low, high = np.broadcast_arrays(low, high)
    low, high = low.copy(), high.copy()
    f_low = _finite(function(low), label)
    f_high = _finite(function(high), label)
    if wide is not None:
        outside = ~((f_low < 0) & (f_high > 0)) & (f_low != 0) & (f_high != 0)
        if outside.any():
            wide_low, wide_high = (np.broadcast_to(np.asarray(end, float), low.shape) for end in wide)
            low = np.where(outside, wide_low, low)
            high = np.where(outside, wide_high, high)
            f_low = np.where(outside, _finite(function(low), label), f_low)
            f_high = np.where(outside, _finite(function(high), label), f_high)
    result = np.where(f_low >= 0, low, high)
    active = (f_low < 0) & (f_high > 0)
    side = np.zeros(low.shape, dtype=int)
    last = result.copy()
    for _ in range(ITERATIONS):
        if not active.any():
            return result
        width = high - low
        secant = low - f_low * width / np.where(f_high - f_low == 0, 1.0, f_high - f_low)
        # a bisection whenever the secant step leaves the bracket
        near_end = ~((secant > low) & (secant < high))
        trial = np.where(near_end, 0.5 * (low + high), secant)
        trial = np.where(active, trial, result)
        value = _finite(function(trial), label)
        up = active & (value < 0)
        down = active & (value >= 0)
        low = np.where(up, trial, low)
        f_low = np.where(up, value, f_low)
        high = np.where(down, trial, high)
        f_high = np.where(down, value, f_high)
        # Illinois: halve the stale end's value when the same end moves twice
        f_high = np.where(up & (side == 1), f_high / 2, f_high)
        f_low = np.where(down & (side == -1), f_low / 2, f_low)
        side = np.where(up, 1, np.where(down, -1, side))
        result = np.where(active, trial, result)
        # settled once a secant step moves by less than the tolerance, or the bracket is that narrow
        settled = (~near_end & (np.abs(trial - last) < TOLERANCE_V)) | (high - low < TOLERANCE_V) | (value == 0)
        last = np.where(active, trial, last)
        active = active & ~settled
    if active.any():
        raise ModelError(f"{label} did not settle in {ITERATIONS} steps")
    return result


class Devices:
    """The tables of one kit, corner and polarity (NMOS unless named), with each group's surfaces read
    once. The other polarity's tables are loaded when first asked for."""

    def __init__(self, kit: str, corner: str, folder: Path = gmid.DEFAULT_FOLDER, polarity: str = "nmos"):
        _known(polarity, "tables")
        self.kit = kits.get(kit)
        self.corner = kits.corner(self.kit, corner)
        self.folder = Path(folder)
        self.polarity = polarity
        self.table = gmid.load(kit, polarity, corner, folder)
        self._surfaces = {}
        self._polarities = {polarity: self}

    def of(self, polarity: str) -> "Devices":
        """The tables of a polarity at the same kit and corner."""
        _known(polarity, "tables")
        if polarity not in self._polarities:
            try:
                other = Devices(self.kit.name, self.corner.name, self.folder, polarity)
            except gmid.TableError as error:
                raise ModelError(f"a {polarity.upper()} amplifier needs the {polarity.upper()} tables: {error}") from None
            other._polarities = self._polarities
            self._polarities[polarity] = other
        return self._polarities[polarity]

    def surface(self, variable, length_um) -> gmid.Surface:
        key = (variable, round(length_um, 6))
        if key not in self._surfaces:
            self._surfaces[key] = gmid.Surface(self.table, variable, length_um)
        return self._surfaces[key]

    def current(self, device: Device, vgs, vds, vsb, offset=0.0):
        """Drain current of a group; offset is a threshold shift, in volts, that lowers its VGS."""
        return device.width_um * self.surface("id", device.length_um)(np.asarray(vgs) - offset, vds, vsb)

    def value(self, variable, device: Device, vgs, vds, vsb):
        values = self.surface(variable, device.length_um)(vgs, vds, vsb)
        return device.width_um * values if variable in gmid.PER_WIDTH else values


@dataclass(frozen=True)
class BiasPoint:
    """Node voltages of a reference: the tail and cascode gates and the middle node. For a PMOS
    reference vbn and vcn hold VBP and VCP."""

    vbn: float
    vcn: float
    reference_node: float
    polarity: str = "nmos"

    def mirrored(self, vdd) -> "BiasPoint":
        """The point with every voltage taken from VDD, as the solver sees a PMOS reference."""
        return BiasPoint(vdd - self.vbn, vdd - self.vcn, vdd - self.reference_node, self.polarity)


@dataclass(frozen=True)
class BiasPoints:
    """The NMOS and the PMOS reference of a block; either is None where the block has no such tail."""

    nmos: BiasPoint | None
    pmos: BiasPoint | None = None


def bias_for(point, polarity) -> BiasPoint:
    """The bias point of a polarity, from one BiasPoint or from a block's BiasPoints."""
    found = getattr(point, polarity) if isinstance(point, BiasPoints) else point
    if found is None or found.polarity != polarity:
        raise ModelError(f"no {polarity.upper()} bias point for a {polarity.upper()} amplifier")
    return found


def solve_biases(devices: Devices, block: Block) -> BiasPoints:
    pmos = solve_bias(devices, block.bias_pmos) if "pmos" in block.polarities else None
    return BiasPoints(nmos=solve_bias(devices, block.bias), pmos=pmos)


def solve_bias(devices: Devices, bias: Bias, offsets=None) -> BiasPoint:
    """VCN from its diode, then VBN and the reference's middle node from the cascoded reference. A PMOS
    reference is solved the same way with every voltage taken from VDD."""
    if bias.polarity == "pmos":
        own = devices.of("pmos")
        return _solve_bias(own, bias, offsets).mirrored(own.corner.vdd)
    return _solve_bias(devices.of("nmos"), bias, offsets)


def _solve_bias(devices: Devices, bias: Bias, offsets=None) -> BiasPoint:
    offsets = offsets or {}
    current = bias.current_ua * 1e-6
    vdd = devices.corner.vdd

    vcn = float(solve_rising(
        lambda gate: balance(devices.current(bias.diode, gate, gate, 0.0, offsets.get("diode", 0.0)), current),
        0.0, vdd, "VCN"))

    def drain_for(vbn):
        # the reference cascode's drain: VBN itself, or the follower's gate above it
        vbn = np.asarray(vbn, float)
        if bias.shift is None:
            return vbn
        sink = devices.current(bias.shift_sink, vbn, vbn, 0.0)
        gate = solve_rising(lambda vgs: balance(devices.current(bias.shift, vgs, vdd - vbn, vbn), sink),
                            np.zeros_like(vbn), np.full_like(vbn, vdd), "level shift")
        return vbn + gate

    def node_for(vbn):
        # the reference tail at VBN, its drain where the reference cascode passes the same current
        vbn = np.asarray(vbn, float)
        drain = drain_for(vbn)
        return solve_rising(
            lambda node: balance(devices.current(bias.tail, vbn, node, 0.0, offsets.get("tail", 0.0)),
                                 devices.current(bias.cascode, vcn - node, drain - node, node, offsets.get("cascode", 0.0))),
            np.zeros_like(vbn), np.minimum(drain, vcn), "reference node")

    def excess(vbn):
        node = node_for(vbn)
        return balance(devices.current(bias.tail, vbn, node, 0.0, offsets.get("tail", 0.0)), current)

    vbn = float(solve_rising(excess, 0.0, vdd, "VBN"))
    return BiasPoint(vbn=vbn, vcn=vcn, reference_node=float(node_for(vbn)), polarity=bias.polarity)


@dataclass
class AmpPoint:
    """Node voltages and output currents of one amplifier over an array of inputs, as real node
    voltages and current magnitudes for either polarity. refs, gates (VBN and VCN, or VBP and VCP)
    and vdd are kept so that every device's bias can be read back (device_biases)."""

    vin: np.ndarray
    tail: np.ndarray
    s0: np.ndarray
    sl: np.ndarray
    sr: np.ndarray
    outa: np.ndarray
    outb: np.ndarray
    currents: dict = field(default_factory=dict)
    polarity: str = "nmos"
    refs: tuple = ()
    gates: tuple = ()
    vdd: float | None = None

    @property
    def difference(self):
        return self.currents["OUTA"] - self.currents["OUTB"]


def solve_amp(devices: Devices, sizes: AmpSizes, point, vin, refs, outa, outb, offsets=None,
              guess=None) -> AmpPoint:
    """Solves T, S0, SL and SR of one amplifier for every input voltage, with its outputs held.

    point is the amplifier's own BiasPoint or the block's BiasPoints. A guess (an earlier AmpPoint at
    the same inputs) narrows every search to a few mV around it. A PMOS amplifier is solved as the
    NMOS one's mirror image and handed back in real node voltages.
    """
    own = bias_for(point, sizes.polarity)
    if sizes.polarity == "nmos":
        return _solve_amp(devices.of("nmos"), sizes, own, vin, refs, outa, outb, offsets, guess)

    devices = devices.of("pmos")
    vdd = devices.corner.vdd
    vin = np.asarray(vin, float)
    outa = np.broadcast_to(np.asarray(outa, float), vin.shape)
    outb = np.broadcast_to(np.asarray(outb, float), vin.shape)
    ref1, ref2, ref3 = refs
    slots = {slot: MIRRORED.get(slot, slot) for slot in GROUPS}
    mirrored_sizes = AmpSizes({slot: sizes[name] for slot, name in slots.items()}, sizes.bulk_to_source)
    mirrored_offsets = {slot: offsets[name] for slot, name in slots.items() if name in (offsets or {})}
    mirrored_guess = None
    if guess is not None:
        mirrored_guess = AmpPoint(vin=None, tail=vdd - guess.tail, s0=vdd - guess.s0, sl=vdd - guess.sr,
                                  sr=vdd - guess.sl, outa=None, outb=None)
    solved = _solve_amp(devices, mirrored_sizes, own.mirrored(vdd), vdd - vin, (vdd - ref3, vdd - ref2, vdd - ref1),
                        vdd - outa, vdd - outb, mirrored_offsets, mirrored_guess)
    currents = {slots[slot]: value for slot, value in solved.currents.items() if slot in slots}
    currents["OUTA"], currents["OUTB"] = solved.currents["OUTA"], solved.currents["OUTB"]
    return AmpPoint(vin=vin, tail=vdd - solved.tail, s0=vdd - solved.s0, sl=vdd - solved.sr, sr=vdd - solved.sl,
                    outa=outa, outb=outb, currents=currents, polarity="pmos", refs=tuple(refs),
                    gates=(own.vbn, own.vcn), vdd=vdd)


def _solve_amp(devices: Devices, sizes: AmpSizes, point: BiasPoint, vin, refs, outa, outb, offsets=None,
               guess=None) -> AmpPoint:
    """The NMOS solver, in its own frame."""
    offsets = offsets or {}
    vin = np.asarray(vin, float)
    outa = np.broadcast_to(np.asarray(outa, float), vin.shape)
    outb = np.broadcast_to(np.asarray(outb, float), vin.shape)
    ref1, ref2, ref3 = refs
    vdd = devices.corner.vdd

    def current(name, vgs, vds, vsb):
        if sizes.bulk_to_source and name in PAIR_GROUPS:
            vsb = 0.0
        return devices.current(sizes[name], vgs, vds, vsb, offsets.get(name, 0.0))

    def search(function, low, high, label, near):
        # around the guess first, within the full bracket
        if guess is None:
            return solve_rising(function, low, high, label)
        centre = getattr(guess, near)
        return solve_rising(function, np.clip(centre - WINDOW_V, low, high), np.clip(centre + WINDOW_V, low, high),
                            label, wide=(low, high))

    def inner(s0):
        top = np.maximum(np.minimum(outa, outb), s0)
        sl = search(
            lambda node: balance(current("MB2", ref2 - s0, node - s0, s0),
                                 current("ML1", vin - node, outa - node, node) + current("ML2", ref1 - node, outb - node, node)),
            s0, top, "SL", "sl")
        sr = search(
            lambda node: balance(current("MB1", vin - s0, node - s0, s0),
                                 current("MU1", vin - node, outa - node, node) + current("MU2", ref3 - node, outb - node, node)),
            s0, top, "SR", "sr")
        return sl, sr

    def tail_node(s0):
        return search(
            lambda node: balance(current("MT", point.vbn, node, 0.0), current("MC", point.vcn - node, s0 - node, node)),
            np.zeros_like(s0), np.minimum(s0, max(point.vcn, 0.0)), "T", "tail")

    def excess(s0):
        node = tail_node(s0)
        tail = current("MC", point.vcn - node, s0 - node, node)
        sl, sr = inner(s0)
        return balance(tail, current("MB2", ref2 - s0, sl - s0, s0) + current("MB1", vin - s0, sr - s0, s0))

    s0_high = np.clip(np.maximum(vin, ref2), 0.0, vdd)
    s0 = search(excess, np.zeros_like(vin), s0_high, "S0", "s0")
    tail = tail_node(s0)
    sl, sr = inner(s0)
    currents = {
        "MB1": current("MB1", vin - s0, sr - s0, s0),
        "MB2": current("MB2", ref2 - s0, sl - s0, s0),
        "ML1": current("ML1", vin - sl, outa - sl, sl),
        "ML2": current("ML2", ref1 - sl, outb - sl, sl),
        "MU1": current("MU1", vin - sr, outa - sr, sr),
        "MU2": current("MU2", ref3 - sr, outb - sr, sr),
        "MT": current("MT", point.vbn, tail, 0.0),
    }
    currents["OUTA"] = currents["ML1"] + currents["MU1"]
    currents["OUTB"] = currents["ML2"] + currents["MU2"]
    return AmpPoint(vin=vin, tail=tail, s0=s0, sl=sl, sr=sr, outa=outa, outb=outb, currents=currents,
                    refs=tuple(refs), gates=(point.vbn, point.vcn), vdd=vdd)


def device_biases(amp: AmpPoint, sizes: AmpSizes) -> dict:
    """VGS, VDS and VSB of every device of a solved amplifier, by group, as the tables take them: as
    magnitudes, so VSG, VSD and VBS for a PMOS device."""
    ref1, ref2, ref3 = amp.refs
    nodes = {"VIN": amp.vin, "REF1": ref1, "REF2": ref2, "REF3": ref3, "T": amp.tail, "S0": amp.s0, "SL": amp.sl,
             "SR": amp.sr, "OUTA": amp.outa, "OUTB": amp.outb, "VSS": 0.0, "VDD": amp.vdd}
    gate_names = ("VBN", "VCN") if amp.polarity == "nmos" else ("VBP", "VCP")
    nodes.update(zip(gate_names, amp.gates))
    sign = 1.0 if amp.polarity == "nmos" else -1.0
    rail = "VSS" if amp.polarity == "nmos" else "VDD"
    result = {}
    for name, (gate, source, drain) in TERMINALS[amp.polarity].items():
        bulk = source if sizes.bulk_to_source and name in PAIR_GROUPS else rail
        result[name] = (sign * (np.asarray(nodes[gate]) - nodes[source]), sign * (np.asarray(nodes[drain]) - nodes[source]),
                        sign * (np.asarray(nodes[source]) - nodes[bulk]))
    return result


@dataclass
class EndPoint:
    """Currents of an end pair: what its VIN device sinks from a folded output, and what its
    reference device draws from VDD."""

    sink: np.ndarray
    supply: np.ndarray


def solve_end_pair(devices: Devices, pair: EndPair, point, vin, output, offsets=None) -> EndPoint:
    """Currents of an end pair over an array of inputs."""
    offsets = offsets or {}
    devices = devices.of("nmos")
    point = bias_for(point, "nmos")
    vin = np.asarray(vin, float)
    vdd = devices.corner.vdd

    def current(name, device, vgs, vds, vsb):
        return devices.current(device, vgs, vds, vsb, offsets.get(name, 0.0))

    def tail_node(source):
        return solve_rising(
            lambda node: balance(current("MT", pair.tail, point.vbn, node, 0.0),
                                 current("MC", pair.cascode, point.vcn - node, source - node, node)),
            np.zeros_like(source), np.minimum(source, max(point.vcn, 0.0)), "T of an end pair")

    vin_drain, ref_drain = (output, vdd) if pair.side == "vin" else (vdd, output)

    def excess(source):
        node = tail_node(source)
        return balance(current("MC", pair.cascode, point.vcn - node, source - node, node),
                       current("M1", pair.pair, vin - source, vin_drain - source, source)
                       + current("M2", pair.pair, pair.tap_v - source, ref_drain - source, source))

    source = solve_rising(excess, np.zeros_like(vin), np.clip(np.maximum(vin, pair.tap_v), 0.0, vdd), "end pair source")
    on_vin = current("M1", pair.pair, vin - source, vin_drain - source, source)
    on_ref = current("M2", pair.pair, pair.tap_v - source, ref_drain - source, source)
    return EndPoint(sink=on_vin, supply=on_ref) if pair.side == "vin" else EndPoint(sink=on_ref, supply=on_vin)


# loaded stages
@dataclass(frozen=True)
class Stage:
    """One amplifier in a circuit: its sizes, its three references and the sign of its output."""

    sizes: AmpSizes
    refs: tuple
    sign: int = 1


@dataclass
class Transfer:
    """The load currents over the inputs. positive and negative add both pairs of outputs, IFP + IFPS
    and IFN + IFNS, so that their difference is the folded current; loads holds each output's own."""

    vin: np.ndarray
    positive: np.ndarray
    negative: np.ndarray
    points: list
    loads: dict = field(default_factory=dict)

    @property
    def difference(self):
        return self.positive - self.negative


def _polarity(stage) -> str:
    return "nmos" if isinstance(stage, EndPair) else stage.sizes.polarity


def transfer(devices: Devices, stages, point, vin, load_ohm, offsets=None, guesses=None) -> Transfer:
    """Folded currents of stages on their loads, solved with the load drops fed back. The NMOS stages
    share two loads to VDD (IFP, IFN) and the PMOS stages two loads to VSS (IFPS, IFNS).

    A stage of sign +1 sinks (or, if PMOS, sources) its OUTA current through the positive output and
    its OUTB current through the negative one; a stage of sign -1 the other way round.
    """
    offsets = offsets or [None] * len(stages)
    vin = np.asarray(vin, float)
    vdd = devices.corner.vdd
    polarities = [_polarity(stage) for stage in stages]
    # start from half of every tail in each load
    nmos = devices.of("nmos") if "nmos" in polarities else None
    if nmos is not None:
        gate = bias_for(point, "nmos").vbn
        half = 0.5 * sum(nmos.current(stage.tail if isinstance(stage, EndPair) else stage.sizes["MT"], gate, 0.2, 0.0)
                         for stage, polarity in zip(stages, polarities) if polarity == "nmos")
        positive = np.full(vin.shape, vdd - load_ohm * half)
        negative = positive.copy()
    if "pmos" in polarities:
        pmos = devices.of("pmos")
        gate = vdd - bias_for(point, "pmos").vbn
        half = 0.5 * sum(pmos.current(stage.sizes["MT"], gate, 0.2, 0.0)
                         for stage, polarity in zip(stages, polarities) if polarity == "pmos")
        sourced_positive = np.full(vin.shape, load_ohm * half)
        sourced_negative = sourced_positive.copy()
    points = guesses or [None] * len(stages)
    for _ in range(ITERATIONS):
        previous, points = points, []
        sink_positive = np.zeros(vin.shape)
        sink_negative = np.zeros(vin.shape)
        source_positive = np.zeros(vin.shape)
        source_negative = np.zeros(vin.shape)
        for stage, polarity, offset, guess in zip(stages, polarities, offsets, previous):
            if isinstance(stage, EndPair):
                output = positive if stage.sign > 0 else negative
                end = solve_end_pair(devices, stage, point, vin, output, offset)
                points.append(end)
                if stage.sign > 0:
                    sink_positive = sink_positive + end.sink
                else:
                    sink_negative = sink_negative + end.sink
                continue
            if polarity == "nmos":
                outa, outb = (positive, negative) if stage.sign > 0 else (negative, positive)
                into_positive, into_negative = sink_positive, sink_negative
            else:
                outa, outb = (sourced_positive, sourced_negative) if stage.sign > 0 \
                    else (sourced_negative, sourced_positive)
                into_positive, into_negative = source_positive, source_negative
            amp = solve_amp(devices, stage.sizes, point, vin, stage.refs, outa, outb, offset, guess)
            points.append(amp)
            into_a, into_b = amp.currents["OUTA"], amp.currents["OUTB"]
            into_positive += into_a if stage.sign > 0 else into_b
            into_negative += into_b if stage.sign > 0 else into_a
        moved = 0.0
        if nmos is not None:
            new_positive = vdd - load_ohm * sink_positive
            new_negative = vdd - load_ohm * sink_negative
            moved = max(np.max(np.abs(new_positive - positive)), np.max(np.abs(new_negative - negative)))
            positive, negative = new_positive, new_negative
        if "pmos" in polarities:
            new_positive = load_ohm * source_positive
            new_negative = load_ohm * source_negative
            moved = max(moved, np.max(np.abs(new_positive - sourced_positive)),
                        np.max(np.abs(new_negative - sourced_negative)))
            sourced_positive, sourced_negative = new_positive, new_negative
        if moved < 1e-4:
            loads = {"IFP": sink_positive, "IFN": sink_negative, "IFPS": source_positive, "IFNS": source_negative}
            if "pmos" not in polarities:
                return Transfer(vin, sink_positive, sink_negative, points, loads)
            return Transfer(vin, sink_positive + source_positive, sink_negative + source_negative, points, loads)
    raise ModelError(f"the load voltages did not settle in {ITERATIONS} steps")


def sweep(devices: Devices, stages, point: BiasPoint, vin, load_ohm, coarse=10) -> Transfer:
    """The transfer over a fine grid, warm-started from a solve on every coarse-th point."""
    vin = np.asarray(vin, float)
    if vin.size <= 2 * coarse:
        return transfer(devices, stages, point, vin, load_ohm)
    picked = np.unique(np.r_[np.arange(0, vin.size, coarse), vin.size - 1])
    rough = transfer(devices, stages, point, vin[picked], load_ohm)
    guesses = []
    for item in rough.points:
        if isinstance(item, AmpPoint):
            nodes = {name: np.interp(vin, vin[picked], getattr(item, name)) for name in ("tail", "s0", "sl", "sr")}
            guesses.append(AmpPoint(vin=vin, outa=None, outb=None, **nodes))
        else:
            guesses.append(None)
    return transfer(devices, stages, point, vin, load_ohm, guesses=guesses)


# crossings of a transfer
def _difference(devices, stages, point, vin, load_ohm, offsets=None):
    return transfer(devices, stages, point, vin, load_ohm, offsets).difference


def refine(devices, stages, point, vin, difference, load_ohm, offsets=None) -> np.ndarray:
    """Sign changes of the folded current on a grid, each placed by one secant step past the
    straight line between its grid points. The step leaves well under 1 uV on a 2 mV grid."""
    flips = np.flatnonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)
    if flips.size == 0:
        return np.zeros(0)
    low, high = vin[flips], vin[flips + 1]
    f_low, f_high = difference[flips], difference[flips + 1]
    guess = low - f_low * (high - low) / (f_high - f_low)
    value = _difference(devices, stages, point, guess, load_ohm, offsets)
    # secant through the guess and the grid point across zero from it
    same = np.sign(value) == np.sign(f_low)
    other_x = np.where(same, high, low)
    other_f = np.where(same, f_high, f_low)
    step = np.where(other_f == value, 0.0, value * (other_x - guess) / (other_f - value))
    return np.where(value == 0, guess, guess - step)


def find_crossings(devices, stages, point, vin, load_ohm, offsets=None) -> np.ndarray:
    vin = np.asarray(vin, float)
    return refine(devices, stages, point, vin, _difference(devices, stages, point, vin, load_ohm, offsets),
                  load_ohm, offsets)


# figures of a block at one corner
@dataclass
class Figures:
    corner: str
    taps_v: np.ndarray
    count: int
    crossings: np.ndarray
    errors_mv: np.ndarray
    span_v: float
    swing_pct: np.ndarray
    supply_ua: float
    tails_ua: np.ndarray
    first_tap_margin_mv: float
    sigma_mv: np.ndarray | None = None
    contributions: dict | None = None
    # bandwidth at each tap, nan where the response stays inside the band (ellfoldsize.bandwidth)
    bw_mhz: np.ndarray | None = None
    ladder_step_ohm: float | None = None

    @property
    def worst_mv(self) -> float:
        index = int(np.nanargmax(np.abs(self.errors_mv)))
        return float(self.errors_mv[index])


def sweep_grid(block: Block, step_v=GRID_STEP_V) -> np.ndarray:
    """The dc bench's sweep: the taps and three steps beyond each end."""
    start = block.taps_v[0] - 3 * block.step_v
    stop = block.taps_v[-1] + 3 * block.step_v
    return np.round(np.arange(start, stop + step_v / 2, step_v), 9)


def circuit(block: Block) -> list:
    return block.stages() + list(block.end_pairs)


def evaluate(block: Block, devices: Devices, step_v=GRID_STEP_V, sigma_vgs=None) -> Figures:
    """Every predicted figure of the block at the devices' corner; sigma_vgs(device, current) gives
    the gate-referred mismatch of a group in volts, and without it no sigma is estimated."""
    from ellfoldsize.crossings import pair_with_taps

    point = solve_biases(devices, block)
    stages = circuit(block)
    vin = sweep_grid(block, step_v)
    result = sweep(devices, stages, point, vin, block.load_ohm)
    difference = result.difference
    found = refine(devices, stages, point, vin, difference, block.load_ohm)
    taps = np.asarray(block.taps_v, float)
    report = pair_with_taps(found, taps)

    # swing between adjacent taps, over the mean tail current
    amps = [item for item in result.points if isinstance(item, AmpPoint)]
    tails = np.array([np.median(item.currents["MT"]) for item in amps])
    swing = np.array([np.max(np.abs(difference[(vin >= low) & (vin <= high)]))
                      for low, high in zip(taps[:-1], taps[1:])]) / np.mean(tails) * 100

    # the loads carry every amplifier's tail, and an end pair's reference side draws from VDD directly;
    # a PMOS reference is fed from copies of the NMOS one, so its branches count as well
    drawn = result.positive + result.negative
    for item in result.points:
        if isinstance(item, EndPoint):
            drawn = drawn + item.supply
    supply = np.max(drawn) + block.bias.current_ua * 1e-6 * block.bias.branches
    if block.bias.shift_sink is not None:
        supply += float(np.ravel(devices.of("nmos").current(block.bias.shift_sink, bias_for(point, "nmos").vbn, bias_for(point, "nmos").vbn, 0.0))[0])
    if "pmos" in block.polarities:
        supply += block.bias_pmos.current_ua * 1e-6 * block.bias_pmos.branches

    figures = Figures(
        corner=devices.corner.name, taps_v=taps, count=report.count, crossings=report.crossings,
        errors_mv=report.errors_mv, span_v=report.span_v, swing_pct=swing, supply_ua=supply * 1e6,
        tails_ua=tails * 1e6, first_tap_margin_mv=first_tap_margin(block, devices, point) * 1e3)
    if sigma_vgs is not None and report.count:
        figures.sigma_mv, figures.contributions = crossing_sigma(stages, devices, point, report.crossings, sigma_vgs,
                                                                 block.load_ohm)
    return figures


def first_tap_margin(block: Block, devices: Devices, point) -> float:
    """VDS minus VDS,sat of MB2 of the first NMOS amplifier with VIN at its REF1 (the first tap where
    every amplifier is NMOS), or NaN where there is none."""
    stages = block.stages()
    index = next((number for number, stage in enumerate(stages) if stage.sizes.polarity == "nmos"), None)
    if index is None:
        return float("nan")
    vin = np.array([stages[index].refs[0]])
    result = transfer(devices, stages, point, vin, block.load_ohm)
    amp = result.points[index]
    sizes = stages[index].sizes
    ref2 = stages[index].refs[1]
    vds = amp.sl - amp.s0
    vdsat = devices.of("nmos").value("vdsat", sizes["MB2"], ref2 - amp.s0, vds, amp.s0)
    return float((vds - vdsat)[0])


def _tiled(item: AmpPoint, count: int) -> AmpPoint:
    return AmpPoint(vin=np.tile(item.vin, count), outa=None, outb=None,
                    **{name: np.tile(getattr(item, name), count) for name in ("tail", "s0", "sl", "sr")})


def crossing_sigma(stages, devices: Devices, point, found, sigma_vgs, load_ohm, offset_v=1e-3):
    """Sigma of each crossing from one threshold offset per device group, each through its own sensitivity.
    An offset lowers a device's gate-source magnitude, whichever its polarity."""
    found = np.asarray(found, float)
    count = found.size
    delta = 2e-4
    around = transfer(devices, stages, point, np.r_[found - delta, found, found + delta], load_ohm)
    slope = (around.difference[2 * count:] - around.difference[:count]) / (2 * delta)

    # a group's offset moves its own amplifier only, so that amplifier is solved again with the
    # nominal load voltages, and its change of output is the change of the folded current;
    # every group is offset in its own slice of one long input array
    contributions = {}
    for index, stage in enumerate(stages):
        if isinstance(stage, EndPair):
            continue
        amp = around.points[index]
        middle = slice(count, 2 * count)
        nominal = AmpPoint(vin=found, tail=amp.tail[middle], s0=amp.s0[middle], sl=amp.sl[middle],
                           sr=amp.sr[middle], outa=amp.outa[middle], outb=amp.outb[middle],
                           currents={name: value[middle] for name, value in amp.currents.items()})
        offsets = {name: np.repeat(np.eye(len(GROUPS))[number] * offset_v, count)
                   for number, name in enumerate(GROUPS)}
        moved = solve_amp(devices, stage.sizes, point, np.tile(found, len(GROUPS)), stage.refs,
                          np.tile(nominal.outa, len(GROUPS)), np.tile(nominal.outb, len(GROUPS)), offsets,
                          _tiled(nominal, len(GROUPS)))
        change = stage.sign * (moved.difference.reshape(len(GROUPS), count) - nominal.difference)
        for number, name in enumerate(GROUPS):
            shift = -change[number] / slope / offset_v
            current = np.maximum(nominal.currents.get(name, nominal.currents["MT"]), 1e-12)
            spread = np.array([sigma_vgs(stage.sizes[name], value) for value in current])
            contributions[(f"A{index + 1}", name)] = shift * spread * 1e3
    total = np.sqrt(sum(value**2 for value in contributions.values()))
    return total, contributions


# windows of the amplifiers
# the least VDS minus VDS,sat that a window keeps over the devices of WINDOW_DEVICES
WINDOW_MARGIN_V = 0.0
# The devices that carry the tail with VIN on the bounding reference: the tail, its cascode and the
# balanced pair (the pair on REF1 of an NMOS amplifier, on REF3 of a PMOS one). MB2 carries the tail
# too but is left out. Its VDS is VGS(MB2) - VGS(top pair) - step wherever the taps sit, so it bounds
# no window, and a triode MB2 pulls S0 down, which the tail's own margins then show.
WINDOW_DEVICES = {"nmos": ("MT", "MC", "ML1", "ML2"), "pmos": ("MT", "MC", "MU1", "MU2")}
# a coarse scan brackets the window, a fine one inside the bracket places it
WINDOW_SCAN_V = 0.01
WINDOW_FINE_V = 0.00025
# the corner at which a polarity boundary is checked, where both windows are narrowest
BOUNDARY_CORNER = "ss_cold"


def least_margin(devices: Devices, sizes: AmpSizes, point, bound, step_v, load_ohm=1000.0) -> np.ndarray:
    """The least VDS minus VDS,sat over WINDOW_DEVICES of an amplifier on its own two loads, with its
    references a step apart and VIN on the bounding one: REF1 of an NMOS amplifier, REF3 of a PMOS one."""
    bound = np.asarray(bound, float)
    if sizes.polarity == "nmos":
        refs = (bound, bound + step_v, bound + 2 * step_v)
    else:
        refs = (bound - 2 * step_v, bound - step_v, bound)
    result = transfer(devices, [Stage(sizes, refs, 1)], point, bound, load_ohm)
    biases = device_biases(result.points[0], sizes)
    own = devices.of(sizes.polarity)
    margins = []
    for name in WINDOW_DEVICES[sizes.polarity]:
        vgs, vds, vsb = biases[name]
        margins.append(vds - own.value("vdsat", sizes[name], vgs, vds, vsb))
    return np.min(margins, axis=0)


def window(devices: Devices, sizes: AmpSizes, point, step_v, load_ohm=1000.0, margin_v=WINDOW_MARGIN_V) -> float:
    """The lowest REF1 of an NMOS amplifier, or the highest REF3 of a PMOS one, at which every device of
    WINDOW_DEVICES keeps margin_v of VDS above its VDS,sat, found by moving the three references
    together. NaN where no position between the rails keeps it."""
    vdd = devices.corner.vdd
    nmos = sizes.polarity == "nmos"
    positions = np.arange(0.0, vdd - 2 * step_v + 1e-9, WINDOW_SCAN_V)
    if not nmos:
        positions = vdd - positions
    held = least_margin(devices, sizes, point, positions, step_v, load_ohm) >= margin_v
    if not held.any():
        return float("nan")
    # from the rail the amplifier needs room from, the first position that holds
    first = int(np.argmax(held))
    if first == 0:
        return float(positions[0])
    fine = np.linspace(positions[first - 1], positions[first], int(round(WINDOW_SCAN_V / WINDOW_FINE_V)) + 1)
    excess = least_margin(devices, sizes, point, fine, step_v, load_ohm) - margin_v
    # both ends of the bracket were solved in the coarse scan too, so only a margin within rounding of
    # zero can put the crossing at an end
    index = min(max(int(np.argmax(excess >= 0)) if (excess >= 0).any() else fine.size - 1, 1), fine.size - 1)
    before, after = excess[index - 1], excess[index]
    if before == after:
        return float(fine[index])
    return float(fine[index - 1] + (fine[index] - fine[index - 1]) * before / (before - after))


@dataclass(frozen=True)
class Boundary:
    """Where a PMOS amplifier (below) meets an NMOS one (above): the highest REF3 of the one, the lowest
    REF1 of the other, and the step between their taps."""

    below: int
    above: int
    highest_pmos_v: float
    lowest_nmos_v: float
    step_v: float

    @property
    def gap_v(self) -> float:
        return self.lowest_nmos_v - self.highest_pmos_v


def boundaries(block: Block, devices: Devices, margin_v: float = WINDOW_MARGIN_V) -> list:
    """Every polarity boundary of a block at the devices' corner, each window keeping margin_v of VDS
    over VDS,sat."""
    if "pmos" not in block.polarities:
        return []
    point = solve_biases(devices, block)
    found = []
    for index in range(len(block.amps) - 1):
        below, above = block.amps[index], block.amps[index + 1]
        if (below.polarity, above.polarity) != ("pmos", "nmos"):
            continue
        found.append(Boundary(index, index + 1, window(devices, below, point, block.step_v, block.load_ohm, margin_v),
                              window(devices, above, point, block.step_v, block.load_ohm, margin_v), block.step_v))
    return found


def check_boundaries(block: Block, devices: Devices, margin_v: float = WINDOW_MARGIN_V) -> list:
    """Refuses a block whose step at a polarity boundary is smaller than the lowest NMOS tap minus the
    highest PMOS tap (design review R27), each window keeping margin_v of VDS over VDS,sat; the devices
    are those of the corner where that is checked."""
    found = boundaries(block, devices, margin_v)
    for boundary in found:
        names = f"A{boundary.below + 1} (PMOS) and A{boundary.above + 1} (NMOS)"
        if not np.isfinite(boundary.gap_v):
            raise ModelError(f"the polarity boundary between {names} has no window at {devices.corner.name}")
        if boundary.step_v < boundary.gap_v:
            raise ModelError(
                f"the step of {boundary.step_v * 1e3:.2f} mV at the polarity boundary between {names} is smaller "
                f"than their gap of {boundary.gap_v * 1e3:.2f} mV at {devices.corner.name} (lowest NMOS REF1 "
                f"{boundary.lowest_nmos_v:.4f} V, highest PMOS REF3 {boundary.highest_pmos_v:.4f} V)")
    return found


def check_windows(block: Block, devices: Devices, margin_v: float = WINDOW_MARGIN_V) -> list:
    """Refuses a block whose taps put the PMOS amplifier of a polarity boundary above its window (its
    REF3 over the highest REF3 that keeps its devices saturated) or the NMOS one below its own (REF1
    under the lowest REF1), at the devices' corner."""
    found = boundaries(block, devices, margin_v)
    stages = block.stages()
    for boundary in found:
        ref3 = stages[boundary.below].refs[2]
        ref1 = stages[boundary.above].refs[0]
        if not np.isfinite(boundary.highest_pmos_v) or ref3 > boundary.highest_pmos_v:
            raise ModelError(
                f"A{boundary.below + 1} (PMOS) has its REF3 at {ref3:.4f} V, above its window of "
                f"{boundary.highest_pmos_v:.4f} V at {devices.corner.name}: its tail and top pairs leave saturation")
        if not np.isfinite(boundary.lowest_nmos_v) or ref1 < boundary.lowest_nmos_v:
            raise ModelError(
                f"A{boundary.above + 1} (NMOS) has its REF1 at {ref1:.4f} V, below its window of "
                f"{boundary.lowest_nmos_v:.4f} V at {devices.corner.name}: its tail and top pairs leave saturation")
    return found
