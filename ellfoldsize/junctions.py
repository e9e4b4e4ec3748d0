"""Source and drain junctions of one unit device, and the well under a row of units, as our layouts draw them."""

from __future__ import annotations

import math
from dataclasses import dataclass


class JunctionError(ValueError):
    pass


@dataclass(frozen=True)
class Rules:
    # diffusion beyond the gate on each side of a one-finger unit, contacts included
    extension_um: float
    # space between the diffusions of two neighbouring units in a row
    spacing_um: float
    # well enclosure of the diffusion
    well_enclosure_um: float
    # instance units of areas and perimeters in a netlist
    area_suffix: str
    length_suffix: str
    # outline of an isolated p-well's junction beyond the n-well enclosure
    isolation_margin_um: float = 0.0
    # the widest finger a unit is drawn with, and the diffusion strip between two fingers
    max_finger_um: float | None = None
    inner_um: float = 0.0


RULES = {
    # Magic's device generator (sky130A.tcl ruleset): diff_extension 0.29 um, which exceeds gate_to_diffcont
    # 0.145 um, so the diffusion ends 0.29 um past the gate; units 0.42 um apart (layout.magic), n-well
    # around diffusion by sub_surround 0.18 um. The kit's models set scale=1u, so areas go in um2.
    "sky130": Rules(extension_um=0.29, spacing_um=0.42, well_enclosure_um=0.18, area_suffix="", length_suffix=""),
    # SG13_dev nmos and pmos PCells: GatPoly to Cont 0.11 um (Cnt.f), Cont 0.16 um (Cnt.a), Activ around
    # Cont 0.07 um (Cnt.c); the model's own default z1 is the same 0.34 um. Activ spacing 0.21 um (Act.b),
    # NWell around P+ Activ 0.31 um (NW.c). The models take metres.
    # The isolation box's diode model (dpwdnw) takes the box's outline and counts the p-well 1.05 um
    # inside each of its edges.
    # The kit's PSP models go wrong for a finger wider than about 15 um (a 40/1 um pfet in one finger passed
    # 3.4 uA where four fingers passed 41 uA at tt), so a wider unit is drawn with fingers of at most 10 um,
    # the width of the gm/ID tables. Between two fingers lies a strip of two gate-to-contact spaces and a
    # contact, 0.38 um, the model's own default z2.
    "sg13g2": Rules(extension_um=0.34, spacing_um=0.21, well_enclosure_um=0.31, area_suffix="p", length_suffix="u",
                    isolation_margin_um=1.05, max_finger_um=10.0, inner_um=0.38),
}


@dataclass(frozen=True)
class Junctions:
    """Areas in um2 and perimeters in um. A perimeter counts the edge under the gate too, as BSIM4 and PSP
    take it by default."""

    source_area: float
    drain_area: float
    source_perimeter: float
    drain_perimeter: float

    fingers: int = 1

    def parameters(self, kit: str) -> str:
        """The instance parameters AS, AD, PS and PD in the kit's units, after ng where the unit has fingers."""
        rules = rules_of(kit)
        fingers = f"ng={self.fingers} " if self.fingers > 1 else ""
        return (f"{fingers}AS={self.source_area:.6g}{rules.area_suffix} AD={self.drain_area:.6g}{rules.area_suffix} "
                f"PS={self.source_perimeter:.6g}{rules.length_suffix} PD={self.drain_perimeter:.6g}{rules.length_suffix}")


def rules_of(kit: str) -> Rules:
    if kit not in RULES:
        raise JunctionError(f"no junction rules for kit '{kit}' (known: {', '.join(RULES)})")
    return RULES[kit]


def _positive(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise JunctionError(f"{label} must be a positive number, got {value!r}")
    return float(value)


def fingers(kit: str, width_um: float) -> int:
    """The fingers a unit of this width is drawn with on the kit."""
    rules = rules_of(kit)
    width = _positive(width_um, "unit width")
    if rules.max_finger_um is None:
        return 1
    return max(1, math.ceil(round(width / rules.max_finger_um, 9)))


def unit(kit: str, width_um: float) -> Junctions:
    """A unit: each side a diffusion strip of the gate's width, no diffusion shared with a neighbour,
    because every unit is a cell of its own in our layouts. A unit of several fingers has its outer strips
    on the source and shares the inner ones, alternately drain and source, as the kit's PCell draws it."""
    rules = rules_of(kit)
    width = _positive(width_um, "unit width")
    count = fingers(kit, width)
    if count == 1:
        area = round(width * rules.extension_um, 6)
        perimeter = round(2 * (width + rules.extension_um), 6)
        return Junctions(area, area, perimeter, perimeter)
    finger = width / count
    outer, inner = rules.extension_um, rules.inner_um
    # strips: two outer ones and count - 1 inner ones; the drain takes every second inner strip
    drains = count // 2
    sources_inner = count - 1 - drains
    if count % 2:
        # an odd count puts an outer strip on each terminal
        drains, sources_inner = (count - 1) // 2, (count - 1) // 2
        source_area = finger * (outer + sources_inner * inner)
        drain_area = finger * (outer + drains * inner)
        source_perimeter = 2 * (finger * (sources_inner + 1) + outer + sources_inner * inner)
        drain_perimeter = 2 * (finger * (drains + 1) + outer + drains * inner)
    else:
        source_area = finger * (2 * outer + sources_inner * inner)
        drain_area = finger * drains * inner
        source_perimeter = 2 * (finger * (sources_inner + 2) + 2 * outer + sources_inner * inner)
        drain_perimeter = 2 * drains * (finger + inner)
    return Junctions(round(source_area, 6), round(drain_area, 6), round(source_perimeter, 6),
                     round(drain_perimeter, 6), count)


@dataclass(frozen=True)
class Well:
    area_um2: float
    perimeter_um: float


WELL_KINDS = ("nwell", "isolated")


def well(kit: str, units: int, width_um: float, length_um: float, kind: str = "nwell") -> Well:
    """The well under one row of units: their diffusions side by side, enclosed on every side. An isolated
    p-well is given by the outline its diode model takes."""
    rules = rules_of(kit)
    if kind not in WELL_KINDS:
        raise JunctionError(f"unknown well '{kind}' (known: {', '.join(WELL_KINDS)})")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise JunctionError(f"a row needs a whole number of units, got {units!r}")
    width = _positive(width_um, "unit width")
    length = _positive(length_um, "unit length")
    row = units * (length + 2 * rules.extension_um) + (units - 1) * rules.spacing_um
    margin = rules.well_enclosure_um + (rules.isolation_margin_um if kind == "isolated" else 0.0)
    across = width + 2 * margin
    along = row + 2 * margin
    return Well(area_um2=round(across * along, 6), perimeter_um=round(2 * (across + along), 6))
