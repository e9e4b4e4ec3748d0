import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

from ellfoldsize.benches import dc_post
from post_checks import fails, figures, in_process

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SKY130_LIMITS = "signoff/folding_sky130.limits.toml"
SG13G2_LIMITS = "signoff/folding_sg13g2.limits.toml"
TAPS = "v(ref1),v(ref2),v(ref3)"
LADDER = ",".join(f"v(tap{index})" for index in range(1, 10))
LADDER_ERRORS_MV = [2.01, -1.99, 0.0, 1.99, -2.01, 0.0, 0.5]


def simulate(deck, folder, *defines):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)

    # -n keeps a user's .spiceinit out; the thread limit keeps ngspice's OpenMP to one thread
    command = ["ngspice", "-b", "-n"]
    for define in defines:
        command += ["-D", define]
    result = subprocess.run(
        command + [str(CASES / deck)],
        cwd=folder,
        env=dict(os.environ, OMP_THREAD_LIMIT="1"),
        capture_output=True,
        text=True,
    )
    raw = folder / "amp_dc.raw"
    assert result.returncode == 0, result.stdout + result.stderr
    assert raw.is_file(), result.stdout + result.stderr
    return folder


def arguments(raw="amp_dc.raw", diff="idiff", taps=TAPS, limits=SKY130_LIMITS, tails=None, design=None):
    listed = []
    for flag, value in (("--raw", raw), ("--input", "v(vin)"), ("--diff", diff), ("--taps", taps), ("--limits", limits),
                        ("--tails", tails), ("--design", design)):
        if value is not None:
            listed += [flag, str(value)]
    return listed


def post(signoff_dir, cwd=ROOT, **options):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, "-m", "ellfoldsize.benches.dc_post"] + arguments(**options)
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)


@pytest.fixture
def post_here(monkeypatch, capsys):
    return in_process(monkeypatch, capsys, dc_post.main, arguments)


def assert_fails(result, reason):
    fails(result, "dc_post", reason)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("dc_post")
    return {
        "three": simulate("dc_three.cir", base / "three"),
        "ascii": simulate("dc_three.cir", base / "ascii", "filetype=ascii"),
        "lost": simulate("dc_lost.cir", base / "lost"),
        "high_tap": simulate("dc_high_tap.cir", base / "high_tap"),
        "none": simulate("dc_none.cir", base / "none"),
        "ladder": simulate("dc_ladder.cir", base / "ladder"),
        "ladder_ascii": simulate("dc_ladder.cir", base / "ladder_ascii", "filetype=ascii"),
        "shorted": simulate("dc_shorted.cir", base / "shorted"),
    }


# figures
@pytest.mark.parametrize("run", ["three", "ascii"])
def test_clean_case(runs, run):
    values = figures(post(runs[run]))
    assert list(values) == ["crossings", "xerr_mv", "xerr1_mv", "xerr2_mv", "xerr3_mv", "span_v", "tap_headroom_mv",
                            "tap_err_mv"]
    assert values["crossings"] == [3]
    assert values["xerr_mv"] == pytest.approx([2.5, -5.0, 7.0], abs=0.01)
    assert [values[f"xerr{number}_mv"][0] for number in (1, 2, 3)] == values["xerr_mv"]
    assert values["span_v"] == pytest.approx([0.6045], abs=1e-5)
    assert values["tap_headroom_mv"] == pytest.approx([720.0], abs=0.01)
    assert values["tap_err_mv"] == pytest.approx([0.0], abs=1e-4)


def test_headroom_uses_the_lowest_corner_of_the_limits_file(runs):
    values = figures(post(runs["three"], limits=SG13G2_LIMITS))
    assert values["tap_headroom_mv"] == pytest.approx([180.0], abs=0.01)


def test_missing_crossing(runs):
    values = figures(post(runs["lost"]))
    assert values["crossings"] == [2]
    assert values["xerr_mv"] == pytest.approx([2.5, -5.0, -305.0], abs=0.01)
    assert values["xerr3_mv"] == pytest.approx([-305.0], abs=0.01)
    assert values["span_v"] == pytest.approx([0.2925], abs=1e-5)


def test_no_crossing_prints_no_error(runs):
    result = post(runs["none"])
    values = figures(result)
    assert result.returncode == 0
    assert values["crossings"] == [0]
    assert not any(name.startswith("xerr") for name in values)
    assert values["span_v"] == [0.0]
    assert "no crossing" in result.stderr


