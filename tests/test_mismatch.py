import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

from ellfoldsize import gmid, kits, mismatch

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "designs" / "mismatch.yaml"


def exact(sigma, count, seed):
    """Gate voltages whose sample sigma is exactly sigma."""
    values = np.random.default_rng(seed).standard_normal(count)
    values = (values - values.mean()) / values.std(ddof=1)
    return 0.4 + sigma * values


def pelgrom(a_mv_um, b_mv, widths, length, count=400, seed=3, scale=None):
    scale = scale or {}
    return {width: exact(1e-3 * math.sqrt(a_mv_um**2 / (width * length) + b_mv**2) * scale.get(width, 1.0),
                         count, seed + index)
            for index, width in enumerate(widths)}


# fit on synthetic data
def test_fit_recovers_a_known_coefficient_from_random_samples():
    rng = np.random.default_rng(11)
    count = 2000
    samples = {width: 0.5 + rng.normal(0, 4e-3 / math.sqrt(width * 0.5), count) for width in mismatch.WIDTHS_UM}
    point = mismatch.fit_point(samples, 0.5, 0.1)
    # three standard errors of a pooled sigma over four fitted widths
    assert point.a_mv_um == pytest.approx(4.0, rel=3 * mismatch.relative_error(count, 4))
    assert point.b_mv < 0.3
    assert point.fitted == 4


def test_fit_separates_the_area_term_from_the_per_instance_term():
    point = mismatch.fit_point(pelgrom(3.8, 2.4, mismatch.WIDTHS_UM, 0.13), 0.13, 1.0)
    assert point.a_mv_um == pytest.approx(3.8, rel=1e-6)
    assert point.b_mv == pytest.approx(2.4, rel=1e-6)
    assert point.residual < 1e-6


def test_narrow_widths_stay_out_of_the_fit():
    samples = pelgrom(3.5, 0.0, mismatch.WIDTHS_UM, 0.15, scale={1.0: 1.5, 2.0: 1.3})
    point = mismatch.fit_point(samples, 0.15, 0.01)
    assert point.a_mv_um == pytest.approx(3.5, rel=1e-6)
    assert point.sigma_mv[0] == pytest.approx(1.5 * 3.5 / math.sqrt(0.15), rel=1e-9)


@pytest.mark.parametrize("widths, fitted", [((4.99, 10.0, 20.0, 40.0), 3), ((5.0, 10.0, 20.0), 3)])
def test_widths_at_the_fit_minimum_count(widths, fitted):
    assert mismatch.fit_point(pelgrom(4.0, 0.0, widths, 1.0), 1.0, 0.1).fitted == fitted


def test_fewer_than_three_fitted_widths_fail():
    with pytest.raises(mismatch.MismatchError, match="2 widths at or above 5 um"):
        mismatch.fit_point(pelgrom(4.0, 0.0, (4.99, 10.0, 20.0), 1.0), 1.0, 0.1)


@pytest.mark.parametrize("count, passes", [(mismatch.MIN_INSTANCES, True), (mismatch.MIN_INSTANCES - 1, False)])
def test_instance_count_limit(count, passes):
    samples = pelgrom(4.0, 0.0, (5.0, 10.0, 20.0), 1.0, count=count)
    if passes:
        assert mismatch.fit_point(samples, 1.0, 0.1).instances == count
    else:
        with pytest.raises(mismatch.MismatchError, match="at least 20 are needed"):
            mismatch.fit_point(samples, 1.0, 0.1)


@pytest.mark.parametrize("scale", [{5.0: 1.15, 40.0: 0.95}, {5.0: 0.95, 40.0: 1.15}])
def test_residual_is_the_worst_width_whichever_it_is(scale):
    samples = pelgrom(4.0, 0.0, (5.0, 10.0, 20.0, 40.0), 1.0, scale=scale)
    point = mismatch.fit_point(samples, 1.0, 0.1)
    model = np.sqrt((point.a_mv_um**2 / (np.array(point.widths) * 1.0)) + point.b_mv**2)
    misses = np.abs(np.array(point.sigma_mv) / model - 1)
    assert point.residual == pytest.approx(misses.max(), rel=1e-9)
    assert point.residual > 0.02


