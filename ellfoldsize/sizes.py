"""A folding block's sizes as plain data: currents, taps, architecture and device groups."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ellfoldsize import kits

# the taps of each amplifier (indices from the first tap) by assignment
ASSIGNMENTS = {
    "contiguous": ((0, 1, 2), (3, 4, 5), (6, 7, 8)),
    "spread": ((0, 3, 6), (1, 4, 7), (2, 5, 8)),
}
POLARITIES = ("nmos", "pmos")
# the PMOS amplifiers' own tail and cascode, and the diode of their reference
PMOS_PARTS = ("pmos_tail", "pmos_cascode", "pmos_diode")


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Pair:
    """A pair's width per side and length in um. The ratio scales one side: ML1 of a lower pair and MU2
    of an upper pair."""

    width_um: float
    length_um: float
    ratio: float = 1.0


@dataclass(frozen=True)
class AmpConfig:
    """One amplifier's pairs. A PMOS amplifier takes its tail and cascode from the configuration's
    pmos_tail and pmos_cascode. bulk_to_source, where given, overrides the block's own flag, so that a
    PMOS amplifier can sit in its own n-well beside NMOS amplifiers with their bulk at VSS."""

    bottom: Pair
    lower: Pair
    upper: Pair
    polarity: str = "nmos"
    bulk_to_source: bool | None = None

    def __post_init__(self):
        if self.polarity not in POLARITIES:
            raise ConfigError(f"polarity: unknown '{self.polarity}' (known: {', '.join(POLARITIES)})")
        if self.bulk_to_source is not None and not isinstance(self.bulk_to_source, bool):
            raise ConfigError(f"bulk_to_source: expected true or false, got {self.bulk_to_source!r}")


@dataclass(frozen=True)
class Config:
    """One folding block: currents, taps, architecture and sizes. A wider ML1 pulls the REF1 crossing
    down, and a wider MU2 pulls the REF3 crossing up."""

    kit: str
    tail_ua: float
    bias_ua: float
    step_mv: float
    top_tap_v: float
    tail: Pair
    cascode: Pair
    diode: Pair
    amps: tuple
    assignment: str = "contiguous"
    bulk_to_source: bool = False
    end_pairs: bool = False
    end_pair_ua: float = 0.0
    pmos_tail: Pair | None = None
    pmos_cascode: Pair | None = None
    pmos_diode: Pair | None = None
    # a source follower that lifts the reference cascode's drain above VBN, and its current
    shift: Pair | None = None
    shift_ua: float = 0.0

    def __post_init__(self):
        if self.shift is not None and not self.shift_ua > 0:
            raise ConfigError(f"shift_ua: a level shift needs a positive current, got {self.shift_ua!r}")
        if self.has_pmos:
            missing = [name for name in PMOS_PARTS if getattr(self, name) is None]
            if missing:
                raise ConfigError(f"{', '.join(missing)}: a PMOS amplifier needs the PMOS tail, cascode and diode")

    @property
    def has_pmos(self) -> bool:
        return any(amp.polarity == "pmos" for amp in self.amps)

    @property
    def taps_v(self) -> tuple:
        return tuple(round(self.top_tap_v - (8 - index) * self.step_mv / 1000, 6) for index in range(9))


def _pair(data, where) -> Pair:
    if not isinstance(data, dict):
        raise ConfigError(f"{where}: expected a mapping with width_um and length_um")
    try:
        values = {key: data[key] for key in ("width_um", "length_um")}
    except KeyError as error:
        raise ConfigError(f"{where}: missing key {error}") from None
    values["ratio"] = data.get("ratio", 1.0)
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ConfigError(f"{where}.{key}: expected a positive number, got {value!r}")
    return Pair(float(values["width_um"]), float(values["length_um"]), float(values["ratio"]))


def config_from(data: dict, kit: str, where="folding_block") -> Config:
    """A configuration from the folding_block mapping of a design file."""
    if not isinstance(data, dict):
        raise ConfigError(f"{where}: not a mapping")
    numbers = {}
    for key in ("tail_ua", "bias_ua", "step_mv", "top_tap_v"):
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ConfigError(f"{where}.{key}: expected a positive number, got {value!r}")
        numbers[key] = float(value)
    amps = data.get("amplifiers")
    if not isinstance(amps, list) or len(amps) != 3:
        raise ConfigError(f"{where}.amplifiers: expected three amplifiers")
    amp_configs = tuple(_amp(amp, f"{where}.amplifiers[{index}]") for index, amp in enumerate(amps))
    assignment = data.get("assignment", "contiguous")
    if assignment not in ASSIGNMENTS:
        raise ConfigError(f"{where}.assignment: unknown '{assignment}'")
    flags = {}
    for key in ("bulk_to_source", "end_pairs"):
        value = data.get(key, False)
        if not isinstance(value, bool):
            raise ConfigError(f"{where}.{key}: expected true or false, got {value!r}")
        flags[key] = value
    pmos = {name: _pair(data[name], f"{where}.{name}") for name in PMOS_PARTS if data.get(name) is not None}
    if data.get("shift") is not None:
        current = data.get("shift_ua")
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not current > 0:
            raise ConfigError(f"{where}.shift_ua: expected a positive number, got {current!r}")
        pmos["shift"] = _pair(data["shift"], f"{where}.shift")
        pmos["shift_ua"] = float(current)
    try:
        return Config(kit=kit, **numbers, tail=_pair(data.get("tail"), f"{where}.tail"),
                      cascode=_pair(data.get("cascode"), f"{where}.cascode"),
                      diode=_pair(data.get("diode"), f"{where}.diode"), amps=amp_configs, assignment=assignment,
                      end_pair_ua=float(data.get("end_pair_ua", 0.0)), **flags, **pmos)
    except ConfigError as error:
        raise ConfigError(f"{where}.{error}") from None


def _amp(data, where) -> AmpConfig:
    pairs = {part: _pair(data.get(part) if isinstance(data, dict) else None, f"{where}.{part}")
             for part in ("bottom", "lower", "upper")}
    try:
        return AmpConfig(**pairs, polarity=data.get("polarity", "nmos"), bulk_to_source=data.get("bulk_to_source"))
    except ConfigError as error:
        raise ConfigError(f"{where}.{error}") from None


def load_config(path: Path) -> Config:
    import yaml

    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: no such design file")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise ConfigError(f"{path}: not readable as YAML ({error})") from None
    if not isinstance(data, dict) or "kit" not in data:
        raise ConfigError(f"{path}: no kit named")
    kits.get(data["kit"])
    if "folding_block" not in data:
        raise ConfigError(f"{path}: no folding_block section; write one with `ellfoldsize size --kit {data['kit']}`")
    return config_from(data["folding_block"], data["kit"], f"{path}: folding_block")
