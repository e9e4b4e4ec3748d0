import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ellfoldsize import block, cli, kits, netlist
from ellfoldsize.benches import block_ac, block_run, dc_post
from post_checks import fails, figures, in_process

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = "designs/sky130.yaml"
LIMITS = "signoff/folding_sky130.limits.toml"
RESPONSES = ",".join(block_ac.RESPONSES)
BIASES = ",".join(block_ac.BIASES)
STEP_V = 0.10654
LOAD_OHM = 1000


def simulate(deck, folder, *defines):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    command = ["ngspice", "-b", "-n"]
    for define in defines:
        command += ["-D", define]
    result = subprocess.run(command + [str(CASES / deck)], cwd=folder, env=dict(os.environ, OMP_THREAD_LIMIT="1"),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "ac.raw").is_file(), result.stdout + result.stderr
    return folder


def arguments(raw="ac.raw", diff=RESPONSES, taps=BIASES, limits=LIMITS):
    listed = []
    for flag, value in (("--raw", raw), ("--diff", diff), ("--taps", taps), ("--limits", limits)):
        if value is not None:
            listed += [flag, str(value)]
    return listed


def post(signoff_dir, **options):
    env = dict(os.environ, SIGNOFF_DIR=str(signoff_dir))
    command = [sys.executable, "-m", "ellfoldsize.benches.block_ac"] + arguments(**options)
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.fixture
def post_here(monkeypatch, capsys):
    return in_process(monkeypatch, capsys, block_ac.main, arguments)


def assert_fails(result, reason):
    fails(result, "block_ac", reason)


def shelf_ohm(ratio):
    """Series resistor of tap 5's shelf in ac_shelf.cir for a high-frequency level of ratio."""
    return ratio / (1 - ratio) * LOAD_OHM


def shelf_bandwidth_hz(ratio, capacitance=10e-12):
    pole = 1 / (2 * math.pi * (LOAD_OHM + shelf_ohm(ratio)) * capacitance)
    return pole / math.sqrt(1 - 2 * ratio**2)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("block_ac")
    return {
        "poles": simulate("ac_poles.cir", base / "poles", "low=0.76768", f"step={STEP_V}"),
        "high": simulate("ac_poles.cir", base / "high", "low=0.76868", f"step={STEP_V}"),
        "high first": simulate("ac_poles.cir", base / "high_first", "low=1.621", f"step={-STEP_V}"),
        "shelf": simulate("ac_shelf.cir", base / "shelf", f"shelf={shelf_ohm(0.70):.4f}", "gain=-1m"),
        "just inside": simulate("ac_shelf.cir", base / "inside", f"shelf={shelf_ohm(0.705):.4f}", "gain=-1m"),
        "just outside": simulate("ac_shelf.cir", base / "outside", f"shelf={shelf_ohm(0.709):.4f}", "gain=-1m"),
        "zero": simulate("ac_shelf.cir", base / "zero", "shelf=1k", "gain=0"),
        "ascii": simulate("ac_shelf.cir", base / "ascii", f"shelf={shelf_ohm(0.70):.4f}", "gain=-1m",
                          "filetype=ascii"),
    }


# figures
def test_single_poles(runs):
    values = figures(post(runs["poles"]))
    assert list(values) == ["bw_mhz", "tap_headroom_mv"]
    assert values["bw_mhz"] == pytest.approx([20, 30, 40, 50, 60, 70, 80, 90, 100], rel=2e-3)
    assert values["tap_headroom_mv"] == [0.0]


@pytest.mark.parametrize("run, ratio, tolerance", [("shelf", 0.70, 2e-3), ("just inside", 0.705, 5e-3)])
def test_shelf_below_the_level(runs, post_here, run, ratio, tolerance):
    values = figures(post_here(runs[run]))
    assert values["bw_mhz"][4] == pytest.approx(shelf_bandwidth_hz(ratio) / 1e6, rel=tolerance)
    assert values["bw_mhz"][:4] + values["bw_mhz"][5:] == pytest.approx([50] * 8, rel=2e-3)


def test_shelf_just_above_the_level_prints_nan_at_that_tap(runs):
    # no bandwidth inside the sweep is no figure, so the tap prints nan, which fails the row, and the
    # other taps and the headroom still count
    result = post(runs["just outside"])
    values = figures(result)
    assert math.isnan(values["bw_mhz"][4])
    assert values["bw_mhz"][:4] + values["bw_mhz"][5:] == pytest.approx([50] * 8, rel=2e-3)
    assert values["tap_headroom_mv"] == [0.0]
    assert re.search(r"no -3 dB or \+3 dB point and no phasor departure of 1/sqrt\(2\) up to 10000 MHz at tap 5, "
                     r"printed as nan", result.stderr)


