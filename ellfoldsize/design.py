"""Design inputs per kit, read from designs/<kit>.yaml."""

from dataclasses import dataclass
from pathlib import Path

import yaml

from ellfoldsize import kits

KITS = ("sky130",)

AMP_PORTS = ("VDD", "VSS", "VIN", "REF1", "REF2", "REF3", "VBN", "VCN", "OUTA", "OUTB")

# gate, source, drain of each device of the three-level amplifier
AMP_DEVICES = {
    "MT": ("VBN", "VSS", "T"),
    "MC": ("VCN", "T", "S0"),
    "MB1": ("VIN", "S0", "SR"),
    "MB2": ("REF2", "S0", "SL"),
    "ML1": ("VIN", "SL", "OUTA"),
    "ML2": ("REF1", "SL", "OUTB"),
    "MU1": ("VIN", "SR", "OUTA"),
    "MU2": ("REF3", "SR", "OUTB"),
}

# each input pair, VIN side first
AMP_PAIRS = {"bottom": ("MB1", "MB2"), "lower": ("ML1", "ML2"), "upper": ("MU1", "MU2")}


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    name: str
    w: float
    l: float
    units: int
    why: str


@dataclass(frozen=True)
class Design:
    path: Path
    kit: str
    supply_v: float
    limits: Path
    nmos: str
    pmos: str
    tail_ua: float
    groups: dict
    bench: dict


def _need(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise DesignError(f"{where}: missing key '{key}'")
    return table[key]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: expected a number, got {value!r}")
    if not value > 0:
        raise DesignError(f"{where}: must be positive, got {value!r}")
    return float(value)


def _read(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design file")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DesignError(f"{path}: not readable as YAML ({error})") from None
    if not isinstance(data, dict):
        raise DesignError(f"{path}: not a mapping")
    return data


def has_amplifier(path) -> bool:
    """Whether the design file draws the lone three-level amplifier beside its block."""
    return "three_level_amp" in _read(path)


def load(path):
    path = Path(path)
    data = _read(path)

    kit = _need(data, "kit", path)
    if kit not in KITS:
        if kit in kits.KITS:
            raise DesignError(f"{path}: no amplifier cell for kit '{kit}' yet; its folding_block section is read "
                              f"by `ellfoldsize model --kit {kit}`")
        raise DesignError(f"{path}: unknown kit '{kit}' (known: {', '.join(KITS)})")
    models = _need(data, "models", path)
    amp = _need(data, "three_level_amp", path)

    groups = {}
    table = _need(amp, "groups", f"{path}: three_level_amp")
    for name in AMP_DEVICES:
        entry = _need(table, name, f"{path}: three_level_amp.groups")
        where = f"{path}: three_level_amp.groups.{name}"
        units = _need(entry, "units", where)
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise DesignError(f"{where}.units: expected a whole number of at least 1, got {units!r}")
        groups[name] = Group(name, _number(_need(entry, "w", where), f"{where}.w"),
                             _number(_need(entry, "l", where), f"{where}.l"), units,
                             str(_need(entry, "why", where)))
    unknown = set(table) - set(AMP_DEVICES)
    if unknown:
        raise DesignError(f"{path}: three_level_amp.groups: unknown devices {sorted(unknown)}")

    for vin_side, ref_side in AMP_PAIRS.values():
        if (groups[vin_side].w, groups[vin_side].l) != (groups[ref_side].w, groups[ref_side].l):
            raise DesignError(f"{path}: {vin_side} and {ref_side} must share one unit size")

    bench = _need(amp, "bench", f"{path}: three_level_amp")
    refs = _need(bench, "refs_v", f"{path}: three_level_amp.bench")
    if not isinstance(refs, list) or len(refs) != 3:
        raise DesignError(f"{path}: three_level_amp.bench.refs_v: expected three voltages")
    refs = [_number(value, f"{path}: three_level_amp.bench.refs_v") for value in refs]
    if not refs[0] < refs[1] < refs[2]:
        raise DesignError(f"{path}: three_level_amp.bench.refs_v must rise")
    sweep = _need(bench, "sweep_v", f"{path}: three_level_amp.bench")
    if not isinstance(sweep, list) or len(sweep) != 2:
        raise DesignError(f"{path}: three_level_amp.bench.sweep_v: expected two voltages")
    sweep = [_number(value, f"{path}: three_level_amp.bench.sweep_v") for value in sweep]
    if not (sweep[0] < refs[0] and refs[2] < sweep[1]):
        raise DesignError(f"{path}: three_level_amp.bench.sweep_v must span the references")
    diode = _need(bench, "vcn_diode", f"{path}: three_level_amp.bench")
    bench = {
        "refs_v": refs,
        "sweep_v": sweep,
        "step_mv": _number(_need(bench, "step_mv", f"{path}: three_level_amp.bench"), "step_mv"),
        "load_ohm": _number(_need(bench, "load_ohm", f"{path}: three_level_amp.bench"), "load_ohm"),
        "vcn_diode": {key: _number(_need(diode, key, "vcn_diode"), f"vcn_diode.{key}") for key in ("w", "l")},
    }

    return Design(
        path=path,
        kit=kit,
        supply_v=_number(_need(data, "supply_v", path), "supply_v"),
        limits=Path(str(_need(data, "limits", path))),
        nmos=str(_need(models, "nmos", f"{path}: models")),
        pmos=str(_need(models, "pmos", f"{path}: models")),
        tail_ua=_number(_need(amp, "tail_ua", f"{path}: three_level_amp"), "tail_ua"),
        groups=groups,
        bench=bench,
    )
