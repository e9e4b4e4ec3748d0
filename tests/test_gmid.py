import re
import shutil
import subprocess

import numpy as np
import pytest

from ellfoldsize import gmid, kits

TABLES = gmid.DEFAULT_FOLDER


def built(kit, device, corner):
    """A table of the real build; a missing one fails, because `make test` builds them first."""
    path = gmid.table_path(TABLES, kit, device, corner)
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `make tables`")
    return gmid.load(kit, device, corner, TABLES)


# synthetic table with known values
VGS = np.round(np.arange(0, 41) * 0.05, 9)
VDS = np.round(np.arange(0, 11) * 0.2, 9)
VSB = np.round(np.arange(0, 5) * 0.5, 9)
LENGTHS = (0.5, 1.0)
GAMMA, PHI2F, VTO, K_PRIME = 0.45, 0.8, 0.5, 200e-6


def synthetic_threshold(vsb):
    return VTO + GAMMA * (np.sqrt(PHI2F + vsb) - np.sqrt(PHI2F))


def write_table(path, **changes):
    shape = (len(LENGTHS), VSB.size, VDS.size, VGS.size)
    length = np.array(LENGTHS)[:, None, None, None]
    vsb = VSB[None, :, None, None]
    vds = VDS[None, None, :, None]
    vgs = VGS[None, None, None, :]
    threshold = synthetic_threshold(vsb)
    overdrive = np.maximum(vgs - threshold, 0.0)
    data = {name: np.zeros(shape) for name in gmid.VARIABLES}
    # square law above threshold, an exponential tail below, both per um of width
    below = np.minimum(vgs - threshold, 0.0)
    data["id"] = (K_PRIME / 2 / length * overdrive**2 + 1e-9 * np.exp(below / 0.05)) * (1 + 0.1 * vds)
    data["gm"] = np.full(shape, 1e-5)
    data["vth"] = np.broadcast_to(threshold, shape).copy()
    data["vdsat"] = np.broadcast_to(0.05 + overdrive, shape).copy()
    contents = dict(format=gmid.FORMAT, kit="sky130", device="nmos", corner="tt", process="tt", temp=27.0,
                    vgs=VGS, vds=VDS, vsb=VSB, lengths_um=np.array(LENGTHS), width_um=10.0, **data)
    contents.update(changes)
    contents = {key: value for key, value in contents.items() if value is not None}
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, **contents)
    return path


@pytest.fixture
def table(tmp_path):
    return gmid.Table(write_table(tmp_path / "sky130" / "nmos_tt.npz"))


# lookup
def test_values_on_the_grid(table):
    assert table.at("vth", 1.0, 0.7, 0.4, 1.0) == pytest.approx(synthetic_threshold(1.0), abs=1e-12)
    assert table.at("gm", 0.5, 1.3, 1.0, 0.5) == pytest.approx(1e-5)


def test_vds_and_vsb_interpolate_linearly(table):
    low = table.at("vdsat", 1.0, 1.5, 0.4, 0.5)
    high = table.at("vdsat", 1.0, 1.5, 0.4, 1.0)
    assert table.at("vdsat", 1.0, 1.5, 0.5, 0.75) == pytest.approx((low + high) / 2, abs=1e-12)


def test_current_interpolates_in_its_log_below_threshold(table):
    # one decade per 115 mV below threshold: the log midpoint, not the linear one
    low = table.at("id", 1.0, 0.2, 1.0, 0.0)
    high = table.at("id", 1.0, 0.3, 1.0, 0.0)
    assert table.at("id", 1.0, 0.25, 1.0, 0.0) == pytest.approx(np.sqrt(low * high), rel=1e-9)


def test_vgs_at_inverts_the_current(table):
    vgs = table.vgs_at(20e-6, 10.0, 1.0, 1.0, 0.5)
    assert table.current(10.0, 1.0, vgs, 1.0, 0.5) == pytest.approx(20e-6, rel=1e-5)