def test_zero_low_frequency_value_fails(runs, post_here):
    assert_fails(post_here(runs["zero"]), "low-frequency value is zero at tap 5")


def test_every_tap_inside_the_band_is_named(runs, post_here):
    diff = ",".join(["ifold5", "ifold1", "ifold5", *block_ac.RESPONSES[3:]])
    result = post_here(runs["just outside"], diff=diff)
    values = figures(result)
    assert [index + 1 for index, value in enumerate(values["bw_mhz"]) if math.isnan(value)] == [1, 3, 5]
    assert "at taps 1, 3, 5, printed as nan" in result.stderr


def test_zero_low_frequency_value_at_two_taps_fails(runs, post_here):
    diff = ",".join(["ifold5", *block_ac.RESPONSES[1:]])
    zero = post_here(runs["zero"], diff=diff)
    assert_fails(zero, "low-frequency value is zero at taps 1, 5")


@pytest.mark.parametrize("run", ["high", "high first"])
def test_top_tap_above_the_lowest_supply(runs, post_here, run):
    values = figures(post_here(runs[run]))
    assert values["tap_headroom_mv"] == pytest.approx([-1.0], abs=1e-4)
    assert len(values["bw_mhz"]) == 9


def test_ascii_raw_file(runs, post_here):
    assert figures(post_here(runs["ascii"])) == figures(post_here(runs["shelf"]))


# bandwidth search
def test_sample_exactly_at_the_level():
    frequency = np.array([1e3, 1e6, 2e6, 4e6])
    response = np.array([1.0, 0.9, 1 / math.sqrt(2), 0.1], dtype=complex)
    assert block_ac.bandwidth_hz(frequency, response) == 2e6


def test_sample_just_above_the_level_is_passed_over():
    frequency = np.array([1e3, 1e6, 2e6, 4e6])
    response = np.array([1.0, 0.9, 1 / math.sqrt(2) * (1 + 1e-9), 0.5], dtype=complex)
    assert 2e6 < block_ac.bandwidth_hz(frequency, response) < 4e6


def test_interpolation_in_decibels_over_log_frequency():
    # 6 dB down over one octave puts the 3 dB point near its middle, at 10^(3.0103 / 6.0206) octaves
    frequency = np.array([1e3, 1e6, 2e6])
    response = np.array([1.0, 1.0, 0.5], dtype=complex)
    expected = 1e6 * 2 ** (20 * math.log10(math.sqrt(2)) / (20 * math.log10(2)))
    assert block_ac.bandwidth_hz(frequency, response) == pytest.approx(expected, rel=1e-9)


def test_notch_to_zero():
    frequency = np.array([1e3, 1e6, 2e6, 4e6])
    response = np.array([1.0, 0.9, 0.0, 1.0], dtype=complex)
    assert 1e6 < block_ac.bandwidth_hz(frequency, response) < 2e6


def test_rise_then_fall():
    frequency = np.array([1e3, 1e6, 2e6, 4e6])
    response = np.array([1.0, 3.0, 0.5, 0.1], dtype=complex)
    assert 1e3 < block_ac.bandwidth_hz(frequency, response) < 1e6


def test_rise_just_past_three_decibels():
    frequency = np.array([1e3, 1e6, 2e6, 4e6])
    response = np.array([1.0, 1.2, math.sqrt(2) * (1 + 1e-9), 1.0], dtype=complex)
    assert 1e6 < block_ac.bandwidth_hz(frequency, response) <= 2e6


def test_rise_just_inside_three_decibels_and_then_a_fall():
    frequency = np.array([1e3, 1e6, 2e6, 4e6])
    response = np.array([1.0, math.sqrt(2) * (1 - 1e-9), 1.0, 0.5], dtype=complex)
    assert 2e6 < block_ac.bandwidth_hz(frequency, response) < 4e6


def test_a_rise_is_found_in_both_orders_of_rise_and_fall():
    frequency = np.array([1e3, 1e6, 2e6, 4e6])
    rising_first = np.array([1.0, 2.0, 0.5, 0.5], dtype=complex)
    falling_first = np.array([1.0, 0.5, 2.0, 2.0], dtype=complex)
    assert block_ac.bandwidth_hz(frequency, rising_first) < 1e6
    assert block_ac.bandwidth_hz(frequency, falling_first) < 1e6


# |exp(j theta) - 1| = 2 sin(theta / 2) reaches 1/sqrt(2) at theta = 41.41 degrees
TURN_DEGREES = math.degrees(2 * math.asin(1 / (2 * math.sqrt(2))))


