import subprocess
import sys
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from ellfoldsize.crossings import pair_with_taps
from ellfoldsize.equations import ladder_voltages

ROOT = Path(__file__).resolve().parents[1]
EXTRACTOR = ROOT / "tests" / "fixtures" / "extract_table2.py"
FIXTURE = ROOT / "tests" / "fixtures" / "table2.csv"
SNIPPET = ROOT / "tests" / "cases" / "table2_snippet.md"

CAPTION = (
    "Table 2. Comparison of the simulated crossing points with the measured "
    "crossing points for the folding signals."
)
COLUMNS = ["crossing", "measured_v", "error_mv", "error_pct", "spacing_v"]
STEP_MV = 300.0

# simulated crossings: ladder ends 1.3 V and 3.7 V across eight equal resistors
SIMULATED_V = ladder_voltages(1.3, 3.7, 8)

PRINTED_ERRORS_MV = [16, 13, -6, -9, -27, -46, -49, -68, -71]

# values written into the case file
SNIPPET_VALUES = {
    "crossing": [1, 2, 3, 4, 5, 6, 7, 8, 9],
    "measured_v": [1.306, 1.598, 1.905, 2.2, 2.489, 2.811, 3.097, 3.41, 3.693],
    "error_mv": [6, -2, 5, 0, -11, 11, -3, 10, -7],
    "error_pct": [2, -0.67, 1.67, 0, -3.67, 3.67, -1, 3.33, -2.33],
    "spacing_v": [0.292, 0.307, 0.295, 0.289, 0.322, 0.286, 0.313, 0.283, np.nan],
}


def load(path):
    table = pd.read_csv(path, comment="#")
    assert list(table.columns) == COLUMNS
    return table


def extract(source, out):
    return subprocess.run(
        [sys.executable, str(EXTRACTOR), str(source), "--out", str(out)],
        capture_output=True,
        text=True,
        cwd=out.parent,
    )


@pytest.fixture(scope="module")
def table2():
    return load(FIXTURE)


@pytest.fixture(scope="module")
def report(table2):
    return pair_with_taps(table2["measured_v"].to_numpy(dtype=float), SIMULATED_V)


# committed fixture
def test_fixture_header():
    comments = []
    for line in FIXTURE.read_text(encoding="utf-8").splitlines():
        if not line.startswith("#"):
            break
        comments.append(line)
    header = " ".join(comments)

    assert comments, "the fixture has no comment lines"
    assert "tests/fixtures/extract_table2.py" in header
    assert (
        "Design of an 8 bit CMOS low power and high-speed current-mode folding and "
        "interpolation A/D converter" in header
    )
    assert "section III, Table 2" in header
    assert "Do not edit" in header
    assert "simulated row is left out" in header


def test_fixture_rows(table2):
    assert table2["crossing"].tolist() == list(range(1, 10))
    assert table2["error_mv"].tolist() == PRINTED_ERRORS_MV
    assert np.all(np.isfinite(table2["spacing_v"].iloc[:-1]))
    assert np.isnan(table2["spacing_v"].iloc[-1])


# pairing against the paper
def test_errors(table2, report):
    np.testing.assert_allclose(report.errors_mv, table2["error_mv"], rtol=0, atol=0.5)


def test_worst_and_count(report):
    assert report.count == 9
    assert report.worst_mv == pytest.approx(-71, abs=0.5)
    assert report.worst_tap == 9


def test_spacings(table2, report):
    printed = table2["spacing_v"].iloc[:-1].to_numpy(dtype=float)
    np.testing.assert_allclose(report.spacings, printed, rtol=0, atol=0.5e-3)
    assert report.spacings.min() == pytest.approx(0.281, abs=0.5e-3)
    assert report.spacings.max() == pytest.approx(0.297, abs=0.5e-3)


def test_percentages(table2, report):
    percent = table2["error_pct"].to_numpy(dtype=float)
    np.testing.assert_allclose(percent, table2["error_mv"] / STEP_MV * 100, rtol=0, atol=0.01)
    np.testing.assert_allclose(percent, report.errors_mv / STEP_MV * 100, rtol=0, atol=0.01)