def test_tap_above_lowest_supply(runs):
    values = figures(post(runs["high_tap"]))
    assert values["crossings"] == [3]
    assert values["tap_headroom_mv"] == pytest.approx([-80.0], abs=0.01)
    assert values["tap_headroom_mv"][0] < 0


def test_raw_relative_to_working_folder_without_signoff_dir(runs):
    values = figures(post(None, limits=ROOT / SKY130_LIMITS, cwd=runs["three"]))
    assert values["crossings"] == [3]


def test_bare_current_name_and_full_name_agree(runs, post_here):
    assert figures(post_here(runs["three"], diff="i(idiff)")) == figures(post_here(runs["three"]))


# raw file
def test_missing_raw_file(tmp_path):
    assert_fails(post(tmp_path), "not found")


def test_missing_raw_file_ignores_working_folder(runs, tmp_path, post_here):
    # with SIGNOFF_DIR set, a raw file of the same name in the working folder must not be read
    assert_fails(post_here(tmp_path, cwd=runs["three"], limits=ROOT / SKY130_LIMITS), "not found")


def test_garbled_raw_file(tmp_path):
    (tmp_path / "amp_dc.raw").write_bytes(b"this is no raw file\n")
    assert_fails(post(tmp_path), "can't be read")


@pytest.mark.parametrize(
    "content",
    [b"", b"Title: x\nPlotname: DC transfer characteristic\n", bytes(range(256)) * 4],
    ids=["empty", "header only", "binary noise"],
)
def test_garbled_raw_file_variants(tmp_path, post_here, content):
    (tmp_path / "amp_dc.raw").write_bytes(content)
    assert_fails(post_here(tmp_path), "can't be read")


@pytest.mark.parametrize("cut", [1000, 8], ids=["short data", "one value short"])
def test_truncated_raw_file(runs, tmp_path, post_here, cut):
    data = (runs["three"] / "amp_dc.raw").read_bytes()
    (tmp_path / "amp_dc.raw").write_bytes(data[: len(data) - cut])
    assert_fails(post_here(tmp_path), "can't be read")


def test_missing_vector(runs):
    assert_fails(post(runs["three"], taps="v(ref1),v(ref2),v(ref9)"), "v\\(ref9\\) not in")


@pytest.mark.parametrize(
    "diff, taps, reason",
    [
        ("inoise", TAPS, "inoise not in"),
        ("idiff", "v(ref1),,v(ref3)", "empty name"),
        ("v(idiff)", TAPS, "v\\(idiff\\) not in"),
    ],
    ids=["diff", "empty name", "wrong type"],
)
def test_missing_vector_variants(runs, post_here, diff, taps, reason):
    assert_fails(post_here(runs["three"], diff=diff, taps=taps), reason)


def test_tap_that_moves_over_the_sweep(runs, post_here):
    assert_fails(post_here(runs["three"], taps="v(ref1),v(vin),v(ref3)"), "moves by")


@pytest.mark.parametrize("drift, passes", [(0.9e-6, True), (1.1e-6, False)])
def test_tap_drift_limit(drift, passes):
    wave = 0.6 + np.linspace(0.0, drift, 101)
    if passes:
        assert dc_post.tap_voltage(wave, "v(ref2)") == pytest.approx(0.6 + drift / 2, abs=1e-12)
    else:
        with pytest.raises(dc_post.PostError, match="moves by"):
            dc_post.tap_voltage(wave, "v(ref2)")


def test_tap_with_nan_fails():
    with pytest.raises(dc_post.PostError, match="NaN"):
        dc_post.tap_voltage(np.array([0.6, np.nan, 0.6]), "v(ref2)")


def test_tap_outside_the_sweep(runs, post_here):
    assert_fails(post_here(runs["three"], taps="v(ref1),v(ref2),v(ref4)"), "outside the sweep")


def test_missing_option(runs):
    assert_fails(post(runs["three"], diff=None), "bad command line")


# limits file
NO_CORNERS = 'kind = "analog"\nkit = "nokit"\n[[spec]]\nname = "crossings"\nfigure = "dc.crossings"\nmin = 9\n'


def write_limits(folder, text):
    path = folder / "limits.toml"
    path.write_text(text)
    return path


