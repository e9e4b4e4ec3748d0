"""gm/ID tables: ngspice sweeps of each kit's devices at the locked corners, and lookups into them."""

from __future__ import annotations

import math
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, curve_fit

from ellfoldsize import kits, wells
from ellfoldsize.benches.dc_post import PostError, find_vector, read_raw
from ellfoldsize.templating import environment

DEVICES = ("nmos", "pmos")
# Capacitances of a unit drawn as our layouts draw it, with its junction areas. The intrinsic ones form
# the gate, drain and source rows of the matrix against the gate, drain and source (bulk the reference),
# each stored as -dQx/dVy off the diagonal and dQx/dVx on it; cgso and cgdo are the overlaps, cjs and cjd
# the source and drain junctions.
INTRINSIC = ("cgs", "cgd", "cgb", "cdg", "cdd", "cds", "csg", "csd", "css")
CAPACITANCES = INTRINSIC + ("cgso", "cgdo", "cjs", "cjd")
VARIABLES = ("id", "gm", "gds", "gmb", "vth", "vdsat") + CAPACITANCES
# values that scale with width, stored per um
PER_WIDTH = ("id", "gm", "gds", "gmb") + CAPACITANCES
FORMAT = 3
DEFAULT_FOLDER = Path("build/tables")


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Grid:
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    lengths_um: tuple
    width_um: float
    # the two sweeps of VDS that make up vds: the fine one near zero and the coarse one
    vds_fine: np.ndarray
    vds_coarse: np.ndarray


def _steps(maximum, step):
    count = int(round(maximum / step)) + 1
    return np.round(np.arange(count) * step, 9)


def grid(kit: kits.Kit) -> Grid:
    fine = _steps(kit.vds_fine_max, kit.vds_fine_step)
    coarse = _steps(kit.max_vgs, kit.vds_step)
    return Grid(
        vgs=_steps(kit.max_vgs, kit.vgs_step),
        vds=np.concatenate([fine, coarse[coarse > fine[-1] + 1e-9]]),
        vsb=_steps(kit.vsb_max, kit.vsb_step),
        lengths_um=tuple(kit.lengths_um),
        width_um=kit.width_um,
        vds_fine=fine,
        vds_coarse=coarse,
    )


# sweep deck
def render_sweep(kit: kits.Kit, device: str, corner: kits.Corner) -> str:
    sweep = grid(kit)
    return environment().get_template("gmid_sweep.sp.j2").render(
        kit=kit.name, model=kit.model(device), corner=corner, library=kit.library(corner.process),
        lengths=sweep.lengths_um, width=sweep.width_um, suffix=kit.length_suffix,
        op_names=[kit.op_names[name] for name in VARIABLES], prefix=kit.inner_prefix,
        inner=kit.inner(device), vsb_values=list(sweep.vsb), sign=1 if device == "nmos" else -1,
        max_vgs=kit.max_vgs, vgs_step=kit.vgs_step, vds_step=kit.vds_step,
        vds_fine_max=kit.vds_fine_max, vds_fine_step=kit.vds_fine_step)


def _trace(raw, name, path):
    try:
        return find_vector(raw, name, path)
    except PostError as error:
        raise TableError(str(error)) from None


def _read_part(path: Path, kit: kits.Kit, device: str, vgs: np.ndarray, vds: np.ndarray) -> dict:
    """One raw file of the sweep as arrays of shape (length, vds, vgs)."""
    try:
        raw = read_raw(path)
    except PostError as error:
        raise TableError(str(error)) from None

    # VG is the inner sweep, VD the outer one
    gate = np.abs(_trace(raw, "v(g)", path))
    drain = np.abs(_trace(raw, "v(d)", path))
    if gate.size != vgs.size * vds.size:
        raise TableError(f"{path}: {gate.size} points, expected {vgs.size * vds.size}")
    if (np.max(np.abs(gate - np.tile(vgs, vds.size))) > 1e-6
            or np.max(np.abs(drain - np.repeat(vds, vgs.size))) > 1e-6):
        raise TableError(f"{path}: sweep points differ from the table grid")

    lengths = len(kit.lengths_um)
    data = {name: np.empty((lengths, vds.size, vgs.size)) for name in VARIABLES}
    for number in range(lengths):
        for name in VARIABLES:
            vector = f"@{kit.inner_prefix}.x{number + 1}.{kit.inner(device)}[{kit.op_names[name]}]"
            values = _trace(raw, vector, path).reshape(vds.size, vgs.size)
            if not np.all(np.isfinite(values)):
                raise TableError(f"{path}: {vector} holds NaN or inf")
            data[name][number] = values
    return data


