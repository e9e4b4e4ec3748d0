import numpy as np
import pytest

from ellfoldsize.crossings import analyse, find_crossings, pair_with_taps

LADDER = 0.3 + 0.1 * np.arange(9)
OFFSETS_MV = np.array([1.0, -2.0, 0.5, 3.0, -8.25, 0.0, 4.0, -1.5, 2.0])
NINE = LADDER + OFFSETS_MV / 1e3


def polynomial_sweep(zeros, low=0.2, high=1.2, step=1e-4):
    x = np.linspace(low, high, int(round((high - low) / step)) + 1)
    y = np.prod(x[:, np.newaxis] - np.asarray(zeros)[np.newaxis, :], axis=1)
    return x, y


# counts and pairing
# A lost tap expects the nearest crossing left in NINE minus the tap.
COUNT_CASES = {
    "three": (
        [0.3025, 0.5950, 0.9070],
        [0.3, 0.6, 0.9],
        [2.5, -5.0, 7.0],
        (7.0, 3),
    ),
    "seven, taps 4 and 6 lost": (
        np.delete(NINE, [3, 5]),
        LADDER,
        [1.0, -2.0, 0.5, 91.75, -8.25, 104.0, 4.0, -1.5, 2.0],
        (104.0, 6),
    ),
    "eight, tap 9 lost": (
        NINE[:8],
        LADDER,
        [1.0, -2.0, 0.5, 3.0, -8.25, 0.0, 4.0, -1.5, -101.5],
        (-101.5, 9),
    ),
    "nine": (NINE, LADDER, OFFSETS_MV, (-8.25, 5)),
    "ten, extra at 0.65 V": (
        np.sort(np.append(NINE, 0.65)),
        LADDER,
        OFFSETS_MV,
        (-8.25, 5),
    ),
}


@pytest.mark.parametrize("case", COUNT_CASES, ids=list(COUNT_CASES))
def test_counts_and_errors(case):
    zeros, taps, errors, (worst, worst_tap) = COUNT_CASES[case]
    x, y = polynomial_sweep(zeros)
    report = analyse(x, y, taps)

    assert report.count == len(zeros)
    np.testing.assert_allclose(report.crossings, zeros, atol=1e-5)
    np.testing.assert_allclose(report.spacings, np.diff(zeros), atol=1e-5)
    np.testing.assert_allclose(report.errors_mv, errors, atol=0.01)
    assert report.worst_mv == pytest.approx(worst, abs=0.01)
    assert report.worst_tap == worst_tap
    assert report.span_v == pytest.approx(zeros[-1] - zeros[0], abs=1e-5)


def test_falling_curve_gives_the_same_crossings():
    x, y = polynomial_sweep(NINE)
    report = analyse(x, -y, LADDER)
    assert report.count == 9
    np.testing.assert_allclose(report.errors_mv, OFFSETS_MV, atol=0.01)


def test_coarse_sine_interpolates_to_its_zeros():
    # a sine is straight at its zeros, so a 10 mV step still lands within 0.01 mV
    x = np.linspace(0.0, 1.2, 121)
    y = np.sin(np.pi * (x - 0.3037) / 0.1)
    report = analyse(x, y, LADDER)
    assert report.count == 12
    np.testing.assert_allclose(report.errors_mv, np.full(9, 3.7), atol=0.01)


def test_errors_follow_tap_order_not_voltage_order():
    swapped = LADDER[[0, 1, 2, 4, 3, 5, 6, 7, 8]]
    report = pair_with_taps(NINE, swapped)
    expected = OFFSETS_MV.copy()
    expected[3] = (NINE[4] - LADDER[4]) * 1e3
    expected[4] = (NINE[3] - LADDER[3]) * 1e3
    np.testing.assert_allclose(report.errors_mv, expected, atol=1e-9)


# worst error
@pytest.mark.parametrize(
    "offsets, worst, worst_tap",
    [
        ([2.0, -9.0, 5.0], -9.0, 2),
        ([9.0, -2.0, 5.0], 9.0, 1),
        ([2.0, -5.0, -9.0], -9.0, 3),
        ([-9.0, 5.0, 2.0], -9.0, 1),
        ([6.0, -7.0], -7.0, 2),
        ([-6.0, 7.0], 7.0, 2),
        ([-7.0, 6.0], -7.0, 1),
        ([7.0, -6.0], 7.0, 1),
    ],
)
def test_worst_is_largest_magnitude_with_sign(offsets, worst, worst_tap):
    taps = 0.3 + 0.1 * np.arange(len(offsets))
    report = pair_with_taps(taps + np.array(offsets) / 1e3, taps)
    assert report.worst_mv == pytest.approx(worst, abs=1e-9)
    assert report.worst_tap == worst_tap


@pytest.mark.parametrize("order", [1, -1])
def test_worst_from_a_sweep_in_both_orders(order):
    offsets = np.array([1.5, -6.5, 4.0])[::order]
    taps = np.array([0.3, 0.6, 0.9])
    x, y = polynomial_sweep(taps + offsets / 1e3)
    report = analyse(x, y, taps)
    assert report.worst_mv == pytest.approx(-6.5, abs=0.01)
    assert report.worst_tap == 2

    offsets = np.array([1.5, 4.0, -6.5])[::order]
    x, y = polynomial_sweep(taps + offsets / 1e3)
    report = analyse(x, y, taps)
    assert report.worst_mv == pytest.approx(-6.5, abs=0.01)
    assert report.worst_tap == (3 if order == 1 else 1)


