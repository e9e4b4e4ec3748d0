"""Cell netlists and testbenches rendered from the Jinja2 templates."""

from dataclasses import dataclass
from pathlib import Path

from ellfoldsize import kits
from ellfoldsize.benches.range_bounds import TOP_DEVICES, vdsat_vector
from ellfoldsize.design import AMP_DEVICES, AMP_PORTS
from ellfoldsize.layout.placement import amp_placement
from ellfoldsize.templating import environment

# the range sweep runs past the supply, because with 1 kOhm loads the upper bound lies above VDD
RANGE_PAST_SUPPLY = 1.2
# and from below VSS where the block holds a PMOS amplifier, whose top pairs leave saturation near -0.65 V
RANGE_BELOW_VSS = 1.2
RANGE_STEP = 0.005


@dataclass(frozen=True)
class Instance:
    name: str
    gate: str
    source: str
    drain: str
    w: float
    l: float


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
        kit=design.kit, source=design.path.as_posix(), refs=bench["refs_v"], tail_ua=design.tail_ua, nmos=design.nmos,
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
        kit=design.kit, source=design.path.as_posix(), corner=corner, library=kit.library(corner.process),
        cell=Path(cell).resolve(), tail_ua=design.tail_ua, nmos=model, tail=design.groups["MT"],
        cascode=design.groups["MC"], diode=bench["vcn_diode"], load_ohm=bench["load_ohm"],
        vectors=vectors, sweep_end=round(corner.vdd + RANGE_PAST_SUPPLY, 6), step_v=RANGE_STEP)
    return _write(Path(out) / f"amp_range_{corner.name}.sp", text)


def render_block(block, source, out):
    """The folding block cell and its subcells: ladder, bias and one amplifier cell per size set."""
    from ellfoldsize.block import LADDER_PORTS

    kit = kits.get(block.kit)
    amps = [{"instance": f"XA{index}", "cell": cell.name, "nets": block.amp_nets(index)}
            for index, cell in enumerate(block.amps, start=1)]
    text = environment().get_template("folding_block.spice.j2").render(
        kit=block.kit, source=Path(source).as_posix(), cells=block.cells, suffix=kit.length_suffix,
        ports=block.ports, ladder_ports=LADDER_PORTS, bias_ports=block.bias.ports, amps=amps)
    return _write(Path(out) / "netlist" / "folding_block.spice", text)


# every bench loads IFP and IFN with this to VDD, and IFPS and IFNS to VSS
LOAD_OHM = 1000
# the sense source in series with each output's load; its current is what the output sinks or sources
SENSES = {"IFP": "vsensep", "IFN": "vsensen", "IFPS": "vsenseps", "IFNS": "vsensens"}

# The dc bench's short form ramps VIN over 1 ms in 1 us steps, about 1.5 mV of input a step. A 100 us ramp
# in 50 ns steps put crossings 3 and 6 up to 0.44 mV off the 1 mV .dc sweep at tt through the displacement
# current of the ramp; the 1 ms ramp stays within 0.02 mV, and 1000 steps halve the Monte Carlo's time.
RAMP_US = 1000
RAMP_STEP_NS = 1000
FULL_STEP_V = 0.001
BLOCK_DUT = ("vdd", "vss", "vin", *[f"tap{index}" for index in range(1, 10)], "ibias", "ifp", "ifn")


def block_sweep(block) -> tuple:
    """The taps and three steps beyond each end."""
    step = block.config.step_mv / 1000
    taps = block.config.taps_v
    return round(taps[0] - 3 * step, 6), round(taps[-1] + 3 * step, 6)


def block_dut(block) -> tuple:
    """The bench's nets on the block's ports, IFPS and IFNS included where the block has them."""
    return tuple(port.lower() for port in block.ports)


def sense(block, output: str) -> str:
    """The current vector of an output's load, positive as the output sinks (IFP, IFN) or sources
    (IFPS, IFNS) it."""
    from ellfoldsize.block import BlockError

    if output not in SENSES or output not in block.ports:
        raise BlockError(f"the block has no output {output} (its outputs: "
                         f"{', '.join(port for port in block.ports if port in SENSES)})")
    return f"i({SENSES[output]})"


def outputs(block) -> list:
    return [port for port in block.ports if port in SENSES]


def senses(block) -> list:
    return [sense(block, output) for output in outputs(block)]


def folded(block) -> str:
    """The folded current as the decks write it, (IFP - IFN) + (IFPS - IFNS) over the outputs the block has."""
    pairs = [("IFP", "IFN")] + ([("IFPS", "IFNS")] if block.complementary else [])
    return " + ".join(f"{sense(block, positive)} - {sense(block, negative)}" for positive, negative in pairs)


def bench_outputs(block) -> dict:
    """What every bench deck takes from the block's outputs: the nets on XDUT, whether it loads IFPS and
    IFNS, and the folded current."""
    return {"dut": block_dut(block), "sourced": block.complementary, "folded": folded(block)}


def tail_probes(block) -> list:
    """Drain current of every cascode unit of each amplifier, summed in the deck into its tail current.
    Both kits' models give a PMOS device's drain current as a positive magnitude, source to drain, as
    for an NMOS one (tests/test_block_pmos.py holds that on each kit)."""
    kit = kits.get(block.kit)
    probes = []
    for index, (cell, polarity) in enumerate(zip(block.amps, block.polarities), start=1):
        units = [unit for unit in cell.units if unit.name.startswith("MC_")]
        probes.append([f"@{kit.inner_prefix}.xdut.xa{index}.x{unit.name.lower()}.{kit.inner(polarity)}"
                       f"[{kit.op_names['id']}]" for unit in units])
    return probes


def render_block_dc(block, source, out, form="short", name="dc"):
    if form not in ("short", "full"):
        raise ValueError(f"unknown form '{form}' of the dc bench")
    taps = [f"v(tap{index})" for index in range(1, 10)]
    tails = tail_probes(block)
    saved = ["v(vin)", *taps, *senses(block), "i(vdd)", *[probe for tail in tails for probe in tail]]
    text = environment().get_template("block_dc.sp.j2").render(
        source=Path(source).as_posix(), form=form, taps_v=block.config.taps_v, ibias_ua=block.ibias_ua,
        load_ohm=LOAD_OHM, sweep=block_sweep(block),
        ramp_us=RAMP_US, step_ns=RAMP_STEP_NS, step_v=FULL_STEP_V, saved=saved, tails=tails,
        taps=taps, raw=f"{name}.raw", **bench_outputs(block))
    return _write(Path(out) / "benches" / f"{name}.sp", text)
