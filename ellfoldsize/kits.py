"""Process kits: device models, ngspice set-up and the locked corners."""

from __future__ import annotations

import math
import os
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    # resistors and capacitors together: "nom", or the limits file's res (SKY130 high or low, SG13G2 wcs or bcs)
    passives: str = "nom"


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    nmos: str
    pmos: str
    limits: str
    # instance parameters: SKY130's models set scale=1u, SG13G2 takes metres
    length_suffix: str
    # model card inside each device subcircuit, and the instance letter ngspice gives it
    inner_prefix: str
    inner_nmos: str
    inner_pmos: str
    # our names of operating-point values against the model's own
    op_names: dict
    # sign that turns the model's transcapacitances into -dQx/dVy
    transcapacitance_sign: int
    lengths_um: tuple
    width_um: float
    max_vgs: float
    vgs_step: float
    vds_step: float
    # a finer VDS grid near zero, where a device in triode changes fastest
    vds_fine_max: float
    vds_fine_step: float
    vsb_max: float
    vsb_step: float
    spiceinit: bool

    def model(self, device: str) -> str:
        return {"nmos": self.nmos, "pmos": self.pmos}[device]

    def inner(self, device: str) -> str:
        return {"nmos": self.inner_nmos, "pmos": self.inner_pmos}[device]

    def kit_root(self) -> Path:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        path = Path(root) / self.pdk
        if not path.is_dir():
            raise KitError(f"kit {self.pdk} not found under {root}")
        return path

    def library(self, process: str) -> str:
        """The .lib line that loads this kit's MOS models at a process corner."""
        if process not in ("tt", "ss", "ff"):
            raise KitError(f"{self.name}: unknown process corner '{process}'")
        if self.name == "sky130":
            return f".lib {self.kit_root()}/libs.tech/combined/sky130.lib.spice {process}"
        return f".lib {self.kit_root()}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}"

    def corner_library(self, corner: Corner, mismatch: bool = False) -> str:
        """The models at a corner's process and passives, as the kit's library sections compose them,
        with the devices' mismatch switched on or off."""
        if corner.process not in ("tt", "ss", "ff"):
            raise KitError(f"{self.name}: unknown process corner '{corner.process}'")
        if self.name not in PASSIVES:
            raise KitError(f"{self.name}: no library by passives")
        passives = PASSIVES[self.name]
        if corner.passives not in passives:
            raise KitError(f"{self.name}: unknown passives corner '{corner.passives}' (known: {', '.join(passives)})")
        if self.name == "sg13g2":
            root = self.kit_root() / "libs.tech" / "ngspice" / "models"
            # the resistors' own mismatch sections too, so that a Monte Carlo varies the ladder as on SKY130
            suffix = "_mismatch" if mismatch else ""
            return (f".lib {root / 'cornerMOSlv.lib'} mos_{corner.process}{suffix}\n"
                    f".lib {root / 'cornerRES.lib'} {passives[corner.passives]}{suffix}")

        root = self.kit_root() / "libs.tech" / "combined"
        lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                 ".param process_mc_factor=1", ".param mismatch_factor=1"]
        files = [f"continuous/parameters_fet_{corner.process}.spice", f"continuous/parameters_res_{corner.passives}.spice",
                 f"continuous/parameters_cap_{corner.passives}.spice"]
        files += [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
        rescap = passives[corner.passives]
        files += [f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
                  f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
        return "\n".join(lines + [f".include {root / name}" for name in files])

    def spiceinit_text(self) -> str:
        """Start-up file put beside an SG13G2 deck; it loads the compiled PSP model."""
        source = self.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
        if not source.is_file():
            raise KitError(f"{source} not found")
        return source.read_text()

    def environment(self) -> dict:
        # ngspice starts two OpenMP threads whatever -D num_threads says, and their spin-waits slow
        # two runs on two cores about twentyfold, so the thread limit is set in the environment
        env = dict(os.environ)
        env["OMP_NUM_THREADS"] = "1"
        env["OMP_THREAD_LIMIT"] = "1"
        if self.spiceinit:
            env["PDK"] = self.pdk
        return env

    def ngspice_command(self, deck: Path) -> list:
        # -n keeps any start-up file out; SG13G2 needs its own beside the deck
        flags = ["-b"] if self.spiceinit else ["-b", "-n"]
        return ["ngspice", *flags, str(deck)]

    def run_ngspice(self, deck: Path, log: Path) -> int:
        """Runs a deck in batch in its own folder, with the kit's start-up file beside it, writes the
        output to log and returns the exit code."""
        deck = Path(deck)
        if self.spiceinit:
            (deck.parent / ".spiceinit").write_text(self.spiceinit_text())
        if shutil.which("ngspice") is None:
            raise KitError("ngspice is not on PATH")
        result = subprocess.run(self.ngspice_command(Path(deck.name)), cwd=deck.parent, env=self.environment(),
                                capture_output=True, text=True)
        Path(log).write_text(result.stdout + result.stderr)
        return result.returncode

    def corners(self, root: Path = ROOT) -> list[Corner]:
        return read_corners(root / self.limits)


SKY130 = Kit(
    name="sky130",
    pdk="sky130A",
    nmos="sky130_fd_pr__nfet_01v8",
    pmos="sky130_fd_pr__pfet_01v8",
    limits="signoff/folding_sky130.limits.toml",
    length_suffix="",
    inner_prefix="m",
    inner_nmos="msky130_fd_pr__nfet_01v8",
    inner_pmos="msky130_fd_pr__pfet_01v8",
    op_names={"id": "id", "gm": "gm", "gds": "gds", "gmb": "gmbs", "vth": "vth", "vdsat": "vdsat",
              "cgs": "cgs", "cgd": "cgd", "cgb": "cgb", "cdg": "cdg", "cdd": "cdd", "cds": "cds",
              "csg": "csg", "csd": "csd", "css": "css", "cgso": "cgso", "cgdo": "cgdo",
              "cjs": "capbs", "cjd": "capbd"},
    # BSIM4 in ngspice gives the transcapacitances as dQx/dVy
    transcapacitance_sign=-1,
    lengths_um=(0.15, 0.25, 0.5, 1.0, 2.0, 4.0),
    width_um=10.0,
    max_vgs=2.0,
    vgs_step=0.025,
    vds_step=0.05,
    vds_fine_max=0.2,
    vds_fine_step=0.0125,
    vsb_max=2.1,
    vsb_step=0.15,
    spiceinit=False,
)

SG13G2 = Kit(
    name="sg13g2",
    pdk="ihp-sg13g2",
    nmos="sg13_lv_nmos",
    pmos="sg13_lv_pmos",
    limits="signoff/folding_sg13g2.limits.toml",
    length_suffix="u",
    inner_prefix="n",
    inner_nmos="nsg13_lv_nmos",
    inner_pmos="nsg13_lv_pmos",
    op_names={"id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb", "vth": "vth", "vdsat": "vdss",
              "cgs": "cgs", "cgd": "cgd", "cgb": "cgb", "cdg": "cdg", "cdd": "cdd", "cds": "cds",
              "csg": "csg", "csd": "csd", "css": "css", "cgso": "cgsol", "cgdo": "cgdol",
              "cjs": "cjs", "cjd": "cjd"},
    # PSP gives them as -dQx/dVy already
    transcapacitance_sign=1,
    lengths_um=(0.13, 0.25, 0.5, 1.0, 2.0, 4.0),
    width_um=10.0,
    max_vgs=1.35,
    vgs_step=0.015,
    vds_step=0.045,
    vds_fine_max=0.18,
    vds_fine_step=0.009,
    vsb_max=1.4,
    vsb_step=0.1,
    spiceinit=True,
)

KITS = {kit.name: kit for kit in (SKY130, SG13G2)}

# passives corners of each kit, as SKY130's rescap file names and SG13G2's cornerRES.lib sections
PASSIVES = {
    "sky130": {"nom": "typical", "high": "high", "low": "low"},
    "sg13g2": {"nom": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"},
}


def get(name: str) -> Kit:
    if name not in KITS:
        raise KitError(f"unknown kit '{name}' (known: {', '.join(KITS)})")
    return KITS[name]


def read_corners(path: Path) -> list[Corner]:
    path = Path(path)
    try:
        with path.open("rb") as handle:
            limits = tomllib.load(handle)
    except FileNotFoundError:
        raise KitError(f"limits file {path} not found") from None
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"limits file {path} can't be read: {error}") from None

    tables = limits.get("corner")
    if not isinstance(tables, list) or not tables:
        raise KitError(f"limits file {path} has no [[corner]] tables")
    corners = []
    for number, table in enumerate(tables, start=1):
        if not isinstance(table, dict):
            raise KitError(f"corner #{number} in {path} is not a table")
        name = table.get("name")
        label = name if isinstance(name, str) else f"#{number}"
        values = []
        for key in ("vdd", "temp"):
            value = table.get(key)
            # bool is an int in Python, and vdd = true is no supply
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise KitError(f"corner {label} in {path} has no numeric {key}")
            values.append(float(value))
        process = table.get("process")
        if not isinstance(name, str) or not isinstance(process, str):
            raise KitError(f"corner {label} in {path} has no name or process")
        passives = table.get("res", "nom")
        if not isinstance(passives, str) or table.get("cap", passives) != passives:
            raise KitError(f"corner {label} in {path} has res {table.get('res')!r} and cap {table.get('cap')!r}")
        corners.append(Corner(name, process, *values, passives))
    return corners


def corner(kit: Kit, name: str, root: Path = ROOT) -> Corner:
    found = {item.name: item for item in kit.corners(root)}
    if name not in found:
        raise KitError(f"{kit.name} has no corner '{name}' (corners: {', '.join(found)})")
    return found[name]