# zero samples
def test_sample_exactly_at_zero_is_one_crossing():
    x = np.linspace(0.0, 1.0, 11)
    y = x - 0.5
    assert y[5] == 0.0
    np.testing.assert_array_equal(find_crossings(x, y), [0.5])
    np.testing.assert_array_equal(find_crossings(x, -y), [0.5])


@pytest.mark.parametrize(
    "y, expected",
    [
        ([-2, -1, 0, 0, 0, 1, 2], [3.0]),
        ([-1, 0, 0, 1], [1.5]),
        ([2, 1, 0, -1, -2], [2.0]),
        ([1, 0, 1, -1], [2.5]),
        ([0, 0, -1, 1], [2.5]),
        ([-1, 0, 1, 0, -1], [1.0, 3.0]),
    ],
)
def test_zero_runs(y, expected):
    x = np.arange(len(y), dtype=float)
    np.testing.assert_allclose(find_crossings(x, y), expected)


@pytest.mark.parametrize(
    "y",
    [
        [1, 0, 1],
        [-1, 0, 0, -1],
        [0, 1, 2],
        [2, 1, 0],
        [0, 0, 0],
    ],
)
def test_zero_touch_is_no_crossing(y):
    x = np.arange(len(y), dtype=float)
    assert find_crossings(x, y).size == 0


def test_touching_parabola_has_no_crossing():
    x = np.linspace(0.0, 1.0, 11)
    y = (x - 0.5) ** 2
    assert y[5] == 0.0
    report = analyse(x, y, [0.5])
    assert report.count == 0


# missing crossings
def test_no_crossing_never_reports_a_zero_error():
    x = np.linspace(0.0, 1.2, 121)
    report = analyse(x, 1.0 + x**2, [0.3, 0.6, 0.9])
    assert report.count == 0
    assert report.errors_mv.shape == (3,)
    assert np.all(np.isnan(report.errors_mv))
    assert np.isnan(report.worst_mv)
    assert report.worst_tap is None
    assert report.span_v == 0.0
    assert report.spacings.size == 0


def test_one_crossing_has_no_span():
    x = np.linspace(0.0, 1.2, 121)
    report = analyse(x, x - 0.605, [0.3, 0.6, 0.9])
    assert report.count == 1
    assert report.span_v == 0.0
    np.testing.assert_allclose(report.errors_mv, [305.0, 5.0, -295.0], atol=1e-6)
    assert report.worst_tap == 1


def test_taps_at_the_sweep_ends_are_accepted():
    x = np.linspace(0.0, 1.0, 11)
    report = analyse(x, x - 0.45, [0.0, 1.0])
    np.testing.assert_allclose(report.errors_mv, [450.0, -550.0], atol=1e-9)


# garbled input
GOOD_X = np.linspace(0.0, 1.0, 11)
GOOD_Y = GOOD_X - 0.45

GARBLED = {
    "x repeats": (np.r_[0.0, 0.1, 0.1, 0.3], np.r_[-1.0, -0.5, 0.5, 1.0], [0.2], "strictly increasing"),
    "x falls": (GOOD_X[::-1], GOOD_Y, [0.5], "strictly increasing"),
    "NaN in x": (np.r_[0.0, np.nan, 0.2], np.r_[-1.0, 0.0, 1.0], [0.1], "NaN or inf"),
    "NaN in y": (GOOD_X, np.where(GOOD_X == 0.5, np.nan, GOOD_Y), [0.5], "NaN or inf"),
    "inf in y": (GOOD_X, np.where(GOOD_X == 0.5, np.inf, GOOD_Y), [0.5], "NaN or inf"),
    "inf in x": (np.r_[0.0, 0.1, np.inf], np.r_[-1.0, 0.0, 1.0], [0.1], "NaN or inf"),
    "lengths differ": (GOOD_X, GOOD_Y[:-1], [0.5], "samples"),
    "one sample": (np.r_[0.5], np.r_[0.0], [0.5], "at least two"),
    "no samples": (np.array([]), np.array([]), [0.5], "at least two"),
    "no taps": (GOOD_X, GOOD_Y, [], "no taps"),
    "tap below sweep": (GOOD_X, GOOD_Y, [0.3, -0.01], "outside the sweep"),
    "tap above sweep": (GOOD_X, GOOD_Y, [0.3, 1.01], "outside the sweep"),
    "NaN tap": (GOOD_X, GOOD_Y, [0.3, np.nan], "NaN or inf"),
    "two-dimensional y": (GOOD_X, np.vstack([GOOD_Y, GOOD_Y]), [0.5], "one-dimensional"),
    "complex y": (GOOD_X, GOOD_Y + 1j, [0.5], "complex"),
    "text in y": (GOOD_X[:3], ["a", "b", "c"], [0.1], "not numeric"),
}


@pytest.mark.parametrize("case", GARBLED, ids=list(GARBLED))
def test_garbled_input_fails(case):
    x, y, taps, message = GARBLED[case]
    with pytest.raises(ValueError, match=message):
        analyse(x, y, taps)


def test_find_crossings_checks_its_input_too():
    with pytest.raises(ValueError, match="strictly increasing"):
        find_crossings([0.0, 0.0, 1.0], [-1.0, 0.0, 1.0])


def test_pairing_needs_taps():
    with pytest.raises(ValueError, match="no taps"):
        pair_with_taps([0.5], [])
