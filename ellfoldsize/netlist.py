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
    from ellfoldsize.block import BLOCK_PORTS, LADDER_PORTS, OUTPUTS

    kit = kits.get(block.kit)
    amps = [{"instance": f"XA{index}", "cell": cell.name, "outputs": OUTPUTS[index - 1],
             "refs": [f"TAP{3 * (index - 1) + tap}" for tap in (1, 2, 3)]}
            for index, cell in enumerate(block.amps, start=1)]
    text = environment().get_template("folding_block.spice.j2").render(
        kit=block.kit, source=Path(source).as_posix(), cells=block.cells, suffix=kit.length_suffix,
        ports=BLOCK_PORTS, ladder_ports=LADDER_PORTS, amps=amps)
    return _write(Path(out) / "netlist" / "folding_block.spice", text)


# every bench loads IFP and IFN with this to VDD
LOAD_OHM = 1000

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


def tail_probes(block) -> list:
    """Drain current of every cascode unit of each amplifier, summed in the deck into its tail current."""
    kit = kits.get(block.kit)
    probes = []
    for index, cell in enumerate(block.amps, start=1):
        units = [unit for unit in cell.units if unit.name.startswith("MC_")]
        probes.append([f"@{kit.inner_prefix}.xdut.xa{index}.x{unit.name.lower()}.{kit.inner_nmos}[id]"
                       for unit in units])
    return probes


def render_block_dc(block, source, out, form="short", name="dc"):
    if form not in ("short", "full"):
        raise ValueError(f"unknown form '{form}' of the dc bench")
    taps = [f"v(tap{index})" for index in range(1, 10)]
    tails = tail_probes(block)
    saved = ["v(vin)", *taps, "i(vsensep)", "i(vsensen)", "i(vdd)", *[probe for tail in tails for probe in tail]]
    text = environment().get_template("block_dc.sp.j2").render(
        source=Path(source).as_posix(), form=form, taps_v=block.config.taps_v, ibias_ua=block.ibias_ua,
        load_ohm=LOAD_OHM, sweep=block_sweep(block),
        ramp_us=RAMP_US, step_ns=RAMP_STEP_NS, step_v=FULL_STEP_V, dut=BLOCK_DUT, saved=saved, tails=tails,
        taps=taps, raw=f"{name}.raw")
    return _write(Path(out) / "benches" / f"{name}.sp", text)
