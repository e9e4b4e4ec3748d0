"""Input range of the three-level amplifier, or of the folding block, from a common-mode sweep, where a
device leaves saturation."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ellfoldsize.benches.dc_post import PostError, find_vector, read_raw
from ellfoldsize.crossings import as_vector
from ellfoldsize.design import AMP_DEVICES

# devices whose drain is an output, watched for the upper bound
TOP_DEVICES = ("ML1", "ML2", "MU1", "MU2")


class BoundError(ValueError):
    pass


@dataclass(frozen=True)
class Bounds:
    vin_min: float
    vin_max: float
    limiting: str
    lower_limiting: str = "MC"


def _vector(values, name) -> np.ndarray:
    try:
        return as_vector(values, name)
    except ValueError as error:
        raise BoundError(str(error)) from None


def _crossing(vin, margin, index) -> float:
    """Straight-line zero of the margin between samples index and index + 1."""
    low, high = margin[index], margin[index + 1]
    return float(vin[index] - low * (vin[index + 1] - vin[index]) / (high - low))


def _margins(vin, margins: dict, kind: str) -> dict:
    if not margins:
        raise BoundError(f"no {kind} to watch")
    found = {}
    for name, values in margins.items():
        margin = _vector(values, f"{name} margin")
        if margin.size != vin.size:
            raise BoundError(f"{name} margin has {margin.size} samples and VIN {vin.size}")
        found[name] = margin
    return found


def find_bounds(vin, tail_margin, top_margins: dict) -> Bounds:
    """Lower bound where the tail cascode enters saturation, upper bound where the first top device leaves it.

    A margin is VDS minus VDS,sat. A sweep that starts inside the range, or ends before a bound,
    fails, because the end of a sweep is no bound.
    """
    return block_bounds(vin, {"MC": tail_margin}, top_margins)


def block_bounds(vin, tail_margins: dict, top_margins: dict) -> Bounds:
    """Bounds of several amplifiers on one input: the last tail cascode to enter saturation sets the
    lower bound, and the first top device to leave it above that sets the upper bound."""
    return _bounds(vin, tail_margins, top_margins, "tail cascode", "top device")


def pmos_bounds(vin, tail_margins: dict, top_margins: dict) -> Bounds:
    """Bounds of PMOS amplifiers on one input, the NMOS ones' mirror image: as VIN rises, the last top
    device to enter saturation sets the lower bound, and the first tail cascode to leave it above that
    sets the upper bound."""
    return _bounds(vin, top_margins, tail_margins, "top device", "tail cascode")


def _bounds(vin, entering: dict, leaving: dict, entering_kind: str, leaving_kind: str) -> Bounds:
    """The last of entering to enter saturation sets the lower bound, and the first of leaving to leave
    it above that sets the upper bound; limiting names the one of leaving, lower_limiting the one of
    entering."""
    vin = _vector(vin, "VIN")
    if vin.size < 2:
        raise BoundError(f"a sweep needs at least two samples, got {vin.size}")
    if not np.all(np.diff(vin) > 0):
        raise BoundError("VIN is not strictly increasing")
    tails = _margins(vin, entering, entering_kind)
    tops = _margins(vin, leaving, leaving_kind)

    # lower bound
    starts = {}
    for name, tail in tails.items():
        if tail[0] >= 0:
            raise BoundError(f"{name} is already saturated at the start of the sweep ({vin[0]:.4g} V)")
        rising = np.flatnonzero((tail[:-1] < 0) & (tail[1:] >= 0))
        if rising.size == 0:
            raise BoundError(f"no lower bound: {name} stays out of saturation up to {vin[-1]:.4g} V")
        starts[name] = int(rising[0])
    lower_limiting = max(starts, key=lambda name: _crossing(vin, tails[name], starts[name]))
    start = starts[lower_limiting]
    lower = _crossing(vin, tails[lower_limiting], start)

    # upper bound: the first to leave saturation above the lower bound
    found = {}
    for name, margin in tops.items():
        if margin[start + 1] < 0:
            raise BoundError(f"{name} is out of saturation at the lower bound ({lower:.4g} V)")
        falling = np.flatnonzero((margin[start + 1:-1] >= 0) & (margin[start + 2:] < 0))
        if falling.size:
            found[name] = _crossing(vin, margin, start + 1 + int(falling[0]))
    if not found:
        raise BoundError(f"no upper bound: every {leaving_kind} stays saturated up to {vin[-1]:.4g} V")
    limiting = min(found, key=found.get)
    return Bounds(vin_min=lower, vin_max=found[limiting], limiting=limiting, lower_limiting=lower_limiting)


def intersection(groups: dict) -> Bounds:
    """The range that every group of amplifiers keeps: the highest lower bound and the lowest upper
    bound, each named by its device. It is empty (vin_min above vin_max) where no input keeps them all."""
    if not groups:
        raise BoundError("no amplifiers to bound")
    lower = max(groups, key=lambda name: groups[name].vin_min)
    upper = min(groups, key=lambda name: groups[name].vin_max)
    return Bounds(vin_min=groups[lower].vin_min, vin_max=groups[upper].vin_max, limiting=groups[upper].limiting,
                  lower_limiting=groups[lower].lower_limiting)


# the amp_range sweep
def node(name: str) -> str:
    """Vector of an amplifier node in the amp_range testbench, where OUTA and OUTB are top-level nets."""
    return f"v({name.lower()})" if name in ("OUTA", "OUTB") else f"v(xdut.{name.lower()})"


def vdsat_vector(unit: str, model: str) -> str:
    return f"@m.xdut.x{unit.lower()}.m{model}[vdsat]"


def read_sweep(path: Path, model: str) -> tuple[np.ndarray, np.ndarray, dict]:
    """VIN, the tail cascode's margin and each top device's margin from an amp_range raw file."""
    try:
        raw = read_raw(Path(path))

        def vector(name):
            return find_vector(raw, name, path)

        vin = vector("v(vin)")
        gate, source, drain = AMP_DEVICES["MC"]
        tail = vector(node(drain)) - vector(node(source)) - vector(vdsat_vector("MC_1", model))
        tops = {}
        for device in TOP_DEVICES:
            gate, source, drain = AMP_DEVICES[device]
            tops[device] = vector(node(drain)) - vector(node(source)) - vector(vdsat_vector(f"{device}_1", model))
    except PostError as error:
        raise BoundError(str(error)) from None
    return vin, tail, tops