@pytest.mark.parametrize("degrees, inside", [(TURN_DEGREES * (1 + 1e-6), False), (TURN_DEGREES * (1 - 1e-6), True)],
                         ids=["just past", "just inside"])
def test_phase_turn_at_constant_magnitude(degrees, inside):
    frequency = np.array([1e3, 1e6, 2e6])
    response = np.array([1.0, 1.0, np.exp(1j * math.radians(degrees))])
    if inside:
        with pytest.raises(block_ac.InBand, match="no phasor departure"):
            block_ac.bandwidth_hz(frequency, response)
    else:
        assert 1e6 < block_ac.bandwidth_hz(frequency, response) <= 2e6


def test_quarter_turn_by_hand():
    # |j - 1| = sqrt(2), so the departure of 1/sqrt(2) lies half way over the octave in log frequency
    frequency = np.array([1e3, 1e6, 2e6])
    response = np.array([1.0, 1.0, 1j])
    assert block_ac.bandwidth_hz(frequency, response) == pytest.approx(1e6 * math.sqrt(2), rel=1e-9)


def test_single_pole_meets_at_the_three_decibel_point():
    pole = 7.3e6
    frequency = np.logspace(3, 10, 7 * block_ac.POINTS_PER_DECADE + 1)
    response = 2e-4 / (1 + 1j * frequency / pole)
    assert block_ac.bandwidth_hz(frequency, response) == pytest.approx(pole, rel=0.005)


@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
def test_feedthrough_plateau_of_opposite_sign(sign):
    # H0 (1 - jx) / (1 + jx) keeps its magnitude and turns by 2 atan(x), so the phasor leaves H0 by
    # 1/sqrt(2) of it at x = tan(20.7 degrees) = 0.378 of the pole
    pole = 20e6
    frequency = np.logspace(3, 10, 7 * block_ac.POINTS_PER_DECADE + 1)
    ratio = frequency / pole
    response = sign * 3e-4 * (1 - 1j * ratio) / (1 + 1j * ratio)
    expected = pole * math.tan(math.radians(TURN_DEGREES / 2))
    assert block_ac.bandwidth_hz(frequency, response) == pytest.approx(expected, rel=0.01)


def test_the_earlier_of_magnitude_and_phasor_in_both_orders():
    frequency = np.array([1e3, 1e6, 2e6, 4e6])
    magnitude_first = np.array([1.0, 0.5, 0.5 * np.exp(1j * math.radians(170)), 0.5])
    phasor_first = np.array([1.0, np.exp(1j * math.radians(60)), 0.5, 0.5])
    assert 1e3 < block_ac.bandwidth_hz(frequency, magnitude_first) < 1e6
    assert block_ac.bandwidth_hz(frequency, phasor_first) < 1e6
    # at 1 MHz the phasor of phasor_first is 1.0 away from H0, past 1/sqrt(2), while its magnitude is in band
    assert block_ac.bandwidth_hz(frequency, phasor_first) > 1e3


@pytest.mark.parametrize("first", [0.0, -0.0], ids=["zero", "negative zero"])
def test_zero_first_sample(first):
    with pytest.raises(dc_post.PostError, match="low-frequency value is zero"):
        block_ac.bandwidth_hz(np.array([1e3, 1e6]), np.array([first, 0.0], dtype=complex))


# raw file
def test_missing_raw_file(tmp_path):
    assert_fails(post(tmp_path), "not found")


def test_garbled_raw_file(tmp_path, post_here):
    (tmp_path / "ac.raw").write_bytes(b"this is no raw file\n")
    assert_fails(post_here(tmp_path), "can't be read")


@pytest.mark.parametrize("cut", [2000, 8], ids=["short data", "one value short"])
def test_truncated_raw_file(runs, tmp_path, post_here, cut):
    data = (runs["poles"] / "ac.raw").read_bytes()
    (tmp_path / "ac.raw").write_bytes(data[: len(data) - cut])
    assert_fails(post_here(tmp_path), "can't be read")


def garble(runs, tmp_path, value):
    """The ascii raw file with the first value of ifold5 replaced."""
    lines = (runs["ascii"] / "ac.raw").read_text().splitlines()
    start = lines.index("Values:") + 1
    # point 0 is its index and frequency on one line, then one line per vector in order
    row = start + 5
    assert re.fullmatch(r"\t-?\d\.\d+e[-+]\d+,-?\d\.\d+e[-+]\d+", lines[row]), lines[row]
    lines[row] = f"\t{value}"
    (tmp_path / "ac.raw").write_text("\n".join(lines) + "\n")
    return tmp_path


