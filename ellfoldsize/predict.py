"""Input range, first-tap bound and sizes of one three-level amplifier, by the square law and by the gm/ID tables,
and the input range of the drawn folding block."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from ellfoldsize import block as blocks
from ellfoldsize import equations, gmid, kits, model, sizing
from ellfoldsize.design import AMP_DEVICES

PAIRS = {"bottom": ("MB1", "MB2"), "lower": ("ML1", "ML2"), "upper": ("MU1", "MU2")}
# how far below VGS = 0 a source solve may look, along the tables' extrapolated weak-inversion slope
BELOW_GRID_V = 0.3
# the tables fit the body effect below this VSB and are read above it
FIT_VSB = {"sky130": 0.6, "sg13g2": 0.5}
# widest unit ratio the table sizing tries
MAX_RATIO = 2000.0
# steering of a pair half a step off balance, 3 to 1, which the fold needs between two taps
STEERING = 3.0


@dataclass(frozen=True)
class AmpRange:
    vcn: float
    tail_node: float
    vdsat_mc: float
    s0_min: float
    vgs_mb: float
    vin_min: float
    vin_min_tables: float
    vout: float
    vin_max: float
    limiting: str
    lower_limiting: str = "MC"
    polarity: str = "nmos"


@dataclass(frozen=True)
class BlockRange:
    vcn: float
    vbn: float
    tails_ua: tuple
    outputs_v: dict
    amps: tuple
    vin_min: float
    vin_max: float
    lower_limiting: str
    limiting: str
    vcp: float | None = None
    vbp: float | None = None


@dataclass(frozen=True)
class FirstTap:
    bound: float
    margin: float
    vgs_mb2: float
    vgs_ml: float
    vdsat_mb2: float


@dataclass(frozen=True)
class Size:
    group: str
    length_um: float
    square_law: float
    square_law_steering: float | None
    tables: float | None
    note: str


def settle(update, start: float, label: str) -> float:
    """Repeats value = update(value) until it moves by less than 0.1 uV, 50 times at most."""
    value = start
    for _ in range(50):
        new = update(value)
        if abs(new - value) < 1e-7:
            return new
        value = new
    raise gmid.TableError(f"{label} did not settle in 50 steps")


class Amp:
    """One amplifier of a design at one corner, read from the tables."""

    def __init__(self, design, corner_name: str, folder: Path = gmid.DEFAULT_FOLDER):
        self.design = design
        self.folder = Path(folder)
        self.kit = kits.get(design.kit)
        self.corner = kits.corner(self.kit, corner_name)
        self.table = gmid.load(design.kit, "nmos", corner_name, folder)
        self.iss = design.tail_ua * 1e-6
        self.step = design.bench["refs_v"][1] - design.bench["refs_v"][0]
        self.fit_vsb = FIT_VSB[design.kit]

    def width(self, *devices) -> float:
        return sum(self.design.groups[name].w * self.design.groups[name].units for name in devices)

    def length(self, device) -> float:
        return self.design.groups[device].l

    def vgs(self, current, devices, vds, vsb) -> float:
        return self.table.vgs_at(current, self.width(*devices), self.length(devices[0]), vds, vsb)

    def source(self, current, devices, gate, vds) -> float:
        """The source voltage of devices at a gate voltage, with their body effect; vds(source) gives VDS."""
        def excess(source):
            return gate - source - self.vgs(current, devices, vds(source), source)

        # a wide pair at ff_hot carries its current at a VGS below zero, so the source may sit above the gate
        return float(brentq(excess, 0.0, gate + BELOW_GRID_V, xtol=1e-6))

    def square_law(self, length_um, device="nmos") -> gmid.SquareLaw:
        table = self.table if device == "nmos" else gmid.load(self.design.kit, device, self.corner.name, self.folder)
        vds = round(self.corner.vdd / 2 / table.vds[1]) * float(table.vds[1])
        return gmid.fit_square_law(table, length_um, vds, self.fit_vsb)

    # input range with every reference tied to VIN
    def bias(self) -> tuple[float, float, float]:
        """VCN from the bench's diode, and the tail node and cascode VDS,sat where the cascode just saturates."""
        diode = self.design.bench["vcn_diode"]
        vcn = settle(lambda vds: self.table.vgs_at(self.iss, diode["w"], diode["l"], vds, 0.0), 0.6, "VCN")
        return (vcn, *self.cascode(vcn))

    def cascode(self, vcn) -> tuple[float, float]:
        """The tail node and the cascode's VDS,sat where the cascode just saturates."""
        def vdsat(vds):
            tail_node = self.source(self.iss, ("MC",), vcn, lambda source: vds)
            return self.table.at("vdsat", self.length("MC"), vcn - tail_node, vds, tail_node)

        vdsat_mc = settle(vdsat, 0.1, "VDS,sat of MC")
        return self.source(self.iss, ("MC",), vcn, lambda source: vdsat_mc), vdsat_mc

    def input_range(self) -> AmpRange:
        vcn, tail_node, vdsat_mc = self.bias()
        s0_min = tail_node + vdsat_mc
        half = self.iss / 2
        vgs_mb, vin_min = self.lower_bound(s0_min)

        # upper bound: a top pair, balanced, with its VDS down to VDS,sat
        vout = self.corner.vdd - equations.vout_min2_resistor(half, self.design.bench["load_ohm"])
        bounds = {name: self._top_bound(PAIRS[name], half, vout) for name in ("lower", "upper")}
        limiting = min(bounds, key=bounds.get)
        return AmpRange(vcn=vcn, tail_node=tail_node, vdsat_mc=vdsat_mc, s0_min=s0_min, vgs_mb=vgs_mb,
                        vin_min=vin_min, vin_min_tables=s0_min + vgs_mb, vout=vout,
                        vin_max=bounds[limiting], limiting=limiting)

    def lower_bound(self, s0_min) -> tuple[float, float]:
        """VGS of the bottom pair, balanced on S0 at its least voltage, and the input that gives it."""
        half = self.iss / 2

        def vds_bottom(vds):
            vin = s0_min + self.vgs(self.iss, PAIRS["bottom"], vds, s0_min)
            sl = self.source(half, PAIRS["lower"], vin, lambda source: self.corner.vdd - source)
            return max(sl - s0_min, float(self.table.vds[1]))

        vds_mb = settle(vds_bottom, 0.1, "VDS of MB")
        vgs_mb = self.vgs(self.iss, PAIRS["bottom"], vds_mb, s0_min)

        # the body effect of MB enters through eq. (4), with VGS above threshold read at VSB = 0
        length = self.length("MB1")
        threshold = self.table.threshold(length, vds_mb, 0.0)
        above = self.vgs(self.iss, PAIRS["bottom"], vds_mb, 0.0) - threshold
        gamma, phi2f = gmid.fit_body(self.table, length, vds_mb, self.fit_vsb)
        return vgs_mb, equations.vin_min(threshold, gamma, phi2f, above, vout_min1=s0_min)

    def _top_bound(self, devices, current, vout) -> float:
        length = self.length(devices[0])

        def margin(source):
            # a wide pair at 125 C can carry its current below VGS = 0, where VDS,sat is held at the grid's
            # edge; it changes little in weak inversion
            gate_source = max(self.vgs(current, devices, vout - source, source), float(self.table.vgs[0]))
            return vout - source - self.table.at("vdsat", length, gate_source, vout - source, source)

        source = brentq(margin, 0.0, min(vout - 1e-3, float(self.table.vsb[-1])), xtol=1e-6)
        return float(source + self.vgs(current, devices, vout - source, source))

    # first tap, VIN = TAP1 with MB2 carrying the whole tail
    def first_tap(self, s0_min) -> FirstTap:
        def vdsat(vds):
            return self.table.at("vdsat", self.length("MB2"), self.vgs(self.iss, ("MB2",), vds, s0_min), vds, s0_min)

        # at the bound MB2 sits at the edge of saturation, so its VDS is its own VDS,sat
        vdsat_mb2 = settle(vdsat, 0.1, "VDS,sat of MB2")
        vgs_mb2 = self.vgs(self.iss, ("MB2",), vdsat_mb2, s0_min)
        sl = s0_min + vdsat_mb2
        vgs_ml = self.vgs(self.iss, PAIRS["lower"], self.corner.vdd - sl, sl)
        return FirstTap(
            bound=equations.first_tap_bound(s0_min, vdsat_mb2, vgs_ml),
            margin=equations.bottom_pair_margin(vgs_mb2, vgs_ml, self.step, vdsat_mb2),
            vgs_mb2=vgs_mb2, vgs_ml=vgs_ml, vdsat_mb2=vdsat_mb2)

    # sizes
    def steering(self, ratio, length, vsb) -> float:
        """Current ratio of a pair of unit ratio W/L carrying the tail, half a step off balance."""
        width = ratio * length
        vds = self.corner.vdd / 2

        def excess(share):
            high = self.table.vgs_at(share * self.iss, width, length, vds, vsb)
            low = self.table.vgs_at((1 - share) * self.iss, width, length, vds, vsb)
            return high - low - self.step / 2

        # beyond 1000 to 1, or below the table's least current, the pair counts as switched
        leakage = self.table.current(width, length, float(self.table.vgs[0]), vds, vsb)
        widest = min(1000 / 1001, 1 - 1.001 * leakage / self.iss)
        if excess(widest) < 0:
            return widest / (1 - widest)
        share = brentq(excess, 0.5, widest, xtol=1e-9)
        return share / (1 - share)

    def sizes(self) -> list[Size]:
        result = []
        beta = equations.beta_for_step(self.step, self.iss)
        # the same criterion as the tables, 3 to 1 half a step off balance, in the square law
        x = 2 - math.sqrt(3)
        beta_steering = x * self.iss / (self.step / 2) ** 2
        for group in ("MT", "MC", "MB1", "ML1", "MU1"):
            length = self.length(group)
            law = self.square_law(length)
            ratio = beta / law.k_prime
            if group in ("MT", "MC"):
                target = equations.saturation_voltage(self.iss, beta)
                tables, note = self._tail_ratio(length, target)
                result.append(Size(group, length, ratio, None, tables, note))
                continue
            tables, note = self._pair_ratio(length)
            result.append(Size(group, length, ratio, beta_steering / law.k_prime, tables, note))
        return result

    def _pair_ratio(self, length):
        vsb = 0.0
        best = self.steering(MAX_RATIO, length, vsb)
        if best < STEERING:
            return None, f"3:1 not reached, {best:.2f}:1 at W/L = {MAX_RATIO:g}"
        ratio = brentq(lambda value: self.steering(value, length, vsb) - STEERING, 0.5, MAX_RATIO, xtol=1e-3)
        return ratio, "pair steers 3:1 half a step off balance"

    def _tail_ratio(self, length, target):
        vds = self.corner.vdd / 2

        def vdsat(ratio):
            width = ratio * length
            gate_source = self.table.vgs_at(self.iss, width, length, vds, 0.0)
            return self.table.at("vdsat", length, gate_source, vds, 0.0)

        floor = vdsat(MAX_RATIO)
        if floor > target:
            return None, f"VDS,sat of {target * 1e3:.0f} mV not reached, {floor * 1e3:.0f} mV at W/L = {MAX_RATIO:g}"
        ratio = brentq(lambda value: vdsat(value) - target, 0.1, MAX_RATIO, xtol=1e-3)
        return ratio, f"model VDS,sat equals the square law's {target * 1e3:.0f} mV"


