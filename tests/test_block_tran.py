import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ellfoldsize import block, cli, kits, netlist
from ellfoldsize.benches import block_run, block_tran, dc_post
from post_checks import fails, figures, in_process

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = "signoff/folding_sky130.limits.toml"
DESIGN = ROOT / "designs" / "sky130.yaml"
TAPS = "v(ref1),v(ref2),v(ref3)"
BLOCK_TAPS = ",".join(f"v(tap{index})" for index in range(1, 10))

# the case deck's sine: 1 MHz, analysed from its first peak at 250 ns
CASE_START_NS = 250
CASE_PERIOD_NS = 1000
CLEAN = {"centre": 0.6, "amplitude": 0.5, "delay": 0, "ref1": 0.3, "ref2": 0.6, "ref3": 0.9, "kick": 0,
         "f1": 0.3025, "f2": 0.595, "f3": 0.907, "f4": -1, "r1": 0.3025, "r2": 0.595, "r3": 0.907, "r4": -1}

# the delay and single-pole decks: a 5 MHz sine of 0.43 V about 1.22 V against nine taps 0.1 V apart
FAST_PERIOD_NS = 200
FAST_START_NS = 50
FAST_CENTRE = 1.22
FAST_AMPLITUDE = 0.43
FAST_TAPS = [0.82 + 0.1 * index for index in range(9)]
OMEGA = 2 * math.pi * 5e6
DELAYED = {"centre": FAST_CENTRE, "amplitude": FAST_AMPLITUDE, "damping": 0, "delay": 0, "offset": 0, "low": 0,
           "high": 0}


def simulate(folder, deck="tran_sine.cir", defaults=CLEAN, **changes):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    values = {**defaults, **changes}
    (folder / "case.inc").write_text(".param " + " ".join(f"{name}={value}" for name, value in values.items()) + "\n")
    shutil.copy(CASES / deck, folder)

    # -n keeps a user's .spiceinit out; the thread limit keeps ngspice's OpenMP to one thread
    result = subprocess.run(["ngspice", "-b", "-n", deck], cwd=folder,
                            env=dict(os.environ, OMP_THREAD_LIMIT="1"), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "tran.raw").is_file(), result.stdout + result.stderr
    return folder


def arguments(raw="tran.raw", diff="ifold", taps=TAPS, limits=LIMITS, start=CASE_START_NS, period=CASE_PERIOD_NS):
    listed = []
    for flag, value in (("--raw", raw), ("--input", "v(vin)"), ("--diff", diff), ("--taps", taps),
                        ("--limits", limits), ("--start-ns", start), ("--period-ns", period)):
        if value is not None:
            listed += [flag, str(value)]
    return listed


def post(signoff_dir, **options):
    env = dict(os.environ, SIGNOFF_DIR=str(signoff_dir))
    command = [sys.executable, "-m", "ellfoldsize.benches.block_tran"] + arguments(**options)
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.fixture
def post_here(monkeypatch, capsys):
    return in_process(monkeypatch, capsys, block_tran.main, arguments)


def assert_fails(result, reason):
    fails(result, "block_tran", reason)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("block_tran")
    cases = {
        "clean": {},
        "late": {"delay": "10n"},
        "lost_falling": {"f3": 1.3},
        "extra_rising": {"r4": 0.75},
        "none_falling": {"f1": -1, "f2": -1, "f3": -1},
        "one_falling": {"f2": -1, "f3": -1},
        "kick": {"kick": 0.002},
        "tap_above": {"centre": 0.9, "amplitude": 0.8, "ref3": 1.6201, "f3": 1.6201, "r3": 1.6201},
        "tap_below": {"centre": 0.9, "amplitude": 0.8, "ref3": 1.6199, "f3": 1.6199, "r3": 1.6199},
        "tap_outside": {"ref3": 1.2},
    }
    return {name: simulate(base / name, **changes) for name, changes in cases.items()}


