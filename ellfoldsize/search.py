"""Sizing search: the folding block's sizes, currents and architecture variables, held to every row at every corner."""

from __future__ import annotations

import math
import sys
import time
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import minimize

from ellfoldsize import kits, mismatch, model, sizing

# how much of a row one unit of score stands for
SCALE = {"crossings": 1.0, "crossing_error": 10.0, "input_span": 0.1, "supply_current": 10.0, "crossing_sigma": 4.0}
# the search's own grid; the figures of the result are computed again on the model's finer one
SEARCH_STEP_V = 0.004


@dataclass(frozen=True)
class Space:
    """What the search varies around a starting configuration, with bounds."""

    names: tuple
    low: np.ndarray
    high: np.ndarray


# continuous variables: taps and currents, widths in their log, and the log of each top pair's ratio
NAMES = ("step_mv", "tail_ua", "bias_ua", "top_width", "bottom_width", "tail_width", "cascode_width",
         "a1_lower", "a1_upper", "a2_lower", "a2_upper", "a3_lower", "a3_upper")


def space(start: sizing.Config, table: dict) -> Space:
    kit = kits.get(start.kit)
    lowest = min(corner.vdd for corner in kit.corners())
    span = table["input_span"].minimum
    current = table["supply_current"].maximum
    # no width below the 5 um that the Pelgrom fit holds for
    low = np.array([span / 8 * 1000, current / 6, 1.0, math.log(10), math.log(5), math.log(5), math.log(5),
                    -0.7, -0.7, -0.7, -0.7, -0.7, -0.7])
    high = np.array([span / 8 * 1000 * 1.25, current / 3, current / 6, math.log(1500), math.log(500),
                     math.log(500), math.log(200), 0.7, 0.7, 0.7, 0.7, 0.7, 0.7])
    if start.top_tap_v > lowest + 1e-9:
        raise sizing.ConfigError(f"the top tap {start.top_tap_v} V lies above the lowest corner supply {lowest} V")
    return Space(NAMES, low, high)


def encode(config: sizing.Config) -> np.ndarray:
    amps = config.amps
    return np.array([
        config.step_mv, config.tail_ua, config.bias_ua,
        math.log(amps[0].lower.width_um), math.log(amps[0].bottom.width_um),
        math.log(config.tail.width_um), math.log(config.cascode.width_um),
        *(math.log(getattr(amp, side).ratio) for amp in amps for side in ("lower", "upper"))])


def decode(vector, start: sizing.Config) -> sizing.Config:
    """A configuration from a vector; every amplifier shares the top and bottom sizes of the start's first,
    and keeps its own polarity and bulk."""
    step, tail_ua, bias_ua, top, bottom, tail, cascode, *ratios = vector
    first = start.amps[0]
    amps = []
    for index in range(3):
        amps.append(replace(
            start.amps[index],
            bottom=replace(first.bottom, width_um=math.exp(bottom), ratio=1.0),
            lower=replace(first.lower, width_um=math.exp(top), ratio=math.exp(ratios[2 * index])),
            upper=replace(first.upper, width_um=math.exp(top), ratio=math.exp(ratios[2 * index + 1]))))
    tail_pair = replace(start.tail, width_um=math.exp(tail))
    # the VCN diode keeps one fifth of the tail's W/L at the bias current
    diode_width = tail_pair.width_um / tail_pair.length_um / 5 * bias_ua / tail_ua * start.diode.length_um
    return replace(start, step_mv=float(step), tail_ua=float(tail_ua), bias_ua=float(bias_ua), tail=tail_pair,
                   cascode=replace(start.cascode, width_um=math.exp(cascode)),
                   diode=replace(start.diode, width_um=diode_width), amps=tuple(amps))


def score(verdict: sizing.Verdict) -> float:
    """The worst shortfall over the rows in units of SCALE, with a small share of the others so that
    the search still sees progress on a row that is not the worst."""
    parts = [shortfall / SCALE[name] for name, (shortfall, _) in verdict.shortfalls.items()]
    return max(parts) + 0.05 * sum(max(part, 0.0) for part in parts)


class Settled(Exception):
    """Raised inside the search once every row is met with its margin."""


class Objective:
    def __init__(self, start, table, pool, folder, progress, with_sigma=True):
        self.start = start
        self.table = table
        self.pool = pool
        self.folder = folder
        self.progress = progress
        self.with_sigma = with_sigma
        self.count = 0
        self.best = (math.inf, None, None)
        self.began = time.monotonic()

    def __call__(self, vector, base=None):
        """The score of a vector, decoded on base (the start unless given)."""
        self.count += 1
        base = base or self.start
        space_ = space(base, self.table)
        clipped = np.clip(vector, space_.low, space_.high)
        # a step outside the bounds is paid for by its distance, so the simplex turns back
        outside = float(np.sum(np.abs(clipped - vector) / (space_.high - space_.low)))
        config = decode(clipped, base)
        try:
            results = sizing.figures(config, folder=self.folder, step_v=SEARCH_STEP_V, with_sigma=self.with_sigma,
                                     pool=self.pool)
        except (model.ModelError, mismatch.MismatchError) as error:
            self.progress(f"[{self.count}] model failed: {error}")
            return 1e3 + outside
        verdict = sizing.verdict(results, self.table, sizing.MARGIN, sizing.DRAWN_SIGMA[config.kit])
        value = score(verdict) + 10 * outside
        if self.count % 25 == 0:
            self.progress(f"[{self.count}, {time.monotonic() - self.began:.0f} s] best score so far {self.best[0]:+.3f}")
        if value < self.best[0]:
            self.best = (value, config, verdict)
            worst = ", ".join(f"{name} {shortfall:+.2f} at {corner}"
                              for name, (shortfall, corner) in sorted(verdict.shortfalls.items()))
            self.progress(f"[{self.count}, {time.monotonic() - self.began:.0f} s] score {value:+.3f}: {worst}")
        # the crossing count holds the score at zero once every row is met, so nothing better can follow
        if value <= 0:
            raise Settled
        return value