# the folding block with every tap tied to VIN
class BlockAmp(Amp):
    """Amplifier index (from 0) of the drawn block, on the gates of the block's bias as the model solves
    them. Its tail current follows from its tail's gate, and its outputs are set from all three
    amplifiers' currents.

    A PMOS amplifier is read in its mirrored frame, every voltage taken from VDD, so that point is the
    PMOS bias point mirrored (VDD - VBP, VDD - VCP) and outputs hold VDD minus each output's voltage.
    Its eq. (4) is then the PMOS form with the PMOS tables' own body term, and input_range hands back
    real voltages. A pair whose bulk sits on its source has no body term."""

    def __init__(self, block, index: int, corner_name: str, folder: Path, point: model.BiasPoint):
        self.cell = block.amps[index]
        self.polarity = block.config.amps[index].polarity
        amp = block.config.amps[index]
        self.on_source = block.config.bulk_to_source if amp.bulk_to_source is None else amp.bulk_to_source
        self.folder = Path(folder)
        self.kit = kits.get(block.kit)
        self.corner = kits.corner(self.kit, corner_name)
        self.table = gmid.load(block.kit, self.polarity, corner_name, folder)
        self.step = block.config.step_mv / 1000
        self.fit_vsb = FIT_VSB[block.kit]
        self.vcn = point.vcn
        self.vbn = point.vbn
        self.outputs = {}

        # device groups of the cell, by their units
        self.widths, lengths = {}, {}
        for unit in self.cell.units:
            group = unit.name.rsplit("_", 1)[0]
            self.widths[group] = self.widths.get(group, 0.0) + unit.w
            lengths.setdefault(group, set()).add(unit.l)
        for group, values in lengths.items():
            if len(values) != 1:
                raise gmid.TableError(f"{self.cell.name}: the units of {group} differ in length")
        self.lengths = {group: values.pop() for group, values in lengths.items()}

        self.iss = settle(self._tail_ua, block.tail_ua, f"tail current of {self.cell.name}") * 1e-6

    def width(self, *devices) -> float:
        return sum(self.widths[name] for name in devices)

    def length(self, device) -> float:
        return self.lengths[device]

    def vgs(self, current, devices, vds, vsb) -> float:
        if self.on_source and devices[0] in model.PAIR_GROUPS:
            vsb = 0.0
        return super().vgs(current, devices, vds, vsb)

    def lower_bound(self, s0_min) -> tuple[float, float]:
        if not self.on_source:
            return super().lower_bound(s0_min)
        # with the bulk on the source eq. (4) keeps no body term, and the tables' VGS at VSB = 0 is its own
        vgs_mb, _ = super().lower_bound(s0_min)
        return vgs_mb, s0_min + vgs_mb

    def _tail_ua(self, iss_ua) -> float:
        # MT at VBN, its drain on the tail node that the cascode sets at this current
        self.iss = iss_ua * 1e-6
        tail_node, _ = self.cascode(self.vcn)
        return self.table.current(self.width("MT"), self.length("MT"), self.vbn, tail_node, 0.0) * 1e6

    def bias(self) -> tuple[float, float, float]:
        return (self.vcn, *self.cascode(self.vcn))

    def output_currents(self) -> dict:
        """OUTA and OUTB with every gate on VIN, each top pair splitting its half of the tail by width."""
        half = self.iss / 2
        outa = half * (self.width("ML1") / self.width(*PAIRS["lower"]) + self.width("MU1") / self.width(*PAIRS["upper"]))
        return {"OUTA": outa, "OUTB": self.iss - outa}

    def input_range(self) -> AmpRange:
        if not self.outputs:
            raise gmid.TableError(f"{self.cell.name}: its output voltages are not set")
        vcn, tail_node, vdsat_mc = self.bias()
        s0_min = tail_node + vdsat_mc
        vgs_mb, vin_min = self.lower_bound(s0_min)

        # upper bound: each top device on its own output, its pair balanced
        half = self.iss / 2
        bounds = {device: self._top_bound(PAIRS[pair], half, self.outputs[AMP_DEVICES[device][2]])
                  for pair in ("lower", "upper") for device in PAIRS[pair]}
        limiting = min(bounds, key=bounds.get)
        found = AmpRange(vcn=vcn, tail_node=tail_node, vdsat_mc=vdsat_mc, s0_min=s0_min, vgs_mb=vgs_mb,
                         vin_min=vin_min, vin_min_tables=s0_min + vgs_mb, vout=self.outputs[AMP_DEVICES[limiting][2]],
                         vin_max=bounds[limiting], limiting=limiting)
        if self.polarity == "nmos":
            return found

        # Back from the mirrored frame: the tail cascode now sets the upper bound and a top device the
        # lower one. vcn, tail_node and s0_min are VCP, T and the highest S0, and vin_min_tables the
        # upper bound from the tables alone.
        vdd = self.corner.vdd
        return AmpRange(vcn=vdd - vcn, tail_node=vdd - tail_node, vdsat_mc=vdsat_mc, s0_min=vdd - s0_min,
                        vgs_mb=vgs_mb, vin_min=vdd - found.vin_max, vin_min_tables=vdd - found.vin_min_tables,
                        vout=vdd - found.vout, vin_max=vdd - found.vin_min, limiting="MC", lower_limiting=limiting,
                        polarity="pmos")


