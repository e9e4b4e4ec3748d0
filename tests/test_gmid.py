import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ellfoldsize import gmid, junctions, kits, wells

TABLES = gmid.DEFAULT_FOLDER
CASES = Path(__file__).resolve().parent / "cases"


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
    ({"format": 2}, "format 2, expected 3"),
    ({"gm": None}, "lacks gm"),
    ({"cjd": None, "cgso": None}, "lacks cgso, cjd"),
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
    areas = re.escape(junctions.unit(kit, 10.0).parameters(kit))
    instances = re.findall(rf"^X\d+ d g 0 b {setup.model(device)} W=10{suffix} L=([\d.]+){suffix} {areas}$", deck, re.M)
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
def operating_point(kit, device, width_um, length_um, vgs, vds, vsb, folder, corner="tt", names=("id", "gm", "vth"),
                    areas=False):
    """Values of one device at one bias in ngspice, apart from the table build, by our names; with areas
    the device carries its unit's junction areas."""
    setup = kits.get(kit)
    corner = kits.corner(setup, corner)
    sign = 1 if device == "nmos" else -1
    vectors = " ".join(f"@{setup.inner_prefix}.x1.{setup.inner(device)}[{setup.op_names[name]}]" for name in names)
    junction = f" {junctions.unit(kit, width_um).parameters(kit)}" if areas else ""
    deck = folder / "op.sp"
    deck.write_text("\n".join([
        "* one operating point",
        setup.library(corner.process),
        f".temp {corner.temp}",
        f"VG g 0 {sign * vgs}", f"VD d 0 {sign * vds}", f"VB b 0 {-sign * vsb}",
        f"X1 d g 0 b {setup.model(device)} W={width_um}{setup.length_suffix} L={length_um}{setup.length_suffix}{junction}",
        ".control", "op", f"print {vectors}", ".endc", ".end", ""]))
    if setup.spiceinit:
        (folder / ".spiceinit").write_text(setup.spiceinit_text())
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(setup.ngspice_command(deck), cwd=folder, env=setup.environment(),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = dict(re.findall(r"\[(\w+)\] = (\S+)", result.stdout))
    return {name: float(printed[setup.op_names[name]]) for name in names}


# off the grid in VGS, VDS and VSB, so the interpolation is tried too
@pytest.mark.parametrize("kit, device, vgs, vds, vsb", [
    ("sky130", "nmos", 0.7125, 0.925, 0.225),
    ("sky130", "pmos", 1.1125, 0.925, 0.225),
    ("sg13g2", "nmos", 0.4575, 0.6525, 0.15),
    ("sg13g2", "pmos", 0.6075, 0.6525, 0.15),
])
def test_table_against_an_ngspice_operating_point(tmp_path, kit, device, vgs, vds, vsb):
    table = built(kit, device, "tt")
    current, gm, vth = (abs(value) for value in operating_point(kit, device, 10, 0.5, vgs, vds, vsb, tmp_path).values())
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


# capacitances of a unit with its junction areas, against ngspice at the same off-grid biases
def capacitances(kit, device, width_um, length_um, vgs, vds, vsb, folder, corner="tt"):
    """The operating point's capacitances of one unit with its junction areas, in the tables' sign convention."""
    setup = kits.get(kit)
    values = operating_point(kit, device, width_um, length_um, vgs, vds, vsb, folder, corner, gmid.CAPACITANCES,
                             areas=True)
    return {name: setup.transcapacitance_sign * value if name in gmid.INTRINSIC and name[1] != name[2] else value
            for name, value in values.items()}


@pytest.mark.parametrize("kit, device, vgs, vds, vsb", [
    ("sky130", "nmos", 0.7125, 0.925, 0.225),
    ("sky130", "nmos", 0.4625, 0.925, 0.225),
    ("sky130", "pmos", 1.1125, 0.925, 0.225),
    ("sg13g2", "nmos", 0.4575, 0.6525, 0.15),
    ("sg13g2", "nmos", 0.2575, 0.6525, 0.15),
    ("sg13g2", "pmos", 0.6075, 0.6525, 0.15),
], ids=["sky130 nmos", "sky130 nmos weak", "sky130 pmos", "sg13g2 nmos", "sg13g2 nmos weak", "sg13g2 pmos"])
def test_capacitances_against_an_ngspice_operating_point(tmp_path, kit, device, vgs, vds, vsb):
    # Entries near zero in saturation (cgd, cdd, csd) are held to 5% of the gate's own total instead,
    # because their relative error says nothing there.
    table = built(kit, device, "tt")
    swept = capacitances(kit, device, 10, 0.5, vgs, vds, vsb, tmp_path)
    gate = swept["cgs"] + swept["cgd"] + swept["cgb"]
    assert gate > 0
    for name in gmid.CAPACITANCES:
        value = table.at(name, 0.5, vgs, vds, vsb) * 10
        expected = swept[name]
        tolerance = 0.05 * max(abs(expected), 0.0) if abs(expected) > 0.05 * gate else 0.05 * 0.05 * gate
        assert value == pytest.approx(expected, abs=tolerance), f"{name}: table {value:.4g} F, ngspice {expected:.4g} F"


def test_capacitance_signs_of_a_saturated_unit():
    # gate to source, gate to bulk and the junctions are capacitances; the source row's drain term is not
    for kit, device, vgs, vds in (("sky130", "nmos", 0.7, 0.9), ("sky130", "pmos", 1.1, 0.9),
                                  ("sg13g2", "nmos", 0.45, 0.6), ("sg13g2", "pmos", 0.6, 0.6)):
        table = built(kit, device, "ss_hot")
        for name in ("cgs", "cgb", "cdg", "csg", "css", "cgso", "cgdo", "cjs", "cjd"):
            assert table.at(name, 0.5, vgs, vds, 0.3) > 0, f"{kit} {device} {name}"


def test_junctions_follow_the_unit_areas():
    # a 10 um unit with 0.29 um of diffusion each side; the drain junction at VDB 1.2 V sits below the
    # source junction at VSB 0.3 V, because a reverse-biased junction shrinks
    table = built("sky130", "nmos", "tt")
    source = table.at("cjs", 0.5, 0.7, 0.9, 0.3)
    drain = table.at("cjd", 0.5, 0.7, 0.9, 0.3)
    assert 0.2e-15 < drain < source < 1.0e-15


# well junctions
def test_well_tables_against_a_fourth_shape(tmp_path):
    # a well of another shape at an off-grid reverse bias, straight from the kits' diode models
    for kit_name in ("sky130", "sg13g2"):
        kit = kits.get(kit_name)
        corner = kits.corner(kit, "ss_hot")
        table = wells.load(kit_name, "ss_hot", TABLES)
        setup, devices = wells.instances(kit, corner)
        width, length, reverse = 14.0, 31.0, 0.42
        lines = ["* one well shape", *setup, f".temp {corner.temp}"]
        for device in devices[::len(wells.SHAPES)]:
            line = (device["line"].replace("area=100 pj=40", f"area={width * length:g} pj={2 * (width + length):g}")
                    .replace("area=100 perim=40", f"area={width * length:g} perim={2 * (width + length):g}")
                    .replace("w=10u l=10u", f"w={width:g}u l={length:g}u"))
            assert line != device["line"]
            lines += [f"V{device['node']} {device['node']} 0 dc {device['sign'] * reverse} ac 1", line]
        names = [device["node"] for device in devices[::len(wells.SHAPES)]]
        lines += [".control", "ac lin 1 1000 1000",
                  *[f"let c_{name} = -imag(i(v{name})) / (2 * pi * 1000)" for name in names],
                  f"print {' '.join('c_' + name for name in names)}", ".endc", ".end", ""]
        folder = tmp_path / kit_name
        folder.mkdir()
        deck = folder / "well.sp"
        deck.write_text("\n".join(lines))
        status = kit.run_ngspice(deck, folder / "well.log")
        output = (folder / "well.log").read_text()
        assert status == 0, output
        printed = dict(re.findall(r"(c_\w+) = (\S+)", output))
        for device, name in zip(devices[::len(wells.SHAPES)], names):
            expected = float(printed[f"c_{name}"])
            found = float(table.capacitance(device["kind"], width * length, 2 * (width + length), reverse))
            # no absolute slack: pytest.approx would add 1e-12 F, more than these wells hold
            assert found == pytest.approx(expected, rel=0.05, abs=0), f"{kit_name} {device['kind']}"


def test_well_of_twice_the_area_holds_more_but_not_twice():
    # the outline does not double with the area of a square, so the capacitance grows by less
    table = wells.load("sky130", "tt", TABLES)
    small = table.capacitance("nwell", 100.0, 40.0, 0.9)
    large = table.capacitance("nwell", 200.0, 40.0 * 2 ** 0.5, 0.9)
    assert small < large < 2 * small


def test_well_capacitance_falls_with_reverse_bias():
    for kit in ("sky130", "sg13g2"):
        table = wells.load(kit, "ss_cold", TABLES)
        for kind in wells.KINDS:
            low, high = table.capacitance(kind, 400.0, 80.0, [0.1, 1.0])
            assert low > high > 0, f"{kit} {kind}"


@pytest.mark.parametrize("call, message", [
    (lambda table: table.capacitance("pwell", 100.0, 40.0, 0.5), "unknown well 'pwell'"),
    (lambda table: table.capacitance("nwell", 100.0, 40.0, float("nan")), "not a number"),
    (lambda table: table.capacitance("isolated", -400.0, 80.0, 0.5), "comes out at"),
])
def test_well_lookup_refuses_bad_input(call, message):
    with pytest.raises(wells.WellError, match=message):
        call(wells.load("sky130", "tt", TABLES))


def test_missing_or_garbled_well_table_fails(tmp_path):
    with pytest.raises(wells.WellError, match="make tables"):
        wells.load("sky130", "tt", tmp_path)
    path = wells.table_path(tmp_path, "sky130", "tt")
    path.parent.mkdir(parents=True)
    path.write_bytes(b"not a table")
    with pytest.raises(wells.WellError, match="can't be read"):
        wells.load("sky130", "tt", tmp_path)


def test_well_table_without_a_part_fails(tmp_path):
    stored = dict(np.load(wells.table_path(TABLES, "sky130", "tt")))
    del stored["isolated_outline"]
    path = wells.table_path(tmp_path, "sky130", "tt")
    path.parent.mkdir(parents=True)
    np.savez(path, **stored)
    with pytest.raises(wells.WellError, match="lacks isolated_outline"):
        wells.load("sky130", "tt", tmp_path)


def test_well_sweep_with_a_negative_capacitance_fails(tmp_path):
    result = subprocess.run(["ngspice", "-b", "-n", str(CASES / "wells_negative.cir")], cwd=tmp_path,
                            env=kits.SKY130.environment(), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    with pytest.raises(wells.WellError, match="isolated shape 1 is not a positive number"):
        wells.read(tmp_path / "wells.raw", kits.SKY130)


def test_well_sweep_without_a_shape_fails(tmp_path):
    text = (CASES / "wells_negative.cir").read_text().replace(" c_isolated3\n", "\n")
    (tmp_path / "deck.cir").write_text(text)
    result = subprocess.run(["ngspice", "-b", "-n", "deck.cir"], cwd=tmp_path, env=kits.SKY130.environment(),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    with pytest.raises(wells.WellError, match="c_isolated3"):
        wells.read(tmp_path / "wells.raw", kits.SKY130)


# The tables hold one width, 10 um, and scale every current with W. The amplifier bench's VCN diode is
# 2/2 um, where the narrow-width effect lifts VGS above the scaled 10 um figure.
@pytest.mark.xfail(strict=True, reason="tables hold 10 um devices only; a 2 um device's VGS sits about 30 mV higher")
def test_narrow_device_against_an_ngspice_operating_point(tmp_path):
    table = built("sky130", "nmos", "ss_cold")
    vgs = 0.9
    for _ in range(20):
        vgs = table.vgs_at(15e-6, 2.0, 2.0, vgs, 0.0)
    current = abs(operating_point("sky130", "nmos", 2, 2, vgs, vgs, 0.0, tmp_path, "ss_cold")["id"])
    assert current == pytest.approx(15e-6, rel=0.03)
