"""Runs the amplifier's common-mode sweep at one corner and finds its input range."""

from __future__ import annotations

from pathlib import Path

from ellfoldsize import kits, netlist
from ellfoldsize.benches.range_bounds import Bounds, BoundError, find_bounds, read_sweep


def simulate(design, corner_name: str, folder: Path) -> Path:
    """Renders the cell and the sweep into folder, runs ngspice there and returns the raw file."""
    kit = kits.get(design.kit)
    corner = kits.corner(kit, corner_name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = netlist.render_amp(design, folder)
    deck = netlist.render_amp_range(design, corner, cell, folder)
    raw = folder / "amp_range.raw"
    raw.unlink(missing_ok=True)
    status = kit.run_ngspice(deck, deck.with_suffix(".log"))
    if status != 0 or not raw.is_file():
        raise BoundError(f"ngspice failed on {deck} (exit {status}), see {deck.stem}.log")
    return raw


def bounds(design, corner_name: str, folder: Path) -> Bounds:
    return find_bounds(*read_sweep(simulate(design, corner_name, folder), design.nmos))