@pytest.mark.parametrize("call, message", [
    (lambda table: table.at("id", 0.75, 0.5, 0.5, 0.0), "L = 0.75 um is not in"),
    (lambda table: table.at("id", 1.0, 2.01, 0.5, 0.0), "VGS = 2.01 V lies outside"),
    (lambda table: table.at("id", 1.0, 0.5, -0.01, 0.0), "VDS = -0.01 V lies outside"),
    (lambda table: table.at("id", 1.0, 0.5, 0.5, 2.01), "VSB = 2.01 V lies outside"),
    (lambda table: table.at("id", 1.0, float("nan"), 0.5, 0.0), "not a number"),
    (lambda table: table.at("noise", 1.0, 0.5, 0.5, 0.0), "no variable 'noise'"),
    (lambda table: table.vgs_at(1.0, 10.0, 1.0, 1.0, 0.0), "lies outside the table"),
    (lambda table: table.vgs_at(-1e-6, 10.0, 1.0, 1.0, 0.0), "must be positive"),
])
def test_lookup_outside_the_table_fails(table, call, message):
    with pytest.raises(gmid.TableError, match=re.escape(message)):
        call(table)


# stored tables
def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="make tables"):
        gmid.load("sky130", "nmos", "tt", tmp_path)


@pytest.mark.parametrize("changes, message", [
    ({"format": 99}, "format 99"),
    ({"gm": None}, "lacks gm"),
    ({"corner": "ss_hot"}, "holds sky130 nmos at ss_hot"),
])
def test_wrong_table_fails(tmp_path, changes, message):
    write_table(tmp_path / "sky130" / "nmos_tt.npz", **changes)
    with pytest.raises(gmid.TableError, match=message):
        gmid.load("sky130", "nmos", "tt", tmp_path)


def test_garbled_table_file_fails(tmp_path):
    path = tmp_path / "sky130" / "nmos_tt.npz"
    path.parent.mkdir()
    path.write_bytes(b"not a table")
    with pytest.raises(gmid.TableError, match="can't be read"):
        gmid.load("sky130", "nmos", "tt", tmp_path)


@pytest.mark.parametrize("kit, device, message", [("nokit", "nmos", "unknown kit 'nokit'"),
                                                  ("sky130", "diode", "unknown device 'diode'")])
def test_unknown_kit_or_device_fails(tmp_path, kit, device, message):
    with pytest.raises(ValueError, match=message):
        gmid.load(kit, device, "tt", tmp_path)


# fits
def test_body_fit_recovers_gamma_and_phi2f(table):
    gamma, phi2f = gmid.fit_body(table, 1.0, 0.4)
    assert gamma == pytest.approx(GAMMA, rel=1e-3)
    assert phi2f == pytest.approx(PHI2F, rel=1e-3)


def test_square_law_fit_recovers_k_prime_and_threshold(table):
    law = gmid.fit_square_law(table, 1.0, 0.0)
    assert law.k_prime == pytest.approx(K_PRIME, rel=0.01)
    assert law.vto == pytest.approx(VTO, abs=0.01)


def test_body_fit_needs_three_points(table):
    with pytest.raises(gmid.TableError, match="fewer than three"):
        gmid.fit_body(table, 1.0, 0.4, vsb_max=0.5)


# sweep deck
@pytest.mark.parametrize("kit, device, suffix, sign", [("sky130", "nmos", "", 1), ("sky130", "pmos", "", -1),
                                                      ("sg13g2", "nmos", "u", 1), ("sg13g2", "pmos", "u", -1)])
def test_sweep_deck(kit, device, suffix, sign):
    setup = kits.get(kit)
    corner = kits.corner(setup, "ss_hot")
    deck = gmid.render_sweep(setup, device, corner)
    sweep = gmid.grid(setup)
    assert ".temp 125" in deck
    instances = re.findall(rf"^X\d+ d g 0 b {setup.model(device)} W=10{suffix} L=([\d.]+){suffix}$", deck, re.M)
    assert [float(length) for length in instances] == list(setup.lengths_um)
    # a coarse and a fine VDS sweep at every VSB
    assert deck.count("\ndc VG 0 ") == 2 * sweep.vsb.size
    assert f"dc VG 0 {sign * setup.max_vgs:g} {sign * setup.vgs_step:g} VD 0 {sign * setup.max_vgs:g}" in deck
    assert f"VD 0 {sign * setup.vds_fine_max:g} {sign * setup.vds_fine_step:g}" in deck
    assert sweep.vds[1] == pytest.approx(setup.vds_fine_step)
    assert np.all(np.diff(sweep.vds) > 0) and sweep.vds[-1] == pytest.approx(setup.max_vgs)
    assert f"alter VB dc = {-sign * sweep.vsb[-1]:g}" in deck