def read_sweep(folder: Path, kit: kits.Kit, device: str) -> dict:
    """The sweep's raw files as arrays of shape (length, vsb, vds, vgs), in magnitudes."""
    sweep = grid(kit)
    shape = (len(sweep.lengths_um), sweep.vsb.size, sweep.vds.size, sweep.vgs.size)
    data = {name: np.empty(shape) for name in VARIABLES}
    # the coarse sweep fills VDS above the fine one
    coarse_kept = sweep.vds_coarse > sweep.vds_fine[-1] + 1e-9
    for index in range(sweep.vsb.size):
        fine = _read_part(Path(folder) / f"sweep_fine_{index}.raw", kit, device, sweep.vgs, sweep.vds_fine)
        coarse = _read_part(Path(folder) / f"sweep_{index}.raw", kit, device, sweep.vgs, sweep.vds_coarse)
        for name in VARIABLES:
            values = np.concatenate([fine[name], coarse[name][:, coarse_kept]], axis=1)
            # PMOS currents and thresholds come out negative, so they are kept as magnitudes. Charges
            # and voltages both change sign in a PMOS, which leaves its capacitances as they are.
            if name in INTRINSIC and name[1] != name[2]:
                values = kit.transcapacitance_sign * values
            elif name not in CAPACITANCES:
                values = np.abs(values)
            if name in PER_WIDTH:
                values = values / sweep.width_um
            data[name][:, index] = values
    return data


def table_path(folder: Path, kit: str, device: str, corner: str) -> Path:
    return Path(folder) / kit / f"{device}_{corner}.npz"


def build_one(kit: kits.Kit, device: str, corner: kits.Corner, folder: Path) -> tuple[Path, float]:
    start = time.monotonic()
    work = Path(folder) / "work" / f"{kit.name}_{device}_{corner.name}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    deck = work / "sweep.sp"
    deck.write_text(render_sweep(kit, device, corner))
    status = kit.run_ngspice(deck, work / "sweep.log")
    if status != 0:
        raise TableError(f"ngspice failed on {deck} (exit {status}), see {work / 'sweep.log'}")
    data = read_sweep(work, kit, device)

    sweep = grid(kit)
    path = table_path(folder, kit.name, device, corner.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(
        path, format=FORMAT, kit=kit.name, device=device, corner=corner.name, process=corner.process,
        temp=corner.temp, vgs=sweep.vgs, vds=sweep.vds, vsb=sweep.vsb,
        lengths_um=np.array(sweep.lengths_um), width_um=sweep.width_um,
        **{name: data[name].astype(np.float32) for name in VARIABLES})
    shutil.rmtree(work)
    return path, time.monotonic() - start


def build(kit_names, folder: Path = DEFAULT_FOLDER, jobs: int = 2, report=print) -> list[Path]:
    """Sweeps every device of the named kits, and their wells, at each locked corner, jobs ngspice runs
    at a time."""
    tasks = []
    for name in kit_names:
        kit = kits.get(name)
        kit.kit_root()
        for corner in kit.corners():
            tasks += [(build_one, kit, device, corner) for device in DEVICES]
            tasks.append((wells.build_one, kit, corner))

    start = time.monotonic()
    paths = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(task[0], *task[1:], folder) for task in tasks]
        for number, (task, future) in enumerate(zip(tasks, futures), start=1):
            path, seconds = future.result()
            paths.append(path)
            report(f"[{number}/{len(tasks)}] {path} in {seconds:.1f} s")
    report(f"{len(paths)} tables in {time.monotonic() - start:.0f} s")
    return paths


