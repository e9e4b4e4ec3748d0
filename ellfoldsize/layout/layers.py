"""GDS layer maps and front-end layer derivations for each kit."""

from dataclasses import dataclass
from typing import Callable, Mapping


class UnknownKit(ValueError):
    pass


@dataclass(frozen=True)
class DeviceLayers:
    """Region names that the MOS extractor needs for one device class."""

    device_class: str
    gate: str
    source_drain: str
    poly: str


@dataclass(frozen=True)
class Kit:
    name: str
    layers: Mapping[str, tuple[int, int]]
    # Text layers whose labels name the net of a conductor
    labels: Mapping[str, tuple[tuple[int, int], ...]]
    # Adds the derived regions to the raw regions by name
    derive: Callable[[dict], None]
    devices: tuple[DeviceLayers, ...]
    # Conductors joined by a cut, bottom up
    stack: tuple[tuple[str, str, str], ...]
    substrate_tap: str
    # Guard ring contacts as (cut, conductor below it), bottom up, then the ring metal
    ring_cuts: tuple[tuple[str, str], ...]
    ring_metal: str


# SKY130

def _sky130_derive(regions):
    diff, poly, nwell = regions["diff"], regions["poly"], regions["nwell"]
    ndiff = diff - nwell
    pdiff = diff & nwell
    regions["ngate"] = ndiff & poly
    regions["nsd"] = ndiff - poly
    regions["pgate"] = pdiff & poly
    regions["psd"] = pdiff - poly
    regions["subtap"] = (regions["tap"] & regions["psdm"]) - nwell


SKY130 = Kit(
    name="sky130",
    layers={
        "nwell": (64, 20),
        "diff": (65, 20),
        "tap": (65, 44),
        "poly": (66, 20),
        "licon": (66, 44),
        "li1": (67, 20),
        "mcon": (67, 44),
        "met1": (68, 20),
        "via": (68, 44),
        "met2": (69, 20),
        "via2": (69, 44),
        "met3": (70, 20),
        "nsdm": (93, 44),
        "psdm": (94, 20),
    },
    # Magic writes labels on the label purpose (x/5); other tools put the text
    # on the drawing layer, so both are read.
    labels={
        "poly": ((66, 5), (66, 20)),
        "li1": ((67, 5), (67, 20)),
        "met1": ((68, 5), (68, 20)),
        "met2": ((69, 5), (69, 20)),
        "met3": ((70, 5), (70, 20)),
    },
    derive=_sky130_derive,
    devices=(
        DeviceLayers("NMOS", "ngate", "nsd", "poly"),
        DeviceLayers("PMOS", "pgate", "psd", "poly"),
    ),
    stack=(
        ("nsd", "licon", "li1"),
        ("psd", "licon", "li1"),
        ("tap", "licon", "li1"),
        ("poly", "licon", "li1"),
        ("li1", "mcon", "met1"),
        ("met1", "via", "met2"),
        ("met2", "via2", "met3"),
    ),
    substrate_tap="subtap",
    ring_cuts=(("licon", "tap"), ("mcon", "li1")),
    ring_metal="met1",
)


KITS = {kit.name: kit for kit in (SKY130,)}


def kit_by_name(name):
    try:
        return KITS[name]
    except (KeyError, TypeError):
        known = ", ".join(sorted(KITS))
        raise UnknownKit(f"unknown kit {name!r} (known: {known})") from None