def test_sweep_of_an_unknown_process_fails():
    with pytest.raises(kits.KitError, match="unknown process corner 'sf'"):
        kits.SKY130.library("sf")


def test_missing_sweep_output_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="not found"):
        gmid.read_sweep(tmp_path, kits.SKY130, "nmos")


# the built tables against ngspice
def operating_point(kit, device, width_um, length_um, vgs, vds, vsb, folder, corner="tt"):
    """One device at one bias in ngspice, apart from the table build."""
    setup = kits.get(kit)
    corner = kits.corner(setup, corner)
    sign = 1 if device == "nmos" else -1
    names = [setup.op_names[name] for name in ("id", "gm", "vth")]
    vectors = " ".join(f"@{setup.inner_prefix}.x1.{setup.inner(device)}[{name}]" for name in names)
    deck = folder / "op.sp"
    deck.write_text("\n".join([
        "* one operating point",
        setup.library(corner.process),
        f".temp {corner.temp}",
        f"VG g 0 {sign * vgs}", f"VD d 0 {sign * vds}", f"VB b 0 {-sign * vsb}",
        f"X1 d g 0 b {setup.model(device)} W={width_um}{setup.length_suffix} L={length_um}{setup.length_suffix}",
        ".control", "op", f"print {vectors}", ".endc", ".end", ""]))
    if setup.spiceinit:
        (folder / ".spiceinit").write_text(setup.spiceinit_text())
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(setup.ngspice_command(deck), cwd=folder, env=setup.environment(),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"\[(\w+)\] = (\S+)", result.stdout))
    return [abs(float(values[name])) for name in names]


# off the grid in VGS, VDS and VSB, so the interpolation is tried too
@pytest.mark.parametrize("kit, device, vgs, vds, vsb", [
    ("sky130", "nmos", 0.7125, 0.925, 0.225),
    ("sky130", "pmos", 1.1125, 0.925, 0.225),
    ("sg13g2", "nmos", 0.4575, 0.6525, 0.15),
    ("sg13g2", "pmos", 0.6075, 0.6525, 0.15),
])
def test_table_against_an_ngspice_operating_point(tmp_path, kit, device, vgs, vds, vsb):
    table = built(kit, device, "tt")
    current, gm, vth = operating_point(kit, device, 10, 0.5, vgs, vds, vsb, tmp_path)
    assert table.current(10.0, 0.5, vgs, vds, vsb) == pytest.approx(current, rel=0.03)
    assert table.at("gm", 0.5, vgs, vds, vsb) * 10 == pytest.approx(gm, rel=0.05)
    assert table.threshold(0.5, vds, vsb) == pytest.approx(vth, abs=0.005)


# the figures that set the first sizing, one nfet W/L = 10/0.5 um with its drain at VDD
@pytest.mark.parametrize("kit, corner, vdd, at_5ua, at_20ua", [
    ("sky130", "tt", 1.8, 0.603, 0.676),
    ("sky130", "ss_cold", 1.62, 0.667, 0.731),
    ("sky130", "ff_hot", 1.98, 0.522, 0.612),
    ("sg13g2", "tt", 1.2, 0.217, 0.280),
    ("sg13g2", "ss_cold", 1.08, 0.319, 0.369),
])
def test_table_against_the_budget_figures(kit, corner, vdd, at_5ua, at_20ua):
    table = built(kit, "nmos", corner)
    assert table.vgs_at(5e-6, 10.0, 0.5, vdd, 0.0) == pytest.approx(at_5ua, abs=0.005)
    assert table.vgs_at(20e-6, 10.0, 0.5, vdd, 0.0) == pytest.approx(at_20ua, abs=0.005)


# The tables hold one width, 10 um, and scale every current with W. The amplifier bench's VCN diode is
# 2/2 um, where the narrow-width effect lifts VGS above the scaled 10 um figure.
@pytest.mark.xfail(strict=True, reason="tables hold 10 um devices only; a 2 um device's VGS sits about 30 mV higher")
def test_narrow_device_against_an_ngspice_operating_point(tmp_path):
    table = built("sky130", "nmos", "ss_cold")
    vgs = 0.9
    for _ in range(20):
        vgs = table.vgs_at(15e-6, 2.0, 2.0, vgs, 0.0)
    current, _, _ = operating_point("sky130", "nmos", 2, 2, vgs, vgs, 0.0, tmp_path, "ss_cold")
    assert current == pytest.approx(15e-6, rel=0.03)