def test_limits_file_without_corners(runs, tmp_path):
    assert_fails(post(runs["three"], limits=write_limits(tmp_path, NO_CORNERS)), "no \\[\\[corner\\]\\]")


def test_missing_limits_file(runs, tmp_path, post_here):
    assert_fails(post_here(runs["three"], limits=tmp_path / "nokit.limits.toml"), "not found")


@pytest.mark.parametrize(
    "text, reason",
    [
        ('kind = "analog"\ncorner = []\n', "no \\[\\[corner\\]\\]"),
        ('corner = "tt"\n', "no \\[\\[corner\\]\\]"),
        ('[[corner]]\nname = "tt"\nvdd = 1.8\n[[corner\n', "can't be read"),
        ('[[corner]]\nname = "tt"\ntemp = 27\n', "corner tt .* no numeric vdd"),
        ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n[[corner]]\nname = "ss"\nvdd = "1.62"\n',
         "corner ss .* no numeric vdd"),
        ('[[corner]]\nname = "tt"\nvdd = true\n', "no numeric vdd"),
        ('[[corner]]\nname = "tt"\nvdd = nan\n', "no numeric vdd"),
    ],
    ids=["empty corners", "corner not a table", "garbled", "no vdd", "text vdd", "bool vdd", "nan vdd"],
)
def test_bad_limits_file(runs, tmp_path, post_here, text, reason):
    assert_fails(post_here(runs["three"], limits=write_limits(tmp_path, text)), reason)


def test_binary_limits_file(runs, tmp_path, post_here):
    path = tmp_path / "limits.toml"
    path.write_bytes(b"\xff\xfe\x00garbage")
    assert_fails(post_here(runs["three"], limits=path), "can't be read")


# block figures: supply, tails and swing
def test_swing_between_adjacent_taps():
    sweep = np.linspace(0.0, 0.4, 401)
    current = np.sin(sweep / 0.1 * np.pi) * 5e-6
    values = dc_post.swing_pct(sweep, current, [0.0, 0.1, 0.2, 0.3, 0.4], 10e-6)
    assert values == pytest.approx([50.0] * 4, rel=1e-6)


@pytest.mark.parametrize("peaks", [(1e-6, 3e-6), (3e-6, 1e-6)], ids=["rising", "falling"])
def test_swing_keeps_each_interval_apart(peaks):
    sweep = np.linspace(0.0, 0.2, 201)
    current = np.where(sweep < 0.1, peaks[0], -peaks[1]) * np.abs(np.sin(sweep / 0.1 * np.pi))
    values = dc_post.swing_pct(sweep, current, [0.0, 0.1, 0.2], 10e-6)
    assert values == pytest.approx([peaks[0] / 1e-7, peaks[1] / 1e-7], rel=1e-3)


@pytest.mark.parametrize("tail", [0.0, -1e-6], ids=["zero", "negative"])
def test_swing_needs_a_tail_current(tail):
    with pytest.raises(dc_post.PostError, match="not positive"):
        dc_post.swing_pct(np.linspace(0, 1, 11), np.zeros(11), [0.2, 0.8], tail)


def test_swing_without_samples_between_taps_is_nan():
    values = dc_post.swing_pct(np.array([0.0, 0.1, 0.5]), np.full(3, 1e-6), [0.05, 0.2, 0.3, 0.6], 1e-6)
    assert values[0] == pytest.approx(100.0)
    assert np.isnan(values[1])
    assert values[2] == pytest.approx(100.0)


@pytest.mark.parametrize("taps", [[0.0, 0.1, 0.1, 0.2], [0.0, 0.1, 0.10005, 0.2]], ids=["equal", "closer than a step"])
def test_swing_of_shorted_taps_is_nan(taps):
    sweep = np.linspace(0.0, 0.2, 201)
    values = dc_post.swing_pct(sweep, np.full(sweep.size, 5e-6), taps, 10e-6)
    assert values[0] == pytest.approx(50.0) and values[2] == pytest.approx(50.0)
    assert np.isnan(values[1])