# figures
def test_clean_case(runs):
    values = figures(post(runs["clean"]))
    assert list(values) == ["dyn_crossings", "dyn_xerr_mv", "dyn_delay_ns", "dyn_xerr_fit_mv", "tap_kick_mv",
                            "tap_headroom_mv"]
    assert values["dyn_crossings"] == [3, 3]
    assert values["dyn_xerr_mv"] == pytest.approx([2.5, -5.0, 7.0] * 2, abs=0.01)
    assert len(values["dyn_delay_ns"]) == 2
    assert len(values["dyn_xerr_fit_mv"]) == 6
    assert values["tap_kick_mv"] == [0.0]
    assert values["tap_headroom_mv"] == pytest.approx([720.0], abs=0.01)


def test_late_current_against_hand_calculation(runs):
    # The folded current follows the input 10 ns late, so the input at a crossing has moved on by
    # the sine's phase over 10 ns: up on the rising half and down on the falling half.
    values = figures(post(runs["late"]))
    phase = 2 * math.pi * 1e6 * 10e-9
    expected = []
    for sign in (1, -1):
        for zero, tap in zip((0.3025, 0.595, 0.907), (0.3, 0.6, 0.9)):
            start = math.asin((zero - 0.6) / 0.5)
            expected.append((0.6 + 0.5 * math.sin(start + sign * phase) - tap) * 1e3)
    assert values["dyn_crossings"] == [3, 3]
    assert values["dyn_xerr_mv"] == pytest.approx(expected, abs=0.05)

    # at the middle tap that is 0.5 V sin(phase), 31.4 mV, of opposite signs
    assert values["dyn_xerr_mv"][1] == pytest.approx(-5.0 + 31.4, abs=0.1)
    assert values["dyn_xerr_mv"][4] == pytest.approx(-5.0 - 31.4, abs=0.1)


def test_missing_crossing_on_the_falling_half(runs):
    values = figures(post(runs["lost_falling"]))
    assert values["dyn_crossings"] == [3, 2]
    assert values["dyn_xerr_mv"][:3] == pytest.approx([2.5, -5.0, 7.0], abs=0.01)
    assert values["dyn_xerr_mv"][3:] == pytest.approx([2.5, -5.0, -305.0], abs=0.01)


def test_extra_crossing_on_the_rising_half(runs):
    values = figures(post(runs["extra_rising"]))
    assert values["dyn_crossings"] == [4, 3]
    assert values["dyn_xerr_mv"] == pytest.approx([2.5, -5.0, 7.0] * 2, abs=0.01)


def test_half_without_crossing_prints_no_error(runs):
    result = post(runs["none_falling"])
    values = figures(result)
    assert values["dyn_crossings"] == [3, 0]
    assert values["dyn_xerr_mv"] == pytest.approx([2.5, -5.0, 7.0], abs=0.01)
    assert "no crossing of ifold on the falling half" in result.stderr
    assert "0 crossings of ifold on the falling half, fewer than 2, so it prints no delay fit" in result.stderr
    assert len(values["dyn_delay_ns"]) == 1
    assert len(values["dyn_xerr_fit_mv"]) == 3


def test_half_with_one_crossing_prints_no_fit(runs):
    result = post(runs["one_falling"])
    values = figures(result)
    assert values["dyn_crossings"] == [3, 1]
    assert len(values["dyn_xerr_mv"]) == 6
    assert "1 crossing of ifold on the falling half, fewer than 2, so it prints no delay fit" in result.stderr

    # the rising half's fit stands alone, as the clean case prints it
    clean = figures(post(runs["clean"]))
    assert values["dyn_delay_ns"] == clean["dyn_delay_ns"][:1]
    assert values["dyn_xerr_fit_mv"] == clean["dyn_xerr_fit_mv"][:3]


def test_late_current_moves_the_fitted_delay(runs):
    # the static errors stay, so the fit of the late case differs from the clean one by the 10 ns
    late = figures(post(runs["late"]))["dyn_delay_ns"]
    clean = figures(post(runs["clean"]))["dyn_delay_ns"]
    assert [a - b for a, b in zip(late, clean)] == pytest.approx([10.0, 10.0], abs=0.05)