# lookup
def _bracket(axis: np.ndarray, value: float, label: str) -> tuple[int, float]:
    if not math.isfinite(value):
        raise TableError(f"{label} = {value} is not a number")
    tolerance = 1e-9
    if value < axis[0] - tolerance or value > axis[-1] + tolerance:
        raise TableError(f"{label} = {value:.4g} V lies outside the table ({axis[0]:.4g} V to {axis[-1]:.4g} V)")
    index = int(np.clip(np.searchsorted(axis, value) - 1, 0, axis.size - 2))
    fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, float(np.clip(fraction, 0.0, 1.0))


class Table:
    def __init__(self, path: Path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"table {self.path} not found; build the tables with `make tables`")
        try:
            with np.load(self.path) as stored:
                contents = {key: stored[key] for key in stored.files}
        except Exception as error:
            raise TableError(f"table {self.path} can't be read: {error}") from None
        missing = {"format", "vgs", "vds", "vsb", "lengths_um", *VARIABLES} - set(contents)
        if missing:
            raise TableError(f"table {self.path} lacks {', '.join(sorted(missing))}")
        if int(contents["format"]) != FORMAT:
            raise TableError(f"table {self.path} has format {int(contents['format'])}, expected {FORMAT}")
        self.kit = str(contents["kit"])
        self.device = str(contents["device"])
        self.corner = str(contents["corner"])
        self.temp = float(contents["temp"])
        self.vgs = contents["vgs"]
        self.vds = contents["vds"]
        self.vsb = contents["vsb"]
        self.lengths_um = tuple(float(value) for value in contents["lengths_um"])
        self.data = {name: np.asarray(contents[name], dtype=float) for name in VARIABLES}

    def _length(self, length_um: float) -> int:
        for index, value in enumerate(self.lengths_um):
            if abs(value - length_um) < 1e-6:
                return index
        listed = ", ".join(f"{value:g}" for value in self.lengths_um)
        raise TableError(f"L = {length_um:g} um is not in {self.path} (lengths: {listed} um)")

    def at(self, variable: str, length_um: float, vgs: float, vds: float, vsb: float) -> float:
        """One value at a bias, per um of width where it scales with width."""
        if variable not in self.data:
            raise TableError(f"no variable '{variable}' in the tables")
        values = self.data[variable][self._length(length_um)]
        i, fi = _bracket(self.vsb, vsb, "VSB")
        j, fj = _bracket(self.vds, vds, "VDS")
        k, fk = _bracket(self.vgs, vgs, "VGS")
        cube = values[i:i + 2, j:j + 2, k:k + 2]

        # the current is exponential in VGS below threshold, so it is interpolated in its log
        low = cube[..., 0]
        high = cube[..., 1]
        linear = low + fk * (high - low)
        if variable == "id":
            positive = (low > 0) & (high > 0)
            logarithmic = np.exp(np.log(np.where(positive, low, 1.0)) * (1 - fk)
                                 + np.log(np.where(positive, high, 1.0)) * fk)
            along = np.where(positive, logarithmic, linear)
        else:
            along = linear
        along = along[0] + fi * (along[1] - along[0])
        return float(along[0] + fj * (along[1] - along[0]))

    def current(self, width_um, length_um, vgs, vds, vsb) -> float:
        return width_um * self.at("id", length_um, vgs, vds, vsb)

    def gm_id(self, length_um, vgs, vds, vsb) -> float:
        return self.at("gm", length_um, vgs, vds, vsb) / self.at("id", length_um, vgs, vds, vsb)

    def vgs_at(self, current, width_um, length_um, vds, vsb) -> float:
        """The gate-source voltage that gives a drain current, by inverting the table."""
        if not (current > 0 and width_um > 0):
            raise TableError(f"current {current} A and width {width_um} um must be positive")

        def excess(vgs):
            return self.current(width_um, length_um, vgs, vds, vsb) - current

        low, high = float(self.vgs[0]), float(self.vgs[-1])
        if excess(low) > 0 and excess(high) > 0:
            # a wide device in weak inversion at 125 C can need a VGS below the grid; its log current
            # goes on along the grid's first step, as in Surface
            first, second = (self.current(width_um, length_um, vgs, vds, vsb) for vgs in self.vgs[:2])
            if second > first > 0:
                return float(low - (self.vgs[1] - self.vgs[0]) * math.log(first / current) / math.log(second / first))
        if excess(low) > 0 or excess(high) < 0:
            raise TableError(
                f"{current * 1e6:.4g} uA in W/L = {width_um:g}/{length_um:g} um lies outside the table "
                f"at VDS = {vds:.3g} V, VSB = {vsb:.3g} V")
        return float(brentq(excess, low, high, xtol=1e-7))

    def threshold(self, length_um, vds, vsb) -> float:
        """The model's own threshold at a bias, read where VGS equals it."""
        index = self._length(length_um)
        i, fi = _bracket(self.vsb, vsb, "VSB")
        j, fj = _bracket(self.vds, vds, "VDS")
        values = self.data["vth"][index, i:i + 2, j:j + 2]
        near = np.argmin(np.abs(self.vgs[np.newaxis, np.newaxis, :] - values), axis=2)
        picked = np.take_along_axis(values, near[..., np.newaxis], axis=2)[..., 0]
        along = picked[0] + fi * (picked[1] - picked[0])
        return float(along[0] + fj * (along[1] - along[0]))