# extractor on the case file
def test_round_trip(tmp_path):
    out = tmp_path / "table2.csv"
    result = extract(SNIPPET, out)
    assert result.returncode == 0, result.stderr

    table = load(out)
    for column, values in SNIPPET_VALUES.items():
        np.testing.assert_array_equal(table[column].to_numpy(dtype=float), values, err_msg=column)


# Rows are counted from the caption line, which keeps Korean labels out of this file.
HEADER, SIMULATED, MEASURED, ERROR_MV, ERROR_PCT, SPACING = range(2, 8)


def replace(row, old, new):
    def edit(lines, caption):
        assert old in lines[caption + row]
        lines[caption + row] = lines[caption + row].replace(old, new, 1)

    return edit


def delete(first, last=None):
    def edit(lines, caption):
        del lines[caption + first : caption + (last if last is not None else first) + 1]

    return edit


def insert(row, text):
    def edit(lines, caption):
        lines.insert(caption + row, text(lines, caption))

    return edit


def swap(row, other):
    def edit(lines, caption):
        a, b = caption + row, caption + other
        lines[a], lines[b] = lines[b], lines[a]

    return edit


def cut(row):
    def edit(lines, caption):
        del lines[caption + row :]

    return edit


GARBLED = {
    "measured value garbled": (replace(MEASURED, "1.306", "1.3x6"), "not a number"),
    "measured value with exponent": (replace(MEASURED, "\t1.598\t", "\t1598e-3\t"), "not a number"),
    "measured value empty": (replace(MEASURED, "\t1.598\t", "\t\t"), "not a number"),
    "measured value missing": (replace(MEASURED, "\t1.598", ""), "8 values, expected 9"),
    "measured value extra": (replace(MEASURED, "\t3.693", "\t3.693\t3.99"), "10 values, expected 9"),
    "error value split": (replace(ERROR_MV, "\t-11\t", "\t-1 1\t"), "not a number"),
    "spacing value missing": (replace(SPACING, "\t0.307", ""), "7 values, expected 8"),
    "spacing value extra": (replace(SPACING, "0.283\t", "0.283\t0.3"), "9 values, expected 8"),
    "row label garbled": (replace(MEASURED, "(V)", "(mV)"), "expected row"),
    "measured row missing": (delete(MEASURED), "expected row"),
    "percent row missing": (delete(ERROR_PCT), "expected row"),
    "spacing row missing": (delete(SPACING), "expected row"),
    "error rows swapped": (swap(ERROR_MV, ERROR_PCT), "expected row"),
    "crossing numbers broken": (replace(HEADER, "\t3\t", "\t4\t"), "crossing numbers"),
    "text between caption and table": (insert(1, lambda lines, caption: "See Fig. 13."), "crossing numbers"),
    "row after the table": (
        insert(SPACING + 1, lambda lines, caption: lines[caption + ERROR_MV]),
        "expected the table to end",
    ),
    "caption missing": (delete(0), "not found"),
    "table removed": (delete(0, SPACING), "not found"),
    "caption twice": (insert(-1, lambda lines, caption: CAPTION), "2 times"),
    "file ends after the caption": (cut(1), "no table after the caption"),
    "file ends before the spacing row": (cut(SPACING), "table ends before row"),
}


@pytest.mark.parametrize("case", GARBLED, ids=list(GARBLED))
def test_garbled_input_fails(tmp_path, case):
    edit, message = GARBLED[case]
    lines = SNIPPET.read_text(encoding="utf-8").splitlines()
    original = list(lines)
    edit(lines, lines.index(CAPTION))
    assert lines != original

    source = tmp_path / "garbled.md"
    source.write_text("\n".join(lines) + "\n", encoding="utf-8")
    out = tmp_path / "table2.csv"
    result = extract(source, out)

    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_missing_input_fails(tmp_path):
    out = tmp_path / "table2.csv"
    result = extract(tmp_path / "absent.md", out)
    assert result.returncode != 0
    assert "absent.md" in result.stderr
    assert not out.exists()


def test_failure_leaves_old_output(tmp_path):
    source = tmp_path / "garbled.md"
    source.write_text(
        SNIPPET.read_text(encoding="utf-8").replace("1.306", "1.3x6"), encoding="utf-8"
    )
    out = tmp_path / "table2.csv"
    out.write_text("old\n", encoding="utf-8")

    result = extract(source, out)
    assert result.returncode != 0
    assert out.read_text(encoding="utf-8") == "old\n"