@pytest.mark.parametrize("taps", [TAPS, "v(ref3),v(ref2),v(ref1)"], ids=["rising order", "falling order"])
def test_tap_with_kick_is_read_as_its_mean(runs, post_here, taps):
    values = figures(post_here(runs["kick"], taps=taps))
    errors = [2.5, -5.0, 7.0] if taps == TAPS else [7.0, -5.0, 2.5]
    assert values["dyn_xerr_mv"] == pytest.approx(errors * 2, abs=0.01)
    assert values["tap_kick_mv"] == pytest.approx([4.0], abs=0.01)


@pytest.mark.parametrize("taps", [TAPS, "v(ref3),v(ref2),v(ref1)"], ids=["rising order", "falling order"])
@pytest.mark.parametrize("run, headroom", [("tap_above", -0.1), ("tap_below", 0.1)])
def test_top_tap_against_the_lowest_supply(runs, post_here, taps, run, headroom):
    values = figures(post_here(runs[run], taps=taps))
    assert values["dyn_crossings"] == [3, 3]
    assert values["tap_headroom_mv"] == pytest.approx([headroom], abs=0.001)
    assert (values["tap_headroom_mv"][0] < 0) == (headroom < 0)


def test_crossing_exactly_at_a_sample():
    time = np.linspace(0.0, 500e-9, 501)
    vin = 0.6 + 0.5 * np.cos(2 * np.pi * 1e6 * time)
    falling = block_tran.half(time, vin, vin[200] - vin, 0.0, 500e-9, rising=False)
    assert falling[2][200] == 0.0
    report = block_tran.half_report(*falling, [vin[200] + 0.002])
    assert report.count == 1
    assert report.errors_mv[0] == pytest.approx(-2.0, abs=1e-9)

    # a zero touched from one side is no crossing
    touched = block_tran.half_report(time, vin, (vin - vin[200]) ** 2, [vin[200]])
    assert touched.count == 0


@pytest.mark.parametrize("rising", [True, False])
def test_half_that_turns_fails(rising):
    time = np.linspace(0.0, 1e-6, 1001)
    vin = 0.6 + 0.5 * np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(dc_post.PostError, match="not (rising|falling)"):
        block_tran.half(time, vin, vin - 0.6, 0.0, 1e-6, rising)


def test_tap_mean_is_time_weighted():
    time = np.array([0.0, 1.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0])
    mean, excursion = block_tran.tap_voltage(time, wave, "v(ref1)")
    assert mean == pytest.approx(2.5 / 3)
    assert excursion == 1.0


def test_tap_with_nan_fails():
    with pytest.raises(dc_post.PostError, match="NaN"):
        block_tran.tap_voltage(np.arange(3.0), np.array([0.6, np.nan, 0.6]), "v(ref2)")


# delay fit
@pytest.fixture(scope="module")
def delayed(tmp_path_factory):
    base = tmp_path_factory.mktemp("tran_delay")
    cases = {
        "delayed": {"delay": "3.2n"},
        "past": {"low": "10.05m", "high": "-10.05m"},
        "inside": {"low": "9.95m", "high": "-9.95m"},
        "offset": {"offset": "5m"},
        "damped": {"damping": "1e5"},
    }
    return {name: simulate(base / name, "tran_delay.cir", DELAYED, **changes) for name, changes in cases.items()}