def test_residual_limit_is_a_bound():
    samples = pelgrom(4.0, 0.0, (5.0, 10.0, 20.0, 40.0), 1.0, scale={10.0: 1.1})
    residual = mismatch.fit_point(samples, 1.0, 0.1).residual
    assert mismatch.fit_point(samples, 1.0, 0.1, residual_limit=residual * 1.001).residual == residual
    with pytest.raises(mismatch.MismatchError, match="misses a width"):
        mismatch.fit_point(samples, 1.0, 0.1, residual_limit=residual * 0.999)


@pytest.mark.parametrize("samples, message", [
    ({}, "no widths"),
    ({5.0: [], 10.0: [], 20.0: []}, "0 gate voltages"),
    ({5.0: np.full(50, 0.4), 10.0: np.full(50, 0.4), 20.0: np.full(50, 0.4)}, "no spread"),
    ({5.0: np.r_[np.full(49, 0.4), np.nan], 10.0: np.ones(50), 20.0: np.ones(50)}, "NaN or inf"),
    ({5.0: ["0.4 V"] * 50, 10.0: np.ones(50), 20.0: np.ones(50)}, "not numbers"),
    ({5.0: np.ones((10, 5)), 10.0: np.ones(50), 20.0: np.ones(50)}, "gate voltages, at least"),
    ({-5.0: np.ones(50), 10.0: np.ones(50), 20.0: np.ones(50)}, "must be positive numbers"),
    ({"5": np.ones(50), 10.0: np.ones(50), 20.0: np.ones(50)}, "must be positive numbers"),
])
def test_missing_garbled_or_empty_samples_fail(samples, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.fit_point(samples, 1.0, 0.1)


@pytest.mark.parametrize("sigma, passes", [(1.1e-5, True), (0.9e-5, False)])
def test_spread_within_the_solver_tolerance_counts_as_mismatch_off(sigma, passes):
    samples = {5.0: exact(sigma, 50, 1), 10.0: exact(1e-3, 50, 2), 20.0: exact(0.7e-3, 50, 3)}
    if passes:
        assert mismatch.sample_sigma(samples[5.0], "case")[0] == pytest.approx(sigma)
    else:
        with pytest.raises(mismatch.MismatchError, match="no spread"):
            mismatch.fit_point(samples, 1.0, 0.1)


def test_spread_that_does_not_fall_with_area_fails():
    samples = {width: exact(2e-3, 100, index) for index, width in enumerate((5.0, 10.0, 20.0))}
    with pytest.raises(mismatch.MismatchError, match="does not fall with area"):
        mismatch.fit_point(samples, 1.0, 0.1)


# raw files
def write_raw(path, vectors, points=2):
    names = list(vectors)
    lines = ["Title: test", "Date: none", "Command: ngspice-45", "Plotname: DC transfer characteristic",
             "Flags: real", f"No. Variables: {len(names) + 1}", f"No. Points: {points}", "Variables:",
             "\t0\tv(v-sweep)\tvoltage"]
    lines += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
              for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]!r}")
        lines += [f"\t{float(vectors[name][point])!r}" for name in names]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_vectors(**changes):
    # two devices of W = 5 um at 0.1 and 1 uA/um, at tt where VDS is 0.9 V
    vectors = {"v(j)": [-1.0, 0.0]}
    for number, gate in ((1, (0.40, 0.46)), (2, (0.41, 0.47))):
        vectors[f"v(g{number})"] = gate
        vectors[f"i(vd{number})"] = [-5e-7, -5e-6]
        probe = f"@m.x{number}.msky130_fd_pr__nfet_01v8"
        vectors[f"{probe}[gm]"] = [1.2e-5, 1e-4]
        vectors[f"i({probe}[id])"] = [5e-7, 5e-6]
        vectors[f"v({probe}[vdsat])"] = [0.05, 0.08]
    vectors.update(changes)
    return {name: value for name, value in vectors.items() if value is not None}


def read_case(path):
    kit = kits.get("sky130")
    return mismatch.read_sweep(path, kit, kits.corner(kit, "tt"), 0.5, (5.0,), 2, 101, decades=(-1.0, 0.0, 1.0))