def load(kit: str, device: str, corner: str, folder: Path = DEFAULT_FOLDER) -> Table:
    kits.get(kit)
    if device not in DEVICES:
        raise TableError(f"unknown device '{device}' (devices: {', '.join(DEVICES)})")
    table = Table(table_path(folder, kit, device, corner))
    if (table.kit, table.device, table.corner) != (kit, device, corner):
        raise TableError(f"{table.path} holds {table.kit} {table.device} at {table.corner}")
    return table


# square-law parameters
@dataclass(frozen=True)
class SquareLaw:
    """Fitted per kit, device, corner and length, for the paper's equations."""

    vto: float
    k_prime: float
    gamma: float
    phi2f: float
    length_um: float
    vds: float


def _body(vsb, gamma, phi2f):
    return gamma * (np.sqrt(phi2f + vsb) - np.sqrt(phi2f))


def fit_body(table: Table, length_um: float, vds: float, vsb_max: float | None = None) -> tuple[float, float]:
    """γ and 2φF from the model's threshold shift over VSB, up to vsb_max."""
    vsb_max = float(table.vsb[-1]) if vsb_max is None else vsb_max
    points = table.vsb[table.vsb <= vsb_max + 1e-9]
    if points.size < 3:
        raise TableError(f"fewer than three VSB points up to {vsb_max} V")
    shift = np.array([table.threshold(length_um, vds, vsb) for vsb in points]) - table.threshold(length_um, vds, 0.0)
    (gamma, phi2f), _ = curve_fit(_body, points, shift, p0=(0.4, 0.8), bounds=([0.0, 0.2], [3.0, 2.0]))
    return float(gamma), float(phi2f)


def fit_square_law(table: Table, length_um: float, vds: float, vsb_max: float | None = None) -> SquareLaw:
    """K' and VT from √ID against VGS over 0.15 V to 0.35 V of overdrive, with the body fit."""
    vth = table.threshold(length_um, vds, 0.0)
    gates = table.vgs[(table.vgs >= vth + 0.15) & (table.vgs <= vth + 0.35)]
    if gates.size < 3:
        raise TableError(f"too few strong-inversion points for L = {length_um:g} um")
    root = np.sqrt([2 * table.at("id", length_um, vgs, vds, 0.0) * length_um for vgs in gates])
    slope, intercept = np.polyfit(gates, root, 1)
    gamma, phi2f = fit_body(table, length_um, vds, vsb_max)
    return SquareLaw(vto=float(-intercept / slope), k_prime=float(slope**2), gamma=gamma, phi2f=phi2f,
                     length_um=length_um, vds=vds)