def block_range(block, corner_name: str, folder: Path = gmid.DEFAULT_FOLDER, load_ohm: float = 1000.0) -> BlockRange:
    """Input range of the drawn folding block with IFP and IFN loaded to VDD, and IFPS and IFNS to VSS
    where it has them: the highest of its amplifiers' lower bounds and the lowest of their upper
    bounds. The two can cross, and then no input keeps every amplifier saturated."""
    drawn = blocks.drawn_config(block)
    devices = model.Devices(block.kit, corner_name, folder)
    points = model.solve_biases(devices, sizing.block(drawn))
    vdd = devices.corner.vdd
    amps = [BlockAmp(block, index, corner_name, folder,
                     points.nmos if polarity == "nmos" else points.pmos.mirrored(vdd))
            for index, polarity in enumerate(block.polarities)]

    # each load carries its share of every tail
    currents = {net: 0.0 for net in block.ports if net.startswith("IF")}
    for index, amp in enumerate(amps, start=1):
        for port, net in zip(("OUTA", "OUTB"), block.outputs(index)):
            currents[net] += amp.output_currents()[port]
    voltages = {net: load_ohm * current if net.endswith("S") else vdd - load_ohm * current
                for net, current in currents.items()}
    for index, amp in enumerate(amps, start=1):
        # a PMOS amplifier sees its outputs in its own frame, from VDD
        amp.outputs = {port: voltages[net] if amp.polarity == "nmos" else vdd - voltages[net]
                       for port, net in zip(("OUTA", "OUTB"), block.outputs(index))}

    ranges = [amp.input_range() for amp in amps]
    names = [f"xa{index}" for index in range(1, len(amps) + 1)]
    lower = max(range(len(ranges)), key=lambda index: ranges[index].vin_min)
    upper = min(range(len(ranges)), key=lambda index: ranges[index].vin_max)
    lower_name = names[lower] if ranges[lower].polarity == "nmos" else f"{names[lower]}.{ranges[lower].lower_limiting}"
    pmos = {"vcp": points.pmos.vcn, "vbp": points.pmos.vbn} if points.pmos is not None else {}
    return BlockRange(vcn=points.nmos.vcn, vbn=points.nmos.vbn, tails_ua=tuple(amp.iss * 1e6 for amp in amps),
                      outputs_v=voltages, amps=tuple(ranges), vin_min=ranges[lower].vin_min,
                      vin_max=ranges[upper].vin_max, lower_limiting=lower_name,
                      limiting=f"{names[upper]}.{ranges[upper].limiting}", **pmos)