def test_sweep_is_read_by_width_and_density(tmp_path):
    sweep = read_case(write_raw(tmp_path / "mismatch.raw", sweep_vectors()))
    assert sweep.densities == (0.1, 1.0)
    assert sweep.vgs[5.0, 1.0] == pytest.approx([0.46, 0.47])
    assert sweep.gm_id[5.0, 0.1] == pytest.approx(24.0)


@pytest.mark.parametrize("changes, message", [
    ({"i(vd2)": [-5e-7, -4e-6]}, "20.0% off the current fed in"),
    ({"i(vd1)": [-5.006e-7, -5e-6]}, "0.1% off the current fed in"),
    ({"v(@m.x1.msky130_fd_pr__nfet_01v8[vdsat])": [0.05, 0.9]}, "leaves saturation"),
    ({"v(j)": [-1.0, 0.5]}, "swept currents differ"),
    ({"v(g2)": None}, "vector v\\(g2\\) is not in"),
    ({"v(g1)": [0.4, float("nan")]}, "expected 2 numbers"),
])
def test_bad_sweep_fails(tmp_path, changes, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        read_case(write_raw(tmp_path / "mismatch.raw", sweep_vectors(**changes)))


def test_current_within_tolerance_passes(tmp_path):
    read_case(write_raw(tmp_path / "mismatch.raw", sweep_vectors(**{"i(vd1)": [-5.004e-7, -5e-6]})))


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="not found"):
        read_case(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\n\x00\x17 not a raw file")
    with pytest.raises(mismatch.MismatchError, match="can't be read|holds 0 plots"):
        read_case(garbled)


# decks
@pytest.mark.parametrize("kit_name, section", [("sky130", "sky130.lib.spice ss_mm"),
                                               ("sg13g2", "cornerMOSlv.lib mos_ss_mismatch")])
def test_deck_loads_the_kits_own_mismatch_section(kit_name, section):
    kit = kits.get(kit_name)
    deck = mismatch.render(kit, kits.corner(kit, "ss_hot"), 0.5, (5.0, 10.0), 3, 7)
    assert section in deck
    assert ".option seed=7" in deck and ".temp 125" in deck
    instances = [line for line in deck.splitlines() if line.startswith("X")]
    assert len(instances) == 6 and not any(re.search(r"\bm\s*=", line) for line in instances)

    # the kit's library must hold that section, or ngspice would run without mismatch
    path, name = mismatch.library(kit, "ss").split()[1:]
    assert re.search(rf"^\.lib\s+{name}\s*$", Path(path).read_text(), re.IGNORECASE | re.MULTILINE)


# committed coefficients
def coefficients_file(path, a=lambda length, density: 3.0 + 0.2 / length, b=lambda length, density: 0.0,
                      lengths=(0.15, 0.5, 1.0, 4.0), densities=(0.01, 0.1, 1.0, 10.0), **changes):
    points = [{"length_um": length, "density_ua_per_um": density, "a_mv_um": a(length, density),
               "b_mv": b(length, density)} for length in lengths for density in densities]
    entry = {"lengths_um": list(lengths), "densities_ua_per_um": list(densities), "fit_min_width_um": 5.0,
             "corners": {corner.name: {"points": [dict(point) for point in points]}
                         for corner in kits.get("sky130").corners()}}
    contents = {"format": mismatch.FORMAT, "kits": {"sky130": entry}}
    for change in changes.get("edits", []):
        change(contents)
    path.write_text(yaml.safe_dump(contents))
    return path


def test_four_times_the_area_halves_sigma(tmp_path):
    path = coefficients_file(tmp_path / "mismatch.yaml")
    small = mismatch.sigma_vgs("sky130", "tt", 5.0, 1.0, 1e-6, path=path)
    assert mismatch.sigma_vgs("sky130", "tt", 20.0, 1.0, 4e-6, path=path) == pytest.approx(small / 2, rel=1e-12)
    assert small == pytest.approx(3.2e-3 / math.sqrt(5.0), rel=1e-12)


def test_per_instance_term_falls_with_the_unit_count(tmp_path):
    path = coefficients_file(tmp_path / "mismatch.yaml", b=lambda length, density: 2.0)
    one = mismatch.sigma_vgs("sky130", "tt", 10.0, 1.0, 1e-6, path=path)
    assert one == pytest.approx(1e-3 * math.sqrt(3.2**2 / 10 + 4.0), rel=1e-12)
    # four units of the same unit geometry: both terms fall fourfold in variance
    assert mismatch.sigma_vgs("sky130", "tt", 40.0, 1.0, 4e-6, units=4, path=path) == pytest.approx(one / 2)


def test_committed_file_halves_sigma_for_four_times_the_units():
    one = mismatch.sigma_vgs("sg13g2", "ss_hot", 10.0, 0.13, 2e-6, path=COMMITTED)
    assert mismatch.sigma_vgs("sg13g2", "ss_hot", 40.0, 0.13, 8e-6, units=4, path=COMMITTED) == \
        pytest.approx(one / 2, rel=1e-9)


def test_interpolation_in_inverse_length_and_log_density(tmp_path):
    path = coefficients_file(tmp_path / "mismatch.yaml", a=lambda length, density: 3.0 + 0.2 / length
                             + 0.1 * math.log10(density))
    coefficients = mismatch.load("sky130", "tt", path)
    assert coefficients.at(0.25, 0.1) == pytest.approx((3.0 + 0.8 - 0.1, 0.0))
    assert coefficients.at(2.0, 10 ** -1.5)[0] == pytest.approx(3.0 + 0.1 - 0.15)


def test_below_the_lowest_density_the_weak_inversion_value_holds(tmp_path):
    path = coefficients_file(tmp_path / "mismatch.yaml", a=lambda length, density: 3.0 + math.log10(density / 0.01))
    coefficients = mismatch.load("sky130", "tt", path)
    assert coefficients.at(1.0, 0.001)[0] == pytest.approx(3.0)


@pytest.mark.parametrize("width, length, current, message", [
    (10.0, 0.1499, 1e-6, "L = 0.1499 um lies outside"),
    (10.0, 4.001, 1e-6, "L = 4.001 um lies outside"),
    (10.0, 1.0, 100.1e-6, "lies above the fitted 10 uA/um"),
    (4.99, 1.0, 1e-6, "unit width 4.99 um lies below"),
    (10.0, 1.0, 0.0, "must be positive"),
    (10.0, 1.0, float("nan"), "must be numbers"),
])
def test_lookups_past_the_fitted_range_fail(tmp_path, width, length, current, message):
    path = coefficients_file(tmp_path / "mismatch.yaml")
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.sigma_vgs("sky130", "tt", width, length, current, path=path)


@pytest.mark.parametrize("width, length, current", [(5.0, 0.15, 1e-6), (10.0, 4.0, 100e-6)])
def test_lookups_at_the_fitted_bounds_pass(tmp_path, width, length, current):
    path = coefficients_file(tmp_path / "mismatch.yaml")
    assert mismatch.sigma_vgs("sky130", "tt", width, length, current, path=path) > 0


def drop_point(contents):
    contents["kits"]["sky130"]["corners"]["tt"]["points"].pop()


def double_point(contents):
    points = contents["kits"]["sky130"]["corners"]["tt"]["points"]
    points[-1] = dict(points[0])


def negative_a(contents):
    contents["kits"]["sky130"]["corners"]["tt"]["points"][3]["a_mv_um"] = -1.0


def text_b(contents):
    contents["kits"]["sky130"]["corners"]["tt"]["points"][3]["b_mv"] = "small"


def other_format(contents):
    contents["format"] = mismatch.FORMAT + 1


def no_corner(contents):
    del contents["kits"]["sky130"]["corners"]["tt"]


@pytest.mark.parametrize("edit, message", [
    (drop_point, "1 points of sky130 tt are missing"),
    (double_point, "is given twice"),
    (negative_a, "not a positive number"),
    (text_b, "not a non-negative number"),
    (other_format, "has format 2"),
    (no_corner, "no complete entry for sky130 at tt"),
])
def test_bad_coefficients_file_fails(tmp_path, edit, message):
    path = coefficients_file(tmp_path / "mismatch.yaml", edits=[edit])
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.sigma_vgs("sky130", "tt", 10.0, 1.0, 1e-6, path=path)


def test_missing_garbled_or_empty_coefficients_file_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="not found"):
        mismatch.load("sky130", "tt", tmp_path / "absent.yaml")
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("kits: {sky130: [unclosed\n")
    with pytest.raises(mismatch.MismatchError, match="not readable as YAML"):
        mismatch.load("sky130", "tt", garbled)
    empty = tmp_path / "empty.yaml"
    empty.write_text("")
    with pytest.raises(mismatch.MismatchError, match="holds no kits"):
        mismatch.load("sky130", "tt", empty)
    with pytest.raises(mismatch.MismatchError, match="no coefficients for sg13g2"):
        mismatch.load("sg13g2", "tt", coefficients_file(tmp_path / "mismatch.yaml"))