def test_shorted_taps_print_failing_figures_and_keep_the_others(runs):
    result = post(runs["shorted"], taps="v(ref1),v(ref2),v(ref3),v(ref4)", tails="tail1")
    values = figures(result)
    assert result.returncode == 0
    assert values["crossings"] == [3]
    assert values["xerr_mv"] == pytest.approx([2.5, -5.0, -5.0, 7.0], abs=0.01)
    assert values["tail_ua"] == pytest.approx([10.0], abs=1e-4)
    assert values["tap_err_mv"] == pytest.approx([100.0, -100.0], abs=1e-4)
    swings = values["swing_pct"]
    assert len(swings) == 3
    assert np.isnan(swings[1])
    assert all(np.isfinite(swings[index]) and swings[index] > 0 for index in (0, 2))
    assert "nan" in [line.split(" = ")[1] for line in result.stdout.splitlines() if line.startswith("swing_pct")]
    notes = result.stderr.strip().splitlines()
    assert len(notes) == 1
    assert "v(ref2) at 0.6000 V and v(ref3) at 0.6000 V" in notes[0]
    assert "interval 2" in notes[0]


def test_shorted_note_names_the_taps_in_voltage_order(runs, post_here):
    result = post_here(runs["shorted"], taps="v(ref1),v(ref3),v(ref4),v(ref2)", tails="tail1")
    values = figures(result)
    assert np.isnan(values["swing_pct"][1])
    assert "v(ref2) at 0.6000 V and v(ref3) at 0.6000 V" in result.stderr


# each tail against the design's tail current: tail_dev_pct
def design_with_tail(folder, tail_ua):
    data = yaml.safe_load((ROOT / "designs" / "sg13g2.yaml").read_text())
    data["folding_block"]["tail_ua"] = tail_ua
    path = folder / f"tail_{tail_ua}.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


@pytest.mark.parametrize("tail_ua", [10.0, 9.5, 10.5, 10 / 1.05])
def test_tail_deviation_against_the_design(runs, tmp_path, post_here, tail_ua):
    # the case's one tail draws 10 uA
    values = figures(post_here(runs["shorted"], taps="v(ref1),v(ref2),v(ref3),v(ref4)", tails="tail1",
                               design=design_with_tail(tmp_path, tail_ua)))
    assert values["tail_dev_pct"] == pytest.approx([(10.0 / tail_ua - 1) * 100], abs=1e-4)


def test_no_tail_deviation_without_a_design(runs, post_here):
    values = figures(post_here(runs["shorted"], taps="v(ref1),v(ref2),v(ref3),v(ref4)", tails="tail1"))
    assert "tail_dev_pct" not in values and values["tail_ua"] == pytest.approx([10.0], abs=1e-4)


@pytest.mark.parametrize("design, reason", [
    ("designs/nokit.yaml", "--design: designs/nokit.yaml: no such design file"),
    ("tests/cases/garbled_design.yaml", "--design: tests/cases/garbled_design.yaml: not readable as YAML"),
    ("signoff/folding_sg13g2.limits.toml", "--design: signoff/folding_sg13g2.limits.toml: no kit named"),
])
def test_a_missing_or_garbled_design_fails(runs, post_here, design, reason):
    assert_fails(post_here(runs["shorted"], taps="v(ref1),v(ref2),v(ref3),v(ref4)", tails="tail1", design=design),
                 reason)


def test_a_design_without_tails_fails(runs, post_here):
    assert_fails(post_here(runs["shorted"], taps="v(ref1),v(ref2),v(ref3),v(ref4)", design="designs/sg13g2.yaml"),
                 "--design needs --tails")


# ladder linearity: tap_err_mv
@pytest.mark.parametrize("run", ["ladder", "ladder_ascii"])
def test_tap_error_against_the_line(runs, run):
    result = post(runs[run], taps=LADDER)
    values = figures(result)
    assert values["crossings"] == [9]
    assert values["tap_err_mv"] == pytest.approx(LADDER_ERRORS_MV, abs=1e-4)

    # TAP4 and TAP7 sit on the line to within rounding, and print no negative zero
    assert result.stdout.splitlines().count("tap_err_mv = 0.0000") == 2


def test_tap_error_just_past_and_just_inside_2_mv(runs, post_here):
    errors = figures(post_here(runs["ladder"], taps=LADDER))["tap_err_mv"]
    assert errors[0] > 2 and errors[4] < -2
    assert 0 < errors[3] < 2 and -2 < errors[1] < 0


def test_tap_error_follows_the_given_order(runs, post_here):
    backwards = ",".join(reversed(LADDER.split(",")))
    values = figures(post_here(runs["ladder"], taps=backwards))
    assert values["tap_err_mv"] == pytest.approx(LADDER_ERRORS_MV[::-1], abs=1e-4)