def group_range(found: BlockRange, polarities, polarity: str) -> tuple[float, float]:
    """The range that a block's amplifiers of one polarity share."""
    amps = [amp for amp, own in zip(found.amps, polarities) if own == polarity]
    if not amps:
        raise gmid.TableError(f"the block has no {polarity.upper()} amplifier")
    return max(amp.vin_min for amp in amps), min(amp.vin_max for amp in amps)


def report(amp: Amp, swept=None) -> str:
    """What `ellfoldsize predict` prints, with the bounds of an ngspice sweep when given."""
    design = amp.design
    corner = amp.corner
    lines = [f"three_level_amp on {design.kit} at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
             f"tail {design.tail_ua:g} uA, step {amp.step * 1e3:.0f} mV"]

    # square law
    law = amp.square_law(amp.length("MB1"))
    delta = equations.saturation_voltage(amp.iss, equations.beta_for_step(amp.step, amp.iss))
    lines += ["", f"square law of {design.nmos} at L = {law.length_um:g} um: VTO {law.vto:.3f} V, "
              f"K' {law.k_prime * 1e6:.0f} uA/V2, gamma {law.gamma:.3f} V^0.5, 2phiF {law.phi2f:.3f} V"]

    # input range
    span = amp.input_range()
    printed_min = equations.vin_min(law.vto, law.gamma, law.phi2f, delta)
    printed_max = equations.vin_max(corner.vdd, amp.design.bench["load_ohm"] * amp.iss / 2, law.vto, law.gamma,
                                    law.phi2f, delta)
    pmos_law = amp.square_law(1.0, "pmos")
    drop_p = equations.vout_min2_pmos(pmos_law.vto, pmos_law.gamma, pmos_law.phi2f, delta)
    # a load that drops nearly the whole supply leaves no range at all
    pmos_max = None
    if corner.vdd - drop_p - delta > -law.phi2f:
        pmos_max = equations.vin_max(corner.vdd, drop_p, law.vto, law.gamma, law.phi2f, delta)
    if pmos_max is not None and pmos_max > span.vin_min:
        pmos_bound = f"Vin(max) = {pmos_max:.3f} V"
    else:
        pmos_bound = "no input range (Vin(max) below Vin(min))"
    lines += [
        "",
        "input range, every reference tied to VIN, 1 kOhm loads",
        f"  eq. (4) as printed, square law at dVn = {delta * 1e3:.0f} mV     Vin(min) = {printed_min:.3f} V",
        f"  lower bound, tables with eq. (4) body term   Vin(min) = {span.vin_min:.3f} V "
        f"(S0 {span.s0_min:.3f} V, VCN {span.vcn:.3f} V, VGS(MB) {span.vgs_mb:.3f} V, tables alone {span.vin_min_tables:.3f} V)",
        f"  eq. (5) as printed, 1 kOhm load              Vin(max) = {printed_max:.3f} V",
        f"  upper bound, tables                          Vin(max) = {span.vin_max:.3f} V "
        f"({span.limiting} pair leaves saturation, outputs at {span.vout:.3f} V)",
        f"  eq. (7), diode-connected PMOS load at dVp = dVn (study figure): drop {drop_p:.3f} V, {pmos_bound}",
    ]

    # first tap
    first = amp.first_tap(span.s0_min)
    lines += ["", f"first tap: TAP1 >= {first.bound:.3f} V, MB2 margin {first.margin * 1e3:+.0f} mV "
              f"(VGS(MB2) {first.vgs_mb2:.3f} V, VGS(ML) {first.vgs_ml:.3f} V, VDS,sat(MB2) {first.vdsat_mb2 * 1e3:.0f} mV)"]

    # sizes
    lines += ["", "unit W/L per group      L (um)   eq. (1)   square law 3:1   tables 3:1 or VDS,sat"]
    for size in amp.sizes():
        steering = f"{size.square_law_steering:16.1f}" if size.square_law_steering is not None else f"{'-':>16s}"
        tables = f"{size.tables:10.1f}" if size.tables is not None else f"{'-':>10s}"
        lines.append(f"  {size.group:6s} {size.length_um:15g} {size.square_law:9.1f} {steering} {tables}   {size.note}")

    if swept is not None:
        lines += ["", "ngspice sweep of the schematic",
                  f"  Vin(min) = {swept.vin_min:.3f} V, predicted minus swept {(span.vin_min - swept.vin_min) * 1e3:+.1f} mV",
                  f"  Vin(max) = {swept.vin_max:.3f} V ({swept.limiting} leaves saturation first), "
                  f"predicted minus swept {(span.vin_max - swept.vin_max) * 1e3:+.1f} mV"]
    return "\n".join(lines)
