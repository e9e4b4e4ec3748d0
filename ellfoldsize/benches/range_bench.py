"""The range bench of signoff, holding the folding block's predicted input range against a sweep of the netlist
signoff hands over."""

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ellfoldsize import block as blocks
from ellfoldsize import gmid, kits, model, netlist, predict, sizing, templating
from ellfoldsize.benches.dc_post import PostError, find_vector, read_raw
from ellfoldsize.benches.range_bounds import TOP_DEVICES, BoundError, Bounds, block_bounds, intersection, pmos_bounds

CELL = "folding_block"
DECK = "range_bench.sp"
RAW = "range_bench.raw"
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
AMPLIFIERS = 3
INNER = ("T", "S0", "SL", "SR")
# With TAP1 and TAP9 on VIN the ladder carries no current, and the inner taps sit within picovolts of
# VIN. A tap further off than this means a ladder that conducts, whose references are no longer VIN.
TAP_TOLERANCE_V = 1e-3


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Setting:
    corner: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def read_environment(environ) -> Setting:
    missing = [name for name in ENVIRONMENT if not environ.get(name, "").strip()]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    numbers = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            numbers[name] = float(environ[name])
        except ValueError:
            raise BenchError(f"{name} = {environ[name]!r} is not a number") from None
        if not math.isfinite(numbers[name]):
            raise BenchError(f"{name} = {environ[name]!r} is not a number")
    paths = {name: Path(environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    for name, path in paths.items():
        if not path.is_file():
            raise BenchError(f"{name} names {path}, which is not a file")
    folder = Path(environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR names {folder}, which is not a folder")
    return Setting(environ["SIGNOFF_CORNER"], numbers["SIGNOFF_VDD"], numbers["SIGNOFF_TEMP"],
                   paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], folder)


def locked_corner(kit: kits.Kit, setting: Setting) -> kits.Corner:
    """The locked corner of the run, which the tables and the prediction were made at."""
    corner = kits.corner(kit, setting.corner)
    if abs(corner.vdd - setting.vdd) > 1e-6 or abs(corner.temp - setting.temp) > 1e-6:
        raise BenchError(f"the run at {setting.corner} has {setting.vdd:g} V and {setting.temp:g} C, "
                         f"but the tables hold {corner.vdd:g} V and {corner.temp:g} C")
    return corner


def vectors(amplifiers: int = AMPLIFIERS, complementary: bool = False) -> dict:
    """Vectors of the sweep by name: the block's ports, VBN and VCN, and the inner nodes of each amplifier;
    with PMOS amplifiers also VDD, VBP, VCP, IFPS and IFNS."""
    found = {"VIN": "v(vin)", "VBN": "v(ibias)", "VCN": "v(xdut.vcn)", "IFP": "v(ifp)", "IFN": "v(ifn)"}
    found.update({f"TAP{index}": f"v(tap{index})" for index in range(1, 10)})
    for index in range(1, amplifiers + 1):
        found.update({f"xa{index}.{node}": f"v(xdut.xa{index}.{node.lower()})" for node in INNER})
    if complementary:
        found.update({"VDD": "v(vdd)", "VBP": "v(xdut.vbp)", "VCP": "v(xdut.vcp)", "IFPS": "v(ifps)", "IFNS": "v(ifns)"})
    return found


def sweep_start(drawn) -> float:
    """0 V, or below VSS where the block holds a PMOS amplifier, whose top pairs leave saturation there."""
    return -netlist.RANGE_BELOW_VSS if drawn.complementary else 0.0


# sweep
def render(drawn, source, setting: Setting, past_supply: float = netlist.RANGE_PAST_SUPPLY, extra=()) -> Path:
    text = templating.environment().get_template("range_bench.sp.j2").render(
        cell=CELL, source=Path(source).as_posix(), corner=setting.corner, header=setting.header.resolve(),
        netlist=setting.netlist.resolve(), ibias_ua=drawn.ibias_ua, load_ohm=netlist.LOAD_OHM,
        dut=netlist.block_dut(drawn), sourced=drawn.complementary,
        vectors=list(vectors(len(drawn.amps), drawn.complementary).values()) + list(extra),
        sweep_start=sweep_start(drawn), sweep_end=sweep_end(setting.vdd, past_supply), step_v=netlist.RANGE_STEP,
        raw=RAW)
    deck = setting.folder / DECK
    deck.write_text(text)
    return deck


def sweep_end(vdd: float, past_supply: float = netlist.RANGE_PAST_SUPPLY) -> float:
    return round(vdd + past_supply, 6)


def simulate(drawn, source, setting: Setting, past_supply: float = netlist.RANGE_PAST_SUPPLY, extra=()) -> Path:
    """Runs the sweep in the run's folder and returns its raw file."""
    kit = kits.get(drawn.kit)
    deck = render(drawn, source, setting, past_supply, extra)
    raw = setting.folder / RAW
    raw.unlink(missing_ok=True)
    log = setting.folder / "range_bench.log"
    status = kit.run_ngspice(deck, log)
    if status != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {status}), see {log}")
    if not raw.is_file():
        raise BenchError(f"ngspice wrote no {raw}, see {log}")
    return raw


def read_nodes(path: Path, end: float | None = None, amplifiers: int = AMPLIFIERS, start: float = 0.0,
               complementary: bool = False) -> dict:
    """Node voltages of a sweep by name; with end, the sweep must reach it from start. Every tap must
    follow VIN."""
    names = vectors(amplifiers, complementary)
    try:
        raw = read_raw(Path(path))
        nodes = {name: find_vector(raw, vector, path) for name, vector in names.items()}
    except PostError as error:
        raise BenchError(str(error)) from None
    sizes = {vector.size for vector in nodes.values()}
    if len(sizes) != 1:
        raise BenchError(f"vectors of {path} differ in length")
    for name, vector in nodes.items():
        if not np.all(np.isfinite(vector)):
            raise BenchError(f"{names[name]} in {path} holds NaN or inf")
    vin = nodes["VIN"]
    if end is not None:
        tolerance = netlist.RANGE_STEP / 2
        if vin.size < 2 or abs(vin[0] - start) > tolerance or abs(vin[-1] - end) > tolerance:
            first, last = (vin[0], vin[-1]) if vin.size else (math.nan, math.nan)
            raise BenchError(f"the sweep in {path} runs from {first:.4g} V to {last:.4g} V, "
                             f"not from {start:g} V to {end:g} V")
    check_taps(nodes, path)
    nodes["VSS"] = np.zeros_like(vin)
    return nodes


def check_taps(nodes: dict, path) -> None:
    vin = nodes["VIN"]
    for index in range(1, 10):
        offset = nodes[f"TAP{index}"] - vin
        worst = int(np.argmax(np.abs(offset)))
        if abs(offset[worst]) > TAP_TOLERANCE_V:
            raise BenchError(f"TAP{index} lies {offset[worst] * 1e3:+.3g} mV off VIN at VIN = {vin[worst]:.4g} V "
                             f"in {path}, so the ladder carries current")


def amp_nets(nodes: dict, index: int, drawn=None) -> dict:
    """The nets of amplifier index (from 1) by its own port and node names; without the drawn block its
    amplifiers are taken as NMOS ones."""
    refs = [nodes[f"TAP{3 * (index - 1) + tap}"] for tap in (1, 2, 3)]
    if drawn is not None and drawn.polarities[index - 1] == "pmos":
        outputs = drawn.outputs(index)
        nets = {"VDD": nodes["VDD"], "VBP": nodes["VBP"], "VCP": nodes["VCP"]}
    else:
        outputs = blocks.OUTPUTS[index - 1]
        nets = {"VSS": nodes["VSS"], "VBN": nodes["VBN"], "VCN": nodes["VCN"]}
    nets.update({"VIN": nodes["VIN"], "REF1": refs[0], "REF2": refs[1], "REF3": refs[2], "OUTA": nodes[outputs[0]],
                 "OUTB": nodes[outputs[1]]})
    nets.update({node: nodes[f"xa{index}.{node}"] for node in INNER})
    return nets


def group(cell, device: str) -> tuple[float, str]:
    """Length and bulk net of a device group of a cell, the same for all its units."""
    found = {(unit.l, unit.bulk) for unit in cell.units if unit.name.rsplit("_", 1)[0] == device}
    if len(found) != 1:
        raise BenchError(f"{cell.name}: the units of {device} " + ("differ in length or bulk" if found else "are missing"))
    return found.pop()


# margins, VDS minus the VDS,sat that the tables give at each sample's bias
def margin(nets: dict, cell, table: gmid.Table, device: str, polarity: str = "nmos") -> tuple[np.ndarray, np.ndarray]:
    """A device's margin over the sweep, and the samples whose bias lies outside the table. A PMOS
    device's margin is VSD minus VSD,sat, read from the PMOS table at its VSG, VSD and VBS.

    Near VIN = 0 the top pairs' sources float above their gates, so those samples are read at the
    table's edge. swept_bounds fails if such a sample lies between the two bounds.
    """
    length, bulk = group(cell, device)
    gate, source, drain = (nets[net] for net in model.TERMINALS[polarity][device])
    sign = 1.0 if polarity == "nmos" else -1.0
    outside = np.zeros(source.size, dtype=bool)
    bias = []
    for values, axis in ((sign * (gate - source), table.vgs), (sign * (drain - source), table.vds),
                         (sign * (source - nets[bulk]), table.vsb)):
        low, high = float(axis[0]), float(axis[-1])
        outside |= (values < low) | (values > high)
        bias.append(np.clip(values, low, high))
    vdsat = np.array([table.at("vdsat", length, *point) for point in zip(*bias)])
    return sign * (drain - source) - vdsat, outside


def swept_groups(nodes: dict, drawn, tables: dict) -> dict:
    """The bounds that the amplifiers of each polarity share in the sweep, by polarity; tables holds
    the gm/ID table of each polarity that the block has."""
    vin = nodes["VIN"]
    groups = {}
    for polarity in dict.fromkeys(drawn.polarities):
        if polarity not in tables:
            raise BenchError(f"no {polarity.upper()} table for the block's {polarity.upper()} amplifiers")
        read = {}
        for index, (cell, own) in enumerate(zip(drawn.amps, drawn.polarities), start=1):
            if own != polarity:
                continue
            nets = amp_nets(nodes, index, drawn)
            for device in ("MC", *TOP_DEVICES):
                read[f"xa{index}.{device}"] = margin(nets, cell, tables[polarity], device, polarity)
        tails = {name: values for name, (values, _) in read.items() if name.endswith(".MC")}
        tops = {name: values for name, (values, _) in read.items() if not name.endswith(".MC")}
        found = block_bounds(vin, tails, tops) if polarity == "nmos" else pmos_bounds(vin, tails, tops)

        # from the sample below the lower bound to the one above the upper bound
        first = max(int(np.searchsorted(vin, found.vin_min)) - 1, 0)
        last = min(int(np.searchsorted(vin, found.vin_max)) + 1, vin.size)
        for device, (_, outside) in read.items():
            inside = np.flatnonzero(outside[first:last])
            if inside.size:
                at = vin[first + int(inside[0])]
                raise BoundError(f"the bias of {device} at VIN = {at:.4g} V lies outside the gm/ID table, "
                                 f"between the bounds {found.vin_min:.4g} V and {found.vin_max:.4g} V")
        groups[polarity] = found
    return groups


def swept_bounds(nodes: dict, drawn, table: gmid.Table, pmos_table: gmid.Table | None = None) -> Bounds:
    """The block's range in the sweep: the intersection of its amplifiers' ranges."""
    tables = {"nmos": table} if pmos_table is None else {"nmos": table, "pmos": pmos_table}
    return intersection(swept_groups(nodes, drawn, tables))


# figures
def run(design_path: Path, tables: Path, environ) -> tuple[list[str], list[str]]:
    setting = read_environment(environ)
    drawn = blocks.load(design_path)
    kit = kits.get(drawn.kit)
    locked_corner(kit, setting)

    predicted = predict.block_range(drawn, setting.corner, tables, netlist.LOAD_OHM)
    loaded = {polarity: gmid.load(drawn.kit, polarity, setting.corner, tables)
              for polarity in dict.fromkeys(("nmos", *drawn.polarities))}

    raw = simulate(drawn, design_path, setting)
    nodes = read_nodes(raw, sweep_end(setting.vdd), len(drawn.amps), sweep_start(drawn), drawn.complementary)
    groups = swept_groups(nodes, drawn, loaded)
    found = intersection(groups)

    lines = [f"vin_min_err_mv = {(predicted.vin_min - found.vin_min) * 1e3:.4f}",
             f"vin_max_err_mv = {(predicted.vin_max - found.vin_max) * 1e3:.4f}",
             f"vin_min_v = {found.vin_min:.6f}",
             f"vin_max_v = {found.vin_max:.6f}",
             f"vin_min_predicted_v = {predicted.vin_min:.6f}",
             f"vin_max_predicted_v = {predicted.vin_max:.6f}",
             f"vcn_v = {float(np.interp(found.vin_min, nodes['VIN'], nodes['VCN'])):.6f}",
             f"vcn_predicted_v = {predicted.vcn:.6f}"]
    if not drawn.complementary:
        # the three amplifiers see the same input, so which of them sets a bound is nearly a tie
        notes = [f"the tail cascode of {found.lower_limiting.split('.')[0]} saturates last and {found.limiting} "
                 f"leaves saturation first in the sweep, {predicted.lower_limiting} and {predicted.limiting} in the "
                 f"prediction"]
        return lines, notes

    # each polarity's own range beside the block's, which is their intersection
    notes = [f"{found.lower_limiting} sets the lower bound and {found.limiting} the upper one in the sweep, "
             f"{predicted.lower_limiting} and {predicted.limiting} in the prediction"]
    for polarity, bounds in groups.items():
        low, high = predict.group_range(predicted, drawn.polarities, polarity)
        lines += [f"{polarity}_vin_min_err_mv = {(low - bounds.vin_min) * 1e3:.4f}",
                  f"{polarity}_vin_max_err_mv = {(high - bounds.vin_max) * 1e3:.4f}",
                  f"{polarity}_vin_min_v = {bounds.vin_min:.6f}",
                  f"{polarity}_vin_max_v = {bounds.vin_max:.6f}"]
    lines.append(f"vcp_v = {float(np.interp(found.vin_max, nodes['VIN'], nodes['VCP'])):.6f}")
    lines.append(f"vcp_predicted_v = {predicted.vcp:.6f}")
    if found.vin_min >= found.vin_max:
        notes.append(f"no input keeps every amplifier saturated: the block's range runs from {found.vin_min:.4f} V "
                     f"up to {found.vin_max:.4f} V")
    return lines, notes


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise BenchError(f"bad command line: {message}")


def main(argv=None, environ=None) -> int:
    parser = _Parser(prog="range_bench", description="Predicted input range of the folding block against a sweep.")
    parser.add_argument("--design", required=True, help="design file, e.g. designs/sky130.yaml")
    parser.add_argument("--tables", default=str(gmid.DEFAULT_FOLDER), help="folder of the gm/ID tables")
    try:
        args = parser.parse_args(sys.argv[1:] if argv is None else argv)
        lines, notes = run(Path(args.design), Path(args.tables), os.environ if environ is None else environ)
    except (BenchError, BoundError, blocks.BlockError, sizing.ConfigError, model.ModelError, gmid.TableError,
            kits.KitError) as error:
        reason = " ".join(str(error).split())
        print(f"range_bench: {reason}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"range_bench: {note}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