@pytest.mark.parametrize("value, reason", [("garbage,0", "can't be read"), ("nan,0", "NaN"), ("inf,0", "NaN or inf"),
                                           ("1e-3", "can't be read")],
                         ids=["text", "nan", "inf", "no imaginary part"])
def test_garbled_value(runs, tmp_path, post_here, value, reason):
    assert_fails(post_here(garble(runs, tmp_path, value)), reason)


@pytest.mark.parametrize("diff, taps, reason", [
    (RESPONSES.replace("ifold9", "ifold10"), BIASES, "ifold10 not in"),
    (RESPONSES, BIASES.replace("bias3", "vin"), "vin not in"),
    (RESPONSES, BIASES.replace("bias3,", ""), "9 vectors in --diff against 8 in --taps"),
    (RESPONSES.replace("ifold2,", ","), BIASES, "empty name"),
], ids=["response", "tap", "count", "empty name"])
def test_missing_vector(runs, post_here, diff, taps, reason):
    assert_fails(post_here(runs["poles"], diff=diff, taps=taps), reason)


def test_tap_that_is_not_a_dc_value(runs, post_here):
    assert_fails(post_here(runs["poles"], taps=BIASES.replace("bias9", "ifold9")), "ifold9 .* is not a DC value")


def test_raw_file_of_a_dc_sweep(tmp_path):
    (tmp_path / "dc").mkdir()
    result = subprocess.run(["ngspice", "-b", "-n", str(CASES / "dc_three.cir")], cwd=tmp_path / "dc",
                            env=dict(os.environ, OMP_THREAD_LIMIT="1"), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert_fails(post(tmp_path / "dc", raw="amp_dc.raw", diff="idiff", taps="v(ref1)"), "frequency not in")


def test_missing_option(runs):
    assert_fails(post(runs["poles"], taps=None), "bad command line")


def test_missing_limits_file(runs, tmp_path, post_here):
    assert_fails(post_here(runs["poles"], limits=tmp_path / "nokit.limits.toml"), "not found")


# deck
@pytest.fixture(scope="module")
def drawn():
    return block.load(DESIGN)


def test_deck(drawn, tmp_path):
    path = block_ac.render(drawn, DESIGN, tmp_path)
    assert path == tmp_path / "benches" / "ac.sp"
    lines = path.read_text().splitlines()
    assert lines[0].startswith("ac:")
    assert not any(re.match(r"\.(lib|include|model)\b", line, re.IGNORECASE) for line in lines)
    # TAP1 of the design: 1.62 V less eight steps of 117.17 mV
    assert "VIN vin 0 DC 0.68264 AC 1" in lines
    assert "RLOADP loadp ifp 1000" in lines and "RLOADN loadn ifn 1000" in lines
    assert [line for line in lines if line.startswith("alter")] == [f"alter @vin[dc] = $bias{index}"
                                                                    for index in range(1, 10)]
    assert [line for line in lines if line.startswith("let bias") and "v(" in line] == [
        f"let bias{index} = v(tap{index})" for index in range(1, 10)]
    assert sum(line.startswith("ac dec 40 1000 1e+10") for line in lines) == 9
    writes = [line.split() for line in lines if line.startswith("write")]
    assert writes == [["write", "ac.raw", *block_ac.RESPONSES, *block_ac.BIASES]]


def test_probed_deck_writes_the_bench_raw_file_first(drawn, tmp_path):
    lines = block_ac.render(drawn, DESIGN, tmp_path, name="probed", probe_tap=4).read_text().splitlines()
    writes = [index for index, line in enumerate(lines) if line.startswith("write")]
    assert [lines[index].split()[:2] for index in writes] == [["write", "probed.raw"], ["write", "probed_op.raw"]]
    between = lines[writes[0]:writes[1]]
    assert between[between.index("op") - 1] == "alter @vin[dc] = $bias4"


@pytest.mark.parametrize("tap", [0, 10])
def test_probe_tap_outside_the_ladder(drawn, tmp_path, tap):
    with pytest.raises(ValueError, match="not a tap"):
        block_ac.render(drawn, DESIGN, tmp_path, probe_tap=tap)


def test_output_units(drawn):
    units = block_ac.output_units(drawn)
    tops = [unit for cell in drawn.amps for unit in cell.units if unit.drain in ("OUTA", "OUTB")]
    assert len(units["IFP"]) + len(units["IFN"]) == len(tops)
    # IFP = A1.OUTB + A2.OUTA + A3.OUTB, and OUTA carries ML1 and MU1, the devices on VIN
    for amplifier, name, gate in units["IFP"]:
        assert name.startswith(("ML1_", "MU1_") if amplifier == 2 else ("ML2_", "MU2_"))
        assert (gate == "VIN") == (amplifier == 2)
    for amplifier, name, gate in units["IFN"]:
        assert name.startswith(("ML2_", "MU2_") if amplifier == 2 else ("ML1_", "MU1_"))
        assert (gate == "VIN") == (amplifier != 2)


def test_netlist_command_writes_the_bench():
    assert cli._block_renderers()["ac"] is block_ac.render


def test_signoff_bench_reads_what_the_deck_writes():
    with open(ROOT / "signoff" / "folding_sky130.toml", "rb") as handle:
        config = tomllib.load(handle)
    bench = next(entry for entry in config["bench"] if entry["name"] == "ac")
    assert bench["deck"] == "build/benches/ac.sp"
    words = shlex.split(bench["post"])
    assert words[:3] == ["python3", "-m", "ellfoldsize.benches.block_ac"]
    options = dict(zip(words[3::2], words[4::2]))
    assert options == {"--raw": "ac.raw", "--diff": RESPONSES, "--taps": BIASES, "--limits": LIMITS}


# the block at tt
PROBE_TAP = 4


@pytest.fixture(scope="module")
def block_run_tt(drawn, tmp_path_factory):
    base = tmp_path_factory.mktemp("block_ac_tt")
    cell = netlist.render_block(drawn, DESIGN, base)
    deck = block_ac.render(drawn, DESIGN, base, name="ac", probe_tap=PROBE_TAP)
    raw = block_run.run(deck, kits.SKY130, kits.corner(kits.SKY130, "tt"), [cell], base / "run")
    bench = dc_post.read_raw(raw)
    op = dc_post.read_raw(raw.parent / "ac_op.raw")
    sums = {name: float(dc_post.find_vector(op, name, raw)[0]) for name in block_ac.capacitance_sums(drawn)}
    return bench, raw, sums


def test_each_sweep_sits_at_its_tap(drawn, block_run_tt):
    bench, raw, _ = block_run_tt
    biases = [block_ac.find_wave(bench, name, raw).real[0] for name in block_ac.BIASES]
    assert biases == pytest.approx(drawn.config.taps_v, abs=1e-4)

    # the folded current changes sign at every tap, so its slope alternates from one tap to the next
    slopes = [block_ac.find_wave(bench, name, raw)[0].real for name in block_ac.RESPONSES]
    assert all(first * second < 0 for first, second in zip(slopes, slopes[1:])), slopes


def output_capacitance(sums, net):
    return sum(sums[f"{value}_{net}"] for value in block_ac.DRAIN_CAPACITANCES)


def test_feedthrough_against_hand_calculation(block_run_tt):
    # Far above both poles the devices' own currents have rolled off, and each load takes VIN through the
    # divider of its VIN-gated overlap and its whole drain capacitance. The bench read 12% above this sum
    # at tt, on the designs of f429152 and of the 40-unit pairs alike, from what the sums leave out (the
    # gate-source path into the pairs' sources). The 30% still fails a load of twice or half its value, a
    # drain capacitance counted twice, or the outputs swapped.
    bench, raw, sums = block_run_tt
    divider = {net: sums[f"cgdo_vin_{net}"] / output_capacitance(sums, net) for net in ("ifp", "ifn")}
    expected = (divider["ifn"] - divider["ifp"]) / netlist.LOAD_OHM
    top = block_ac.find_wave(bench, f"ifold{PROBE_TAP}", raw)[-1]
    assert expected > 0
    assert top.real == pytest.approx(expected, rel=0.3)
    assert abs(top.imag) < 0.1 * abs(top)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="the bench's bandwidth at tap 4 at tt lies well below "
                                       "the output pole (23.5 MHz against 66 MHz with the junction areas at "
                                       "7b60dea, 28.6 against 117 MHz without them at 7319b5b), because VIN "
                                       "reaches the loads through the VIN-gated overlaps and the pairs' sources "
                                       "and lifts the folded current from a zero near 40 MHz")
def test_bandwidth_against_output_pole(block_run_tt):
    # 30% allows for the pole of the pairs' sources, and fails a factor of 2 in C_out or in the load
    bench, raw, sums = block_run_tt
    capacitance = (output_capacitance(sums, "ifp") + output_capacitance(sums, "ifn")) / 2
    expected = 1 / (2 * math.pi * netlist.LOAD_OHM * capacitance)
    frequency = block_ac.frequencies(bench, raw)
    measured = block_ac.bandwidth_hz(frequency, block_ac.find_wave(bench, f"ifold{PROBE_TAP}", raw))
    assert measured == pytest.approx(expected, rel=0.3)
