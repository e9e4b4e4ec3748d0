"""Well junctions from the kits' own diode models: the capacitance of a well per um2 and per um of its
outline against its reverse bias, at each locked corner."""

from __future__ import annotations

import re
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ellfoldsize import kits
from ellfoldsize.benches.dc_post import PostError, find_vector, read_raw
from ellfoldsize.templating import environment

# A pair with its bulk on its source puts one of these on the source node: the n-well of a PMOS pair
# against the substrate, or the isolated p-well of an NMOS pair against its deep n-well (SKY130) or
# isolation box (SG13G2).
KINDS = ("nwell", "isolated")
FORMAT = 1
# wells drawn for the fit, width and length in um: two squares and a long strip separate the area,
# the outline and any fixed part of the capacitance
SHAPES = ((10.0, 10.0), (20.0, 20.0), (5.0, 80.0))
FREQUENCY_HZ = 1e3


class WellError(ValueError):
    pass


def _sky130_mults(kit: kits.Kit, process: str) -> dict:
    """The ps2nw junction multipliers of a process corner, read from the kit's own corner file, because
    the combined library that we load does not define them."""
    path = kit.kit_root() / "libs.tech" / "ngspice" / "corners" / process / "nonfet.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise WellError(f"{path} can't be read: {error}") from None
    found = {}
    for part in ("ajunction", "pjunction"):
        name = f"sky130_fd_pr__model__parasitic__diode_ps2nw__{part}_mult"
        match = re.search(rf"{name}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise WellError(f"{path} does not set {name}")
        found[name] = float(match.group(1))
    return found


def instances(kit: kits.Kit, corner: kits.Corner) -> tuple[list, list]:
    """The deck's set-up lines and one instance line per kind and shape. The node of each instance is
    the well's own terminal, and its source drives it at the reverse bias, so both kinds sweep the same
    positive voltage: an n-well above the substrate, an isolated p-well below its deep n-well."""
    root = kit.kit_root()
    lines = []
    if kit.name == "sky130":
        lines.append(kit.library(corner.process))
        lines.append(f".include {root}/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice")
        lines += [f".param {name}={value:g}" for name, value in _sky130_mults(kit, corner.process).items()]
    else:
        # the kit holds one typical diode corner only
        lines.append(f".lib {root}/libs.tech/ngspice/models/cornerDIO.lib dio_tt")

    devices = []
    for kind in KINDS:
        for number, (width, length) in enumerate(SHAPES, start=1):
            node = f"{kind}{number}"
            if kit.name == "sky130" and kind == "nwell":
                text = f"D{node} 0 {node} sky130_fd_pr__model__parasitic__diode_ps2nw area={width * length:g} pj={2 * (width + length):g}"
            elif kit.name == "sky130":
                text = f"X{node} {node} 0 sky130_fd_pr__model__parasitic__diode_pw2dn area={width * length:g} perim={2 * (width + length):g}"
            elif kind == "nwell":
                text = f"X{node} {node} 0 ddnwpsub w={width:g}u l={length:g}u"
            else:
                text = f"X{node} {node} 0 dpwdnw w={width:g}u l={length:g}u"
            devices.append({"kind": kind, "number": number, "node": node, "line": text,
                            "sign": 1 if kind == "nwell" else -1})
    return lines, devices


def biases(kit: kits.Kit) -> np.ndarray:
    count = int(round(kit.vsb_max / kit.vsb_step)) + 1
    return np.round(np.arange(count) * kit.vsb_step, 9)


def render(kit: kits.Kit, corner: kits.Corner) -> str:
    setup, devices = instances(kit, corner)
    return environment().get_template("wells_sweep.sp.j2").render(
        kit=kit.name, corner=corner, setup=setup, devices=devices, biases=list(biases(kit)), frequency=FREQUENCY_HZ)


def table_path(folder: Path, kit: str, corner: str) -> Path:
    return Path(folder) / kit / f"wells_{corner}.npz"


def read(raw_path: Path, kit: kits.Kit) -> dict:
    """Capacitance of each kind and shape against bias, in F, from the sweep's raw file."""
    try:
        raw = read_raw(raw_path)
        bias = find_vector(raw, "bias", raw_path).real
        values = {(kind, number): find_vector(raw, f"c_{kind}{number}", raw_path).real
                  for kind in KINDS for number in range(1, len(SHAPES) + 1)}
    except PostError as error:
        raise WellError(str(error)) from None
    expected = biases(kit)
    if bias.size != expected.size or np.max(np.abs(bias - expected)) > 1e-6:
        raise WellError(f"{raw_path}: biases differ from the table grid")
    for key, value in values.items():
        if not np.all(np.isfinite(value)) or np.any(value <= 0):
            raise WellError(f"{raw_path}: the capacitance of {key[0]} shape {key[1]} is not a positive number")
    return values


def fit(values: dict) -> dict:
    """Per-area, per-outline and fixed parts of each kind's capacitance, solved from the three shapes."""
    design = np.array([[width * length, 2 * (width + length), 1.0] for width, length in SHAPES])
    parts = {}
    for kind in KINDS:
        measured = np.stack([values[(kind, number)] for number in range(1, len(SHAPES) + 1)])
        area, outline, fixed = np.linalg.solve(design, measured)
        parts[kind] = {"area": area, "outline": outline, "fixed": fixed}
    return parts


def build_one(kit: kits.Kit, corner: kits.Corner, folder: Path) -> tuple[Path, float]:
    start = time.monotonic()
    work = Path(folder) / "work" / f"{kit.name}_wells_{corner.name}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    deck = work / "wells.sp"
    deck.write_text(render(kit, corner))
    status = kit.run_ngspice(deck, work / "wells.log")
    raw = work / "wells.raw"
    if status != 0 or not raw.is_file():
        raise WellError(f"ngspice failed on {deck} (exit {status}), see {work / 'wells.log'}")
    parts = fit(read(raw, kit))
    path = table_path(folder, kit.name, corner.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {f"{kind}_{part}": values for kind, found in parts.items() for part, values in found.items()}
    np.savez_compressed(path, format=FORMAT, kit=kit.name, corner=corner.name, temp=corner.temp, bias=biases(kit),
                        **arrays)
    shutil.rmtree(work)
    return path, time.monotonic() - start


@dataclass(frozen=True)
class Wells:
    """Lookup of one kit's well junctions at one corner."""

    path: Path
    bias: np.ndarray
    parts: dict

    def capacitance(self, kind: str, area_um2: float, outline_um: float, reverse_v) -> np.ndarray:
        """Capacitance in F of a well of an area and an outline at a reverse bias, held to the grid's ends."""
        if kind not in KINDS:
            raise WellError(f"unknown well '{kind}' (known: {', '.join(KINDS)})")
        reverse = np.asarray(reverse_v, float)
        if not np.all(np.isfinite(reverse)):
            raise WellError("a reverse bias handed to the well table is not a number")
        part = self.parts[kind]
        value = (area_um2 * np.interp(reverse, self.bias, part["area"])
                 + outline_um * np.interp(reverse, self.bias, part["outline"])
                 + np.interp(reverse, self.bias, part["fixed"]))
        if np.any(value <= 0):
            raise WellError(f"{self.path}: the {kind} well of {area_um2:g} um2 comes out at {np.min(value):.3g} F")
        return value


def load(kit: str, corner: str, folder: Path) -> Wells:
    kits.get(kit)
    path = table_path(folder, kit, corner)
    if not path.is_file():
        raise WellError(f"well table {path} not found; build the tables with `make tables`")
    try:
        with np.load(path) as stored:
            contents = {key: stored[key] for key in stored.files}
    except Exception as error:
        raise WellError(f"well table {path} can't be read: {error}") from None
    wanted = {"format", "kit", "corner", "bias"} | {f"{kind}_{part}" for kind in KINDS for part in ("area", "outline", "fixed")}
    missing = wanted - set(contents)
    if missing:
        raise WellError(f"well table {path} lacks {', '.join(sorted(missing))}")
    if int(contents["format"]) != FORMAT:
        raise WellError(f"well table {path} has format {int(contents['format'])}, expected {FORMAT}")
    if (str(contents["kit"]), str(contents["corner"])) != (kit, corner):
        raise WellError(f"{path} holds {contents['kit']} at {contents['corner']}")
    parts = {kind: {part: np.asarray(contents[f"{kind}_{part}"], float) for part in ("area", "outline", "fixed")}
             for kind in KINDS}
    return Wells(path=path, bias=np.asarray(contents["bias"], float), parts=parts)