@pytest.mark.parametrize(
    "taps, errors",
    [([0.0, 0.103, 0.199, 0.3], [3.0, -1.0]), ([0.0, 0.099, 0.203, 0.3], [-1.0, 3.0])],
    ids=["larger first", "larger last"],
)
def test_tap_errors_keep_their_taps(taps, errors):
    assert dc_post.tap_errors_mv(taps) == pytest.approx(errors, abs=1e-9)
    assert dc_post.tap_errors_mv(taps[::-1]) == pytest.approx(errors[::-1], abs=1e-9)


def test_tap_error_line_runs_through_the_end_taps():
    # TAP9 8 mV high tilts the line, so every inner tap reads low by its share
    taps = [0.5 + 0.1 * index for index in range(9)]
    taps[8] += 0.008
    assert dc_post.tap_errors_mv(taps) == pytest.approx([-1.0 * index for index in range(1, 8)], abs=1e-9)


@pytest.mark.parametrize("count", [0, 1, 2])
def test_tap_errors_need_three_taps(count):
    assert dc_post.tap_errors_mv([0.1 * index for index in range(count)]) == []


@pytest.mark.parametrize("taps", ["v(tap1),v(tap9)", "v(tap5)"], ids=["two", "one"])
def test_few_taps_print_no_tap_error_and_a_note(runs, post_here, taps):
    result = post_here(runs["ladder"], taps=taps)
    values = figures(result)
    assert "tap_err_mv" not in values
    assert "crossings" in values
    assert "no tap_err_mv" in result.stderr


def test_three_taps_print_one_tap_error(runs, post_here):
    values = figures(post_here(runs["ladder"], taps="v(tap1),v(tap5),v(tap9)"))
    assert values["tap_err_mv"] == pytest.approx([1.99], abs=1e-4)


def test_missing_tap_column_fails(runs, post_here):
    assert_fails(post_here(runs["ladder"], taps=LADDER.replace("v(tap5)", "v(tap10)")), "v\\(tap10\\) not in")


def garble_column(source, folder, column, value):
    """Copies an ascii raw file with every value of one column replaced."""
    head, values = (source / "amp_dc.raw").read_text().split("Values:\n", 1)
    points = []
    for point in values.strip("\n").split("\n\n"):
        lines = point.split("\n")
        lines[column] = f"\t{value}"
        points.append("\n".join(lines))
    (folder / "amp_dc.raw").write_text(head + "Values:\n" + "\n\n".join(points) + "\n\n")
    return folder


# columns of the ascii raw: sweep, v(vin), idiff, then v(tap1) to v(tap9)
@pytest.mark.parametrize(
    "column, value, reason",
    [(4, "garbage", "can't be read"), (4, "nan", "NaN or inf"), (3, "nan", "NaN or inf"), (11, "1.3.0", "can't be read")],
    ids=["inner tap text", "inner tap nan", "first tap nan", "last tap garbled"],
)
def test_garbled_tap_column_fails(runs, tmp_path, post_here, column, value, reason):
    folder = garble_column(runs["ladder_ascii"], tmp_path, column, value)
    assert_fails(post_here(folder, taps=LADDER), reason)


def test_a_ladder_tap_moving_just_past_its_limit_fails():
    wave = np.array([1.0, 1.0 + 0.5e-3 + 1e-9])
    with pytest.raises(dc_post.PostError, match="moves by"):
        dc_post.tap_voltage(wave, "v(tap2)", 0.5e-3)
    assert dc_post.tap_voltage(np.array([1.0, 1.0 + 0.5e-3]), "v(tap2)", 0.5e-3) == pytest.approx(1.00025)


def test_nan_in_a_supply_vector_fails():
    with pytest.raises(dc_post.PostError, match="NaN or inf"):
        dc_post._finite(np.array([1e-6, np.nan]), "idd")


def test_swing_takes_exchanged_taps_in_voltage_order():
    sweep = np.linspace(0.0, 0.3, 301)
    current = np.sin(sweep / 0.1 * np.pi) * 5e-6
    exchanged = dc_post.swing_pct(sweep, current, [0.0, 0.2, 0.1, 0.3], 10e-6)
    assert exchanged == pytest.approx(dc_post.swing_pct(sweep, current, [0.0, 0.1, 0.2, 0.3], 10e-6))