def test_unknown_kit_or_corner_fails():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        mismatch.sigma_vgs("nokit", "tt", 10.0, 1.0, 1e-6, path=COMMITTED)
    with pytest.raises(kits.KitError, match="no corner 'nocorner'"):
        mismatch.sigma_vgs("sky130", "nocorner", 10.0, 1.0, 1e-6, path=COMMITTED)


def test_committed_file_covers_every_corner_of_both_kits():
    first = COMMITTED.read_text().splitlines()[0]
    assert first.startswith("# Generated by `ellfoldsize mismatch`")
    for name in kits.KITS:
        for corner in kits.get(name).corners():
            coefficients = mismatch.load(name, corner.name, COMMITTED)
            assert coefficients.lengths_um == tuple(kits.get(name).lengths_um)


def test_sigma_current_is_gm_over_id_times_sigma_vgs():
    table = gmid.load("sky130", "nmos", "tt")
    vgs = table.vgs_at(15e-6, 20.0, 4.0, 0.4, 0.0)
    expected = table.gm_id(4.0, vgs, 0.4, 0.0) * mismatch.sigma_vgs("sky130", "tt", 20.0, 4.0, 15e-6)
    assert mismatch.sigma_current("sky130", "tt", 20.0, 4.0, 15e-6, 0.4) == pytest.approx(expected, rel=1e-12)