# vectorized lookup for the behavioural model
# floor of the current before its log is taken, far below any leakage in the tables
CURRENT_FLOOR = 1e-30


def _locate(axis: np.ndarray, values: np.ndarray, below: bool = False) -> tuple[np.ndarray, np.ndarray]:
    """Lower grid index and fraction of each value on a uniform axis, held to the axis ends, or below
    its first point continued along the first interval where below is set."""
    step = axis[1] - axis[0]
    position = np.minimum((values - axis[0]) / step, axis.size - 1)
    if not below:
        position = np.maximum(position, 0.0)
    index = np.minimum(np.maximum(position, 0.0).astype(np.intp), axis.size - 2)
    return index, position - index


def _locate_sorted(axis: np.ndarray, values: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """The same on any rising axis."""
    clipped = np.minimum(np.maximum(values, axis[0]), axis[-1])
    index = np.minimum(np.maximum(np.searchsorted(axis, clipped, side="right") - 1, 0), axis.size - 2)
    return index, (clipped - axis[index]) / (axis[index + 1] - axis[index])


class Surface:
    """One variable of one length over the whole grid, evaluated at arrays of biases.

    Biases outside the grid are held to its edges, so a solver may step past them. The current is
    interpolated in its log along VGS and VSB, where it is exponential below threshold, and linearly
    along VDS, where it starts from zero. Below VGS = 0 the log of the current goes on along the grid's
    first step, because an off device held at its VGS = 0 current leaks microamps from a wide SG13G2
    pair at ff_hot.
    """

    def __init__(self, table: Table, variable: str, length_um: float):
        if variable not in table.data:
            raise TableError(f"no variable '{variable}' in the tables")
        for axis in (table.vgs, table.vsb):
            if not np.allclose(np.diff(axis), axis[1] - axis[0]):
                raise TableError(f"{table.path} has a VGS or VSB grid that is not uniform")
        if not np.all(np.diff(table.vds) > 0):
            raise TableError(f"{table.path} has a VDS grid that does not rise")
        values = table.data[variable][table._length(length_um)]
        self.logarithmic = variable == "id"
        values = np.log(np.maximum(values, CURRENT_FLOOR)) if self.logarithmic else values
        self.shape = values.shape
        self.flat = np.ascontiguousarray(values).ravel()
        self.vgs, self.vds, self.vsb = table.vgs, table.vds, table.vsb

    def __call__(self, vgs, vds, vsb) -> np.ndarray:
        vgs, vds, vsb = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float), np.asarray(vsb, float))
        if not (np.isfinite(vgs).all() and np.isfinite(vds).all() and np.isfinite(vsb).all()):
            raise TableError("a bias handed to the tables is not a number")
        i, fi = _locate(self.vsb, vsb)
        j, fj = _locate_sorted(self.vds, vds)
        k, fk = _locate(self.vgs, vgs, below=self.logarithmic)
        _, columns, rows = self.shape
        base = (i * columns + j) * rows + k
        flat = self.flat

        def plane(offset):
            # bilinear in VSB and VGS at one VDS index
            low = flat[base + offset] * (1 - fk) + flat[base + offset + 1] * fk
            high = flat[base + offset + columns * rows] * (1 - fk) + flat[base + offset + columns * rows + 1] * fk
            value = low + fi * (high - low)
            return np.exp(value) if self.logarithmic else value

        near = plane(0)
        result = near + fj * (plane(rows) - near)
        if self.logarithmic:
            result = np.where(result < 10 * CURRENT_FLOOR, 0.0, result)
        return result
