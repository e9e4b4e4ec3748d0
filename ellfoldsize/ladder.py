"""Resistance of one ladder unit at a corner's passives, from the kit's own resistor model."""

from __future__ import annotations

import functools
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ellfoldsize import kits

# the voltage across the unit in the run; the poly models carry no voltage coefficient
TEST_V = 0.1


class LadderError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    """A unit resistor of the ladder and how many of them make one step between taps."""

    model: str
    length_um: float
    per_step: int
    # the model's own default width where None
    width_um: float | None = None

    def __post_init__(self):
        if not self.model or not isinstance(self.model, str):
            raise LadderError(f"a ladder unit needs a resistor model, got {self.model!r}")
        if not self.length_um > 0:
            raise LadderError(f"ladder unit length {self.length_um} um must be positive")
        if isinstance(self.per_step, bool) or not isinstance(self.per_step, int) or self.per_step < 1:
            raise LadderError(f"units per step must be a whole number of at least 1, got {self.per_step!r}")
        width = self.width_um
        if width is not None and (isinstance(width, bool) or not isinstance(width, (int, float)) or not width > 0):
            raise LadderError(f"ladder unit width {width!r} um must be a positive number")

    def parameters(self, suffix: str) -> str:
        """The instance parameters in the kit's length unit."""
        width = "" if self.width_um is None else f" w={self.width_um:g}{suffix}"
        return f"l={self.length_um:g}{suffix}{width}"


def deck(kit: kits.Kit, corner: kits.Corner, unit: Unit) -> str:
    return "\n".join([
        f"* one {unit.model} unit of {unit.parameters(' um')} at {corner.name}",
        kit.corner_library(corner),
        f".temp {corner.temp:g}",
        f"VR top 0 {TEST_V:g}",
        f"XR top 0 0 {unit.model} {unit.parameters(kit.length_suffix)}",
        ".control", "op", "print -i(vr)", ".endc", ".end", ""])


@functools.lru_cache(maxsize=None)
def unit_ohm(kit_name: str, corner_name: str, unit: Unit) -> float:
    """One ngspice operating point of the unit, once per process for each corner."""
    kit = kits.get(kit_name)
    corner = kits.corner(kit, corner_name)
    with tempfile.TemporaryDirectory(prefix="ladder_") as folder:
        path = Path(folder) / "unit.sp"
        path.write_text(deck(kit, corner, unit))
        status = kit.run_ngspice(path, path.with_suffix(".log"))
        output = path.with_suffix(".log").read_text()
    match = re.search(r"^-i\(vr\) = (\S+)$", output, re.M)
    if status != 0 or not match:
        raise LadderError(f"ngspice gave no current for {unit.model} at {corner_name} (exit {status}): "
                          f"{output.strip().splitlines()[-1] if output.strip() else 'no output'}")
    current = float(match.group(1))
    if not current > 0:
        raise LadderError(f"{unit.model} at {corner_name} draws {current} A at {TEST_V} V")
    return TEST_V / current


def step_ohm(kit_name: str, corner_name: str, unit: Unit) -> float:
    return unit.per_step * unit_ohm(kit_name, corner_name, unit)
