"""Zero crossings of a swept curve, paired with the ladder taps they should sit on."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class CrossingReport:
    """Crossings of one sweep against its taps.

    Errors are in mV and follow the order of the taps. Without any crossing
    they are NaN, never zero, and ``worst_tap`` is None. ``worst_tap`` counts
    from 1.
    """

    count: int
    crossings: np.ndarray
    spacings: np.ndarray
    errors_mv: np.ndarray
    worst_mv: float
    worst_tap: int | None
    span_v: float


def as_vector(values, name: str) -> np.ndarray:
    if np.iscomplexobj(values):
        raise ValueError(f"{name} is complex")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def _check_sweep(x, y) -> tuple[np.ndarray, np.ndarray]:
    x = as_vector(x, "x")
    y = as_vector(y, "y")
    if x.size != y.size:
        raise ValueError(f"x has {x.size} samples and y has {y.size}")
    if x.size < 2:
        raise ValueError(f"a sweep needs at least two samples, got {x.size}")
    if not np.all(np.diff(x) > 0):
        raise ValueError("x is not strictly increasing")
    return x, y


def find_crossings(x, y) -> np.ndarray:
    """Zero crossings of y(x), interpolated linearly between samples of opposite sign.

    A zero sample, or a run of them, between opposite signs is one crossing
    at the zero sample (the middle of the run). A zero touched from the same
    sign on both sides is no crossing, and neither are zeros at either end
    of the sweep.
    """
    x, y = _check_sweep(x, y)

    # compare each nonzero sample with the next nonzero one
    nonzero = np.flatnonzero(y != 0.0)
    before = nonzero[:-1]
    after = nonzero[1:]
    flips = np.sign(y[before]) != np.sign(y[after])
    before = before[flips]
    after = after[flips]

    # neighbours: straight-line interpolation
    adjacent = after == before + 1
    x0 = x[before]
    x1 = x[after]
    y0 = y[before]
    y1 = y[after]
    interpolated = x0 - y0 * (x1 - x0) / (y1 - y0)

    # zero run in between: its middle
    middle = 0.5 * (x[before + 1] + x[after - 1])

    return np.where(adjacent, interpolated, middle)


def pair_with_taps(crossings, taps) -> CrossingReport:
    """Pair every tap with its nearest crossing.

    Pairing runs from the taps' side, so a lost or extra crossing never stops
    it. It shows up as a count that differs from the number of taps and as
    a large error on the tap that lost its own crossing.
    """
    crossings = np.sort(as_vector(crossings, "crossings"))
    taps = as_vector(taps, "taps")
    if taps.size == 0:
        raise ValueError("no taps given")

    count = int(crossings.size)
    spacings = np.diff(crossings)
    span = float(crossings[-1] - crossings[0]) if count >= 2 else 0.0

    if count == 0:
        errors = np.full(taps.size, np.nan)
        return CrossingReport(count, crossings, spacings, errors, float("nan"), None, span)

    # nearest crossing; a tie goes to the lower one
    distance = np.abs(crossings[np.newaxis, :] - taps[:, np.newaxis])
    nearest = crossings[np.argmin(distance, axis=1)]
    errors = (nearest - taps) * 1e3

    # worst by magnitude, sign kept; a tie goes to the lower tap number
    worst_index = int(np.argmax(np.abs(errors)))
    return CrossingReport(
        count=count,
        crossings=crossings,
        spacings=spacings,
        errors_mv=errors,
        worst_mv=float(errors[worst_index]),
        worst_tap=worst_index + 1,
        span_v=span,
    )


def analyse(x, y, taps) -> CrossingReport:
    """Crossings of the sweep y(x) against the tap voltages of the same run."""
    x, y = _check_sweep(x, y)
    taps = as_vector(taps, "taps")
    if taps.size == 0:
        raise ValueError("no taps given")
    outside = taps[(taps < x[0]) | (taps > x[-1])]
    if outside.size:
        raise ValueError(
            f"tap {outside[0]:.6g} V lies outside the sweep from {x[0]:.6g} V to {x[-1]:.6g} V"
        )
    return pair_with_taps(find_crossings(x, y), taps)
