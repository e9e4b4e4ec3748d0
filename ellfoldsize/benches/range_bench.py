"""The range bench of signoff, holding the predicted input range against a sweep of the netlist signoff hands over."""

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ellfoldsize import design as designs
from ellfoldsize import gmid, kits, netlist, predict
from ellfoldsize.benches.dc_post import PostError, find_vector, read_raw
from ellfoldsize.benches.range_bounds import TOP_DEVICES, BoundError, Bounds, find_bounds
from ellfoldsize.design import AMP_DEVICES

CELL = "three_level_amp"
DECK = "range_bench.sp"
RAW = "range_bench.raw"
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

# bench nets of the sweep; every reference is tied to VIN and every bulk to VSS
NODES = {"VIN": "v(vin)", "VCN": "v(vcn)", "OUTA": "v(outa)", "OUTB": "v(outb)",
         "S0": "v(xdut.s0)", "T": "v(xdut.t)", "SL": "v(xdut.sl)", "SR": "v(xdut.sr)"}
TIED_TO_VIN = ("REF1", "REF2", "REF3")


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


# sweep
def render(design, setting: Setting, past_supply: float = netlist.RANGE_PAST_SUPPLY, extra=()) -> Path:
    bench = design.bench
    text = netlist.environment().get_template("range_bench.sp.j2").render(
        cell=CELL, source=design.path.as_posix(), corner=setting.corner, header=setting.header.resolve(),
        netlist=setting.netlist.resolve(), tail_ua=design.tail_ua, nmos=design.nmos, tail=design.groups["MT"],
        cascode=design.groups["MC"], diode=bench["vcn_diode"], load_ohm=bench["load_ohm"],
        vectors=list(NODES.values()) + list(extra), sweep_end=sweep_end(setting.vdd, past_supply),
        step_v=netlist.RANGE_STEP, raw=RAW)
    deck = setting.folder / DECK
    deck.write_text(text)
    return deck


def sweep_end(vdd: float, past_supply: float = netlist.RANGE_PAST_SUPPLY) -> float:
    return round(vdd + past_supply, 6)


def simulate(design, setting: Setting, past_supply: float = netlist.RANGE_PAST_SUPPLY, extra=()) -> Path:
    """Runs the sweep in the run's folder and returns its raw file."""
    kit = kits.get(design.kit)
    deck = render(design, setting, past_supply, extra)
    raw = setting.folder / RAW
    raw.unlink(missing_ok=True)
    log = setting.folder / "range_bench.log"
    status = kit.run_ngspice(deck, log)
    if status != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {status}), see {log}")
    if not raw.is_file():
        raise BenchError(f"ngspice wrote no {raw}, see {log}")
    return raw


def read_nodes(path: Path, end: float | None = None) -> dict:
    """Node voltages of a sweep by bench net; with end, the sweep must reach it from 0 V."""
    try:
        raw = read_raw(Path(path))
        nodes = {name: find_vector(raw, vector, path) for name, vector in NODES.items()}
    except PostError as error:
        raise BenchError(str(error)) from None
    sizes = {vector.size for vector in nodes.values()}
    if len(sizes) != 1:
        raise BenchError(f"vectors of {path} differ in length")
    for name, vector in nodes.items():
        if not np.all(np.isfinite(vector)):
            raise BenchError(f"{NODES[name]} in {path} holds NaN or inf")
    vin = nodes["VIN"]
    if end is not None:
        tolerance = netlist.RANGE_STEP / 2
        if vin.size < 2 or abs(vin[0]) > tolerance or abs(vin[-1] - end) > tolerance:
            first, last = (vin[0], vin[-1]) if vin.size else (math.nan, math.nan)
            raise BenchError(f"the sweep in {path} runs from {first:.4g} V to {last:.4g} V, not from 0 V to {end:g} V")
    for name in TIED_TO_VIN:
        nodes[name] = vin
    nodes["VSS"] = np.zeros_like(vin)
    return nodes