@pytest.fixture(scope="module")
def poles(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tran_rc")
    shutil.copy(CASES / "tran_rc.cir", folder)
    result = subprocess.run(["ngspice", "-b", "-n", "tran_rc.cir"], cwd=folder,
                            env=dict(os.environ, OMP_THREAD_LIMIT="1"), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def fast(run, post_here=None, diff="ifold", taps=BLOCK_TAPS):
    options = {"diff": diff, "taps": taps, "start": FAST_START_NS, "period": FAST_PERIOD_NS}
    return post_here(run, **options) if post_here else post(run, **options)


def swept(offset, shift):
    """Input at the time the sine passed centre + offset, moved on by a phase shift, rising then falling."""
    phase = math.asin(offset / FAST_AMPLITUDE)
    return [FAST_CENTRE + FAST_AMPLITUDE * math.sin(phase + sign * shift) for sign in (1, -1)]


REVERSED = ",".join(reversed(BLOCK_TAPS.split(",")))


@pytest.mark.parametrize("taps", [BLOCK_TAPS, REVERSED], ids=["rising order", "falling order"])
def test_known_delay_is_found(delayed, post_here, taps):
    values = figures(fast(delayed["delayed"], post_here, taps=taps))
    order = FAST_TAPS if taps == BLOCK_TAPS else FAST_TAPS[::-1]
    assert values["dyn_crossings"] == [9, 9]
    assert values["dyn_delay_ns"] == pytest.approx([3.2, 3.2], abs=0.001)
    assert values["dyn_xerr_fit_mv"] == pytest.approx([0.0] * 18, abs=0.005)

    # the raw figures keep the delay: 0.43 V sin(2 pi 5 MHz 3.2 ns) is 43.2 mV at the middle tap
    expected = [[(swept(tap - FAST_CENTRE, OMEGA * 3.2e-9)[half] - tap) * 1e3 for tap in order] for half in (0, 1)]
    assert values["dyn_xerr_mv"] == pytest.approx(expected[0] + expected[1], abs=0.02)
    assert values["dyn_xerr_mv"][4] == pytest.approx(43.2, abs=0.05)
    assert values["dyn_xerr_mv"][13] == pytest.approx(-43.2, abs=0.05)


def test_input_pole_against_hand_calculation(poles, post_here):
    # A 50 MHz pole on a 5 MHz sine delays it by atan(0.1) / omega = 3.1726 ns and scales it by
    # 1/sqrt(1.01), so after the delay each crossing sits (tap - centre)(sqrt(1.01) - 1) off its tap.
    ratio = OMEGA / (2 * math.pi * 50e6)
    delay_ns = math.atan(ratio) / OMEGA * 1e9
    values = figures(fast(poles, post_here, diff="ifold_input"))
    assert delay_ns == pytest.approx(3.1726, abs=1e-4)
    assert values["dyn_delay_ns"] == pytest.approx([delay_ns] * 2, abs=0.002)
    fitted = [(tap - FAST_CENTRE) * (math.sqrt(1 + ratio ** 2) - 1) * 1e3 for tap in FAST_TAPS]
    assert values["dyn_xerr_fit_mv"] == pytest.approx(fitted * 2, abs=0.005)
    assert values["dyn_xerr_mv"][4] == pytest.approx(FAST_AMPLITUDE * math.sin(math.atan(ratio)) * 1e3, abs=0.02)


def test_pole_after_the_fold_reads_a_shorter_delay(poles, post_here):
    # Behind the fold the pole filters a signal that turns once a step, about 67.5 MHz at mid-span and
    # 25 MHz at the end taps, so each crossing is late by the pole's phase delay at that rate, 2.20 ns and
    # 2.95 ns, not by the 3.17 ns it gives the input's sine. The fit lands between them.
    def phase_delay(tap):
        rate = OMEGA * math.sqrt(FAST_AMPLITUDE ** 2 - (tap - FAST_CENTRE) ** 2) / (2 * 0.1)
        return math.atan(rate / 50e6) / (2 * math.pi * rate)

    values = figures(fast(poles, post_here, diff="ifold_output"))
    middle, end = phase_delay(FAST_CENTRE), phase_delay(FAST_TAPS[0])
    assert (middle * 1e9, end * 1e9) == pytest.approx((2.20, 2.95), abs=0.01)
    for delay in values["dyn_delay_ns"]:
        assert middle * 1e9 < delay < end * 1e9
    assert values["dyn_xerr_mv"][4] == pytest.approx(FAST_AMPLITUDE * math.sin(OMEGA * middle) * 1e3, abs=0.1)


@pytest.mark.parametrize("taps", [BLOCK_TAPS, REVERSED], ids=["rising order", "falling order"])
@pytest.mark.parametrize("run, error_mv", [("past", 10.05), ("inside", 9.95)])
def test_fit_against_the_row(delayed, post_here, taps, run, error_mv):
    # Opposite errors on taps 1 and 9 are symmetric about the middle, so no delay takes them away.
    values = figures(fast(delayed[run], post_here, taps=taps))
    assert values["dyn_delay_ns"] == pytest.approx([0.0, 0.0], abs=0.001)
    ends = [error_mv, -error_mv] if taps == BLOCK_TAPS else [-error_mv, error_mv]
    for half in (values["dyn_xerr_fit_mv"][:9], values["dyn_xerr_fit_mv"][9:]):
        assert [half[0], half[-1]] == pytest.approx(ends, abs=0.002)
        assert half[1:-1] == pytest.approx([0.0] * 7, abs=0.002)

    config = tomllib.loads((ROOT / "signoff" / "folding_sky130.toml").read_text())
    row = next(row for row in config["spec"] if row["name"] == "dynamic_crossing_error_fit")
    inside = all(row["min"] <= error <= row["max"] for error in values["dyn_xerr_fit_mv"])
    assert inside == (run == "inside")


def test_common_offset_is_absorbed_by_the_fit(delayed):
    # A known miss of the fit: every zero 5 mV high reads as a delay of opposite sign on the two halves,
    # and what is left stays within 3 mV. The dc bench's crossing_error row still sees the offset.
    values = figures(fast(delayed["offset"]))
    assert values["dyn_xerr_mv"] == pytest.approx([5.0] * 18, abs=0.01)
    rising, falling = values["dyn_delay_ns"]
    assert rising == pytest.approx(-falling, abs=0.001)
    assert rising == pytest.approx(0.443, abs=0.005)
    assert max(abs(error) for error in values["dyn_xerr_fit_mv"]) < 3.0


def test_input_that_does_not_repeat_fails(delayed, post_here):
    assert_fails(fast(delayed["damped"], post_here), "input does not repeat over the analysed period")


@pytest.mark.parametrize("first, second", [(-20.0, 30.0), (30.0, -20.0)], ids=["deeper later", "deeper earlier"])
def test_least_delay_takes_the_deeper_minimum(first, second):
    def cost(delay):
        return min((delay - first) ** 2 + 5.0, (delay - second) ** 2)

    assert block_tran.least_delay(cost, 50.0) == pytest.approx(second, abs=1e-5)


def test_fit_figures_print_no_negative_zero():
    assert [block_tran.unsigned_zero(value) for value in (-4e-5, -6e-5, 0.0)] == ["0.0000", "-0.0001", "0.0000"]


def test_least_delay_refuses_a_nan_cost():
    with pytest.raises(dc_post.PostError, match="NaN or inf"):
        block_tran.least_delay(lambda delay: float("nan") if delay > 10 else delay ** 2, 50.0)


def test_fit_at_the_edge_of_its_range_is_flagged():
    period = 200e-9
    time = np.linspace(0.0, 250e-9, 12501)
    vin = FAST_CENTRE + FAST_AMPLITUDE * np.sin(OMEGA * time)
    read = block_tran.periodic_input(time, vin, 50e-9, period)

    # Rising crossings one delay late on the lower five taps. With all nine, a delay past a quarter period
    # fits the falling phase of the mirrored taps exactly, 60 ns as -40 ns.
    taps = np.array(FAST_TAPS[:5])
    for delay, at_edge in ((3.2e-9, False), (60e-9, True)):
        times = 200e-9 + np.arcsin((taps - FAST_CENTRE) / FAST_AMPLITUDE) / OMEGA + delay
        fitted_delay, _, flagged = block_tran.fit_delay(times, read, taps, period)
        assert flagged == at_edge
        if not at_edge:
            assert fitted_delay == pytest.approx(delay, abs=1e-12)

    nine = np.array(FAST_TAPS)
    times = 200e-9 + np.arcsin((nine - FAST_CENTRE) / FAST_AMPLITUDE) / OMEGA + 60e-9
    fitted_delay, fitted, flagged = block_tran.fit_delay(times, read, nine, period)
    assert (fitted_delay, flagged) == (pytest.approx(-40e-9, abs=1e-12), False)
    assert np.abs(fitted.errors_mv).max() < 1e-3


# inputs that must fail
def test_missing_raw_file(tmp_path):
    assert_fails(post(tmp_path), "not found")


def test_garbled_raw_file(tmp_path):
    (tmp_path / "tran.raw").write_bytes(b"this is no raw file\n")
    assert_fails(post(tmp_path), "can't be read")


def test_truncated_raw_file(runs, tmp_path, post_here):
    data = (runs["clean"] / "tran.raw").read_bytes()
    (tmp_path / "tran.raw").write_bytes(data[: len(data) - 1000])
    assert_fails(post_here(tmp_path), "can't be read")


@pytest.mark.parametrize(
    "diff, taps, reason",
    [
        ("ifold", "v(ref1),v(ref2),v(ref9)", "v\\(ref9\\) not in"),
        ("inoise", TAPS, "inoise not in"),
        ("ifold", "v(ref1),,v(ref3)", "empty name"),
    ],
    ids=["tap", "diff", "empty name"],
)
def test_missing_vector(runs, post_here, diff, taps, reason):
    assert_fails(post_here(runs["clean"], diff=diff, taps=taps), reason)


def test_dc_sweep_has_no_time(tmp_path, post_here):
    shutil.copy(CASES / "dc_three.cir", tmp_path)
    result = subprocess.run(["ngspice", "-b", "-n", "dc_three.cir"], cwd=tmp_path,
                            env=dict(os.environ, OMP_THREAD_LIMIT="1"), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert_fails(post_here(tmp_path, raw="amp_dc.raw", diff="idiff"), "vector time not in")


@pytest.mark.parametrize(
    "start, period, reason",
    [
        (100, CASE_PERIOD_NS, "input is not rising between 600 ns and 1100 ns"),
        (CASE_START_NS, 1100, "ends at 1250 ns"),
        (CASE_START_NS, 0, "--period-ns 0.0 is not a positive number"),
        ("nan", CASE_PERIOD_NS, "--start-ns nan is not a positive number"),
        (CASE_START_NS, "200n", "bad command line"),
    ],
    ids=["off the peak", "too long", "zero period", "nan start", "suffix"],
)
def test_bad_window(runs, post_here, start, period, reason):
    assert_fails(post_here(runs["clean"], start=start, period=period), reason)


def test_tap_outside_the_swing(runs, post_here):
    assert_fails(post_here(runs["tap_outside"]), "tap 1.2 V lies outside the input's swing")


def test_missing_limits_file(runs, tmp_path, post_here):
    assert_fails(post_here(runs["clean"], limits=tmp_path / "nokit.limits.toml"), "not found")


# deck and configuration
@pytest.fixture(scope="module")
def drawn():
    return block.load(DESIGN)


def test_rendered_deck(drawn, tmp_path):
    text = block_tran.render(drawn, DESIGN, tmp_path).read_text()
    lines = text.splitlines()
    assert lines[0].startswith("tran:")
    assert not [line for line in lines if re.match(r"\s*\.(lib|include|model|temp)\b", line, re.IGNORECASE)]

    low, high = netlist.block_sweep(drawn)
    sine = re.search(r"^VIN vin 0 SIN\((\S+) (\S+) 5meg 0 0 0\)$", text, re.MULTILINE)
    assert sine, text
    assert float(sine.group(1)) == pytest.approx((low + high) / 2, abs=1e-6)
    assert float(sine.group(2)) == pytest.approx((high - low) / 2, abs=1e-6)
    assert float(sine.group(1)) - float(sine.group(2)) == pytest.approx(low, abs=2e-6)
    assert "tran 16p 250n 0 16p" in lines
    assert f"write tran.raw v(vin) ifold {BLOCK_TAPS.replace(',', ' ')}" in lines
    assert f"VTAP9 tap9 0 {drawn.config.taps_v[-1]:g}" in lines


def test_step_resolves_under_half_a_millivolt(drawn):
    # steepest input move within one step, at the sine's zero crossing
    _, amplitude = block_tran.sine(drawn)
    for frequency in (block_tran.FREQUENCY_MHZ, 0.002):
        step = block_tran.timing(frequency)["step_ps"] * 1e-12
        assert 2 * math.pi * frequency * 1e6 * amplitude * step < 0.5e-3


def test_timing_refuses_a_zero_frequency():
    with pytest.raises(ValueError, match="not positive"):
        block_tran.timing(0)


def test_signoff_bench_matches_the_deck():
    config = tomllib.loads((ROOT / "signoff" / "folding_sky130.toml").read_text())
    bench = [entry for entry in config["bench"] if entry["name"] == "tran"]
    assert len(bench) == 1
    assert bench[0]["deck"] == "build/benches/tran.sp"
    timing = block_tran.timing()
    post_line = bench[0]["post"]
    assert "--raw tran.raw " in post_line
    assert f"--start-ns {timing['start_ns']:g} " in post_line
    assert f"--period-ns {timing['period_ns']:g} " in post_line
    assert f"--taps '{BLOCK_TAPS}'" in post_line
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["dynamic_crossing_error"]["figure"] == "tran.dyn_xerr_mv"
    assert (rows["dynamic_crossing_error"]["min"], rows["dynamic_crossing_error"]["max"]) == (-10, 10)
    assert (rows["dynamic_crossings"]["min"], rows["dynamic_crossings"]["max"]) == (9, 9)
    assert rows["dynamic_crossing_error_fit"]["figure"] == "tran.dyn_xerr_fit_mv"
    assert (rows["dynamic_crossing_error_fit"]["min"], rows["dynamic_crossing_error_fit"]["max"]) == (-10, 10)
    assert rows["dynamic_crossing_error_fit"]["cell"] == "folding_block"
    assert rows["tap_headroom_tran"]["min"] == 0


def test_cli_renders_the_bench():
    assert cli._block_renderers()["tran"] is block_tran.render


# a second simulation of the crossings
def post_figures(module, raw, *options):
    command = [sys.executable, "-m", f"ellfoldsize.benches.{module}", "--raw", str(raw), "--input", "v(vin)",
               "--diff", "ifold", "--taps", BLOCK_TAPS, "--limits", LIMITS, *options]
    return figures(subprocess.run(command, cwd=ROOT, capture_output=True, text=True))


def test_slow_sine_crossings_match_the_dc_bench_at_tt(drawn, tmp_path):
    # A 2 kHz sine is steepest at 9.4 mV/us, so its 50 ns step moves the input by at most 0.47 mV. The dc
    # bench's ramp moves it by 0.75 mV in its own 50 ns step. Each bench places a crossing by linear
    # interpolation inside one step, so half of each step (0.6 mV together) bounds the reading. The other
    # 0.4 mV are left for the block's own dynamics, which a sine and a one-way ramp excite differently.
    # A sign swapped in the readback moves most crossings by twice their error (2 mV to 10 mV at tt), and a
    # factor of 2 by far more. The late-current case above tells the two edges apart.
    tolerance_mv = 1.0
    frequency = 0.002
    corner = kits.corner(kits.SKY130, "tt")
    cell = netlist.render_block(drawn, DESIGN, tmp_path)
    sine = block_tran.render(drawn, DESIGN, tmp_path, frequency_mhz=frequency)
    ramp = netlist.render_block_dc(drawn, DESIGN, tmp_path)
    timing = block_tran.timing(frequency)

    dynamic = post_figures("block_tran", block_run.run(sine, kits.SKY130, corner, [cell], tmp_path / "tran"),
                           "--start-ns", f"{timing['start_ns']:g}", "--period-ns", f"{timing['period_ns']:g}")
    static = post_figures("dc_post", block_run.run(ramp, kits.SKY130, corner, [cell], tmp_path / "dc"),
                          "--tap-drift-mv", "0.5")

    assert static["crossings"] == [9]
    assert dynamic["dyn_crossings"] == [9, 9]
    assert dynamic["tap_headroom_mv"] == static["tap_headroom_mv"]
    assert dynamic["dyn_xerr_mv"][:9] == pytest.approx(static["xerr_mv"], abs=tolerance_mv)
    assert dynamic["dyn_xerr_mv"][9:] == pytest.approx(static["xerr_mv"], abs=tolerance_mv)