def test_cli_refuses_an_unknown_kit_and_writes_nothing(tmp_path):
    for arguments, message in ((["--kit", "nokit"], "unknown kit 'nokit'"),
                               (["--kit", "sky130", "--jobs", "0"], "--jobs must be at least 1")):
        out = tmp_path / "mismatch.yaml"
        result = subprocess.run([sys.executable, "-m", "ellfoldsize", "mismatch", *arguments, "--out", str(out),
                                 "--work", str(tmp_path / "work")], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 2
        assert message in result.stderr
        assert not out.exists() and not (tmp_path / "work").exists()


# one real run against the committed coefficient
def test_ngspice_sample_agrees_with_the_committed_coefficient(tmp_path):
    kit = kits.get("sky130")
    count, seed = 400, 101
    sweep, _ = mismatch.run_sweep(kit, kits.corner(kit, "tt"), 0.5, tmp_path, widths=(10.0,), instances=count,
                                  seed=seed, decades=(-1.0, 0.0, 1.0))
    measured = np.std(sweep.vgs[10.0, 0.1], ddof=1)
    committed = mismatch.sigma_vgs("sky130", "tt", 10.0, 0.5, 1e-6, path=COMMITTED)

    # The sample has its own seed, so it scatters independently of the committed fit. We allow three
    # standard errors of both sigmas together, plus the fit's own residual at that point.
    entry = yaml.safe_load(COMMITTED.read_text())["kits"]["sky130"]
    point = next(row for row in entry["corners"]["tt"]["points"]
                 if row["length_um"] == 0.5 and row["density_ua_per_um"] == 0.1)
    fitted = sum(width >= entry["fit_min_width_um"] for width in entry["widths_um"])
    spread = math.hypot(1 / math.sqrt(2 * (count - 1)), mismatch.relative_error(entry["instances"], fitted))
    assert measured / committed == pytest.approx(1.0, abs=3 * spread + point["residual"])