# margins, VDS minus the VDS,sat that the tables give at each sample's bias
def margin(nodes: dict, design, table: gmid.Table, device: str) -> tuple[np.ndarray, np.ndarray]:
    """A device's margin over the sweep, and the samples whose bias lies outside the table.

    Near VIN = 0 the top pairs' sources float above their gates, so those samples are read at the
    table's edge. swept_bounds fails if such a sample lies between the two bounds.
    """
    gate, source, drain = (nodes[net] for net in AMP_DEVICES[device])
    outside = np.zeros(source.size, dtype=bool)
    bias = []
    for values, axis in ((gate - source, table.vgs), (drain - source, table.vds), (source - nodes["VSS"], table.vsb)):
        low, high = float(axis[0]), float(axis[-1])
        outside |= (values < low) | (values > high)
        bias.append(np.clip(values, low, high))
    length = design.groups[device].l
    vdsat = np.array([table.at("vdsat", length, *point) for point in zip(*bias)])
    return drain - source - vdsat, outside


def swept_bounds(nodes: dict, design, table: gmid.Table) -> Bounds:
    vin = nodes["VIN"]
    read = {device: margin(nodes, design, table, device) for device in ("MC", *TOP_DEVICES)}
    found = find_bounds(vin, read["MC"][0], {device: read[device][0] for device in TOP_DEVICES})

    # from the sample below the lower bound to the one above the upper bound
    first = max(int(np.searchsorted(vin, found.vin_min)) - 1, 0)
    last = min(int(np.searchsorted(vin, found.vin_max)) + 1, vin.size)
    for device, (_, outside) in read.items():
        inside = np.flatnonzero(outside[first:last])
        if inside.size:
            at = vin[first + int(inside[0])]
            raise BoundError(f"the bias of {device} at VIN = {at:.4g} V lies outside the gm/ID table, "
                             f"between the bounds {found.vin_min:.4g} V and {found.vin_max:.4g} V")
    return found


# figures
def run(design_path: Path, tables: Path, environ) -> tuple[list[str], list[str]]:
    setting = read_environment(environ)
    design = designs.load(design_path)
    kit = kits.get(design.kit)
    locked_corner(kit, setting)

    predicted = predict.Amp(design, setting.corner, tables).input_range()
    table = gmid.load(design.kit, "nmos", setting.corner, tables)

    raw = simulate(design, setting)
    found = swept_bounds(read_nodes(raw, sweep_end(setting.vdd)), design, table)

    lines = [f"vin_min_err_mv = {(predicted.vin_min - found.vin_min) * 1e3:.4f}",
             f"vin_max_err_mv = {(predicted.vin_max - found.vin_max) * 1e3:.4f}",
             f"vin_min_v = {found.vin_min:.6f}",
             f"vin_max_v = {found.vin_max:.6f}",
             f"vin_min_predicted_v = {predicted.vin_min:.6f}",
             f"vin_max_predicted_v = {predicted.vin_max:.6f}"]
    # ML1 and MU1 sit at one bias with every reference on VIN, so the first of them is nearly a tie
    notes = [f"{found.limiting} leaves saturation first in the sweep, the {predicted.limiting} pair in the prediction"]
    return lines, notes


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise BenchError(f"bad command line: {message}")


def main(argv=None, environ=None) -> int:
    parser = _Parser(prog="range_bench", description="Predicted input range against a sweep of the netlist.")
    parser.add_argument("--design", required=True, help="design file, e.g. designs/sky130.yaml")
    parser.add_argument("--tables", default=str(gmid.DEFAULT_FOLDER), help="folder of the gm/ID tables")
    try:
        args = parser.parse_args(sys.argv[1:] if argv is None else argv)
        lines, notes = run(Path(args.design), Path(args.tables), os.environ if environ is None else environ)
    except (BenchError, BoundError, designs.DesignError, gmid.TableError, kits.KitError) as error:
        reason = " ".join(str(error).split())
        print(f"range_bench: {reason}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"range_bench: {note}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
