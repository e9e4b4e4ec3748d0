import argparse
import os

import numpy as np
import pytest

from ellfoldsize.benches import monte_carlo
from ellfoldsize.benches.monte_carlo import Sample, SummaryError


def lines(crossings=9, errors=(1.0,) * 9, taps=(0.5,) * 7):
    found = [f"crossings = {crossings}", *[f"xerr_mv = {error}" for error in errors]]
    found += [f"xerr{number}_mv = {error}" for number, error in enumerate(errors, start=1)]
    found += ["span_v = 0.93", "tap_headroom_mv = 0.0000", *[f"tap_err_mv = {tap}" for tap in taps]]
    return found + ["swing_pct = nan", "note: no sample of the sweep between two taps"]


def sample(seed, errors, crossings=9, taps=(0.0,) * 7):
    return Sample(seed, crossings, tuple(errors), tuple(taps))


def test_seeds_run_from_first_to_last():
    assert monte_carlo.seeds("41-160") == list(range(41, 161))
    assert len(monte_carlo.seeds("41-160")) == 120
    assert monte_carlo.seeds("7") == [7]


@pytest.mark.parametrize("text", ["160-41", "41-", "-41", "41..160", "", "forty"])
def test_garbled_seeds_fail(text):
    with pytest.raises(argparse.ArgumentTypeError):
        monte_carlo.seeds(text)


def test_figures_are_read_from_the_post_lines():
    found = monte_carlo.parse(41, lines(crossings=8, errors=range(9), taps=range(7)))
    assert found == Sample(41, 8, tuple(float(value) for value in range(9)), tuple(float(value) for value in range(7)))


@pytest.mark.parametrize("broken", [
    [line for line in lines() if not line.startswith("xerr5_mv")],
    [line for line in lines() if not line.startswith("crossings")],
    lines(taps=(0.5,) * 6),
    lines() + ["xerr5_mv = 2.0"],
    lines() + ["tail_ua = fifteen"],
    lines() + ["dc_post: garbled"],
    [],
])
def test_missing_or_garbled_figures_fail(broken):
    with pytest.raises(SummaryError):
        monte_carlo.parse(41, broken)


def test_sigma_is_taken_with_one_degree_of_freedom():
    errors = [[1.0] * 9, [3.0] * 9, [5.0] * 9]
    summary = monte_carlo.summarise([sample(seed, row) for seed, row in enumerate(errors)])
    assert summary.samples == 3 and summary.nine == 3
    assert np.allclose(summary.mean_mv, 3.0) and np.allclose(summary.sigma_mv, 2.0)


@pytest.mark.parametrize("wide", [2, 8])
def test_worst_sigma_is_the_greatest(wide):
    low = [0.0] * 9
    high = [0.0] * 9
    high[wide - 1] = 4.0
    high[9 - wide] = 1.0
    summary = monte_carlo.summarise([sample(1, low), sample(2, high)])
    assert summary.worst == wide
    assert summary.sigma_mv[wide - 1] == pytest.approx(4.0 / np.sqrt(2))


def test_samples_without_nine_crossings_are_counted():
    summary = monte_carlo.summarise([sample(1, [0.0] * 9), sample(2, [1.0] * 9, crossings=8),
                                     sample(3, [2.0] * 9, crossings=10)])
    assert summary.nine == 1


@pytest.mark.parametrize("samples", [[], [sample(1, [0.0] * 9)], [sample(1, [0.0] * 9), sample(2, [np.nan] * 9)]])
def test_too_few_or_unfinite_samples_fail(samples):
    with pytest.raises(SummaryError):
        monte_carlo.summarise(samples)


def test_a_failing_run_fails_the_monte_carlo(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    out = tmp_path / "mc"
    assert monte_carlo.main(["--corner", "ss_hot", "--seeds", "41-42", "--out", str(out)]) == 1

    printed = capsys.readouterr().out
    assert "seed 41: failed: " in printed and "seed 42: failed: " in printed
    assert "no summary" in printed and "worst sigma" not in printed
    deck = (out / "ss_hot" / "42" / "dc.sp").read_text()
    assert ".option seed=42" in deck and ".param MC_MM_SWITCH=1" in deck