def with_lengths(config: sizing.Config, top_um: float, bottom_um: float) -> sizing.Config:
    """The pairs at other lengths, their widths scaled so that every W/L stays."""
    amps = []
    for amp in config.amps:
        top = top_um / amp.lower.length_um
        bottom = bottom_um / amp.bottom.length_um
        amps.append(replace(
            amp,
            bottom=replace(amp.bottom, width_um=amp.bottom.width_um * bottom, length_um=bottom_um),
            lower=replace(amp.lower, width_um=amp.lower.width_um * top, length_um=top_um),
            upper=replace(amp.upper, width_um=amp.upper.width_um * top, length_um=top_um)))
    return replace(config, amps=tuple(amps))


def length_choices(start: sizing.Config) -> list:
    """The pairs' lengths the search screens: each pair's start length and its neighbours among the
    tables' lengths, the top pairs no longer than the bottom pairs."""
    lengths = kits.get(start.kit).lengths_um

    def around(length):
        index = min(range(len(lengths)), key=lambda number: abs(lengths[number] - length))
        return lengths[max(index - 1, 0):index + 2]

    tops = around(start.amps[0].lower.length_um)
    bottoms = around(start.amps[0].bottom.length_um)
    return [(top, bottom) for top in tops for bottom in bottoms if top <= bottom]


def architectures(start: sizing.Config) -> list:
    """The architectures the search tries, cheapest first: bulk at VSS, then each pair in a well of
    its own with the bulk on its source, which costs a deep n-well (SKY130) or an isolation box
    (SG13G2) per amplifier. The spread assignment and end pairs are left to the study, because the
    spread taps push the bottom pairs into triode and end pairs add two crossings to the nine."""
    return [replace(start, bulk_to_source=False), replace(start, bulk_to_source=True)]


def run(start: sizing.Config, iterations: int, pool=None, folder=None, progress=None, with_sigma=True):
    """Nelder-Mead from the start in each architecture, with an equal share of the evaluations; returns
    the first configuration that meets every row with its margin, or else the best one, its verdict and
    the evaluations spent."""
    from ellfoldsize import gmid

    if iterations < 1:
        raise ValueError(f"the search needs at least one evaluation, got {iterations}")
    progress = progress or (lambda line: print(line, file=sys.stderr, flush=True))
    table = sizing.rows(start.kit)
    choices = architectures(start)
    best, spent = (math.inf, None, None), 0
    for number, choice in enumerate(choices):
        share = (iterations - spent) // (len(choices) - number)
        if share < 1:
            break
        progress(f"architecture {number + 1} of {len(choices)}: bulk {'on source' if choice.bulk_to_source else 'at VSS'}, "
                 f"{share} evaluations at most")
        objective = Objective(choice, table, pool, folder or gmid.DEFAULT_FOLDER, progress, with_sigma)
        try:
            choice = _screen_lengths(objective, choice, progress)
            _descend(objective, choice, table, share)
        except Settled:
            pass
        spent += objective.count
        if objective.best[0] < best[0]:
            best = objective.best
        if best[0] <= 0:
            break
    return best[1], best[2], spent


def _screen_lengths(objective, start, progress):
    """Every choice of the pairs' lengths once at the start's W/L; the search goes on from the best."""
    scored = []
    for top, bottom in length_choices(start):
        candidate = with_lengths(start, top, bottom)
        scored.append((objective(encode(candidate), candidate), top, bottom, candidate))
    value, top, bottom, best = min(scored, key=lambda entry: entry[0])
    progress(f"lengths: top pairs {top:g} um, bottom pairs {bottom:g} um (score {value:+.3f})")
    return best


def _descend(objective, start, table, iterations):
    objective.start = start
    bounds = space(start, table)
    vector = encode(start)
    # Nelder-Mead restarted from the best point with a smaller simplex each time it settles, because a
    # simplex in thirteen dimensions tends to collapse before the corners agree
    scale = 0.1
    while objective.count < iterations and objective.best[0] > 0:
        simplex = [vector]
        for index in range(vector.size):
            point = vector.copy()
            step = scale * (bounds.high[index] - bounds.low[index])
            point[index] += step if point[index] + step <= bounds.high[index] else -step
            simplex.append(point)
        try:
            minimize(objective, vector, method="Nelder-Mead",
                     options={"maxfev": iterations - objective.count, "initial_simplex": np.array(simplex),
                              "xatol": 1e-3, "fatol": 1e-4})
        except Settled:
            break
        if objective.best[1] is not None:
            vector = encode(objective.best[1])
        scale = max(scale / 2, 0.01)
