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
SCALE = {"crossings": 1.0, "crossing_error": 10.0, "input_span": 0.1, "supply_current": 10.0, "crossing_sigma": 4.0,
         "bandwidth": 10.0}
# The bandwidth's share of the score is capped, and every design that misses another row scores above
# the cap, so the search never buys bandwidth with a crossing, an error, the span, the current or sigma.
BANDWIDTH_CAP = 10.0
# the lowest tap a PMOS amplifier may take, which bounds the step of a complementary block
LOWEST_PMOS_TAP_V = 0.1
# The full converter's four offset-parallel blocks put 36 taps over 8.75 steps (design review R31). A
# complementary block keeps its step within that budget and its polarity boundary open for all four.
OFFSET_BLOCKS = 4
BUDGET_STEPS = 8 + (OFFSET_BLOCKS - 1) / OFFSET_BLOCKS
# VDS - VDS,sat that both windows of a polarity boundary keep at ss_cold (design review R27)
BOUNDARY_MARGIN_V = 0.02
# steps tried across the step's range when an architecture's boundary is screened
BOUNDARY_STEPS = 46
# a complementary block's A1 before the search moves it, from the scratch study of design review R24
PMOS_BOTTOM = (64.0, 0.25)
PMOS_TAIL = (160.0, 2.0)
PMOS_CASCODE = (80.0, 1.0)
PMOS_DIODE = (16.0, 2.0)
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
         "diode_fraction", "a1_lower", "a1_upper", "a2_lower", "a2_upper", "a3_lower", "a3_upper")


def space(start: sizing.Config, table: dict, budget: bool = False) -> Space:
    kit = kits.get(start.kit)
    lowest = min(corner.vdd for corner in kit.corners())
    span = table["input_span"].minimum
    current = table["supply_current"].maximum
    # no width below the 5 um that the Pelgrom fit holds for
    # a PMOS amplifier at the bottom lets the taps go further down than an NMOS one's window
    steps = BUDGET_STEPS if budget else 8
    widest = (start.top_tap_v - LOWEST_PMOS_TAP_V) / steps * 1000 if start.has_pmos else span / 8 * 1000 * 1.25
    # the VCN diode's W/L over the tail's at the bias current: 1/5 is the paper's high-swing cascode, and
    # a tail in weak inversion needs a narrower diode for the same VDS
    low = np.array([span / 8 * 1000, current / 6, 1.0, math.log(10), math.log(5), math.log(5), math.log(5),
                    math.log(0.02), -0.7, -0.7, -0.7, -0.7, -0.7, -0.7])
    high = np.array([widest, current / 3, current / 6, math.log(1500), math.log(500),
                     math.log(500), math.log(200), math.log(0.5), 0.7, 0.7, 0.7, 0.7, 0.7, 0.7])
    if start.top_tap_v > lowest + 1e-9:
        raise sizing.ConfigError(f"the top tap {start.top_tap_v} V lies above the lowest corner supply {lowest} V")
    return Space(NAMES, low, high)


def _reference(config: sizing.Config) -> int:
    """The amplifier whose sizes the search moves: the first NMOS one, or the first of all."""
    return next((index for index, amp in enumerate(config.amps) if amp.polarity == "nmos"), 0)


def diode_fraction(config: sizing.Config) -> float:
    """The VCN diode's W/L over the tail's W/L scaled to the bias current."""
    tail = config.tail.width_um / config.tail.length_um * config.bias_ua / config.tail_ua
    return config.diode.width_um / config.diode.length_um / tail


def encode(config: sizing.Config) -> np.ndarray:
    amps = config.amps
    reference = amps[_reference(config)]
    return np.array([
        config.step_mv, config.tail_ua, config.bias_ua,
        math.log(reference.lower.width_um), math.log(reference.bottom.width_um),
        math.log(config.tail.width_um), math.log(config.cascode.width_um), math.log(diode_fraction(config)),
        *(math.log(getattr(amp, side).ratio) for amp in amps for side in ("lower", "upper"))])


def _scaled(pair, factor):
    return None if pair is None else replace(pair, width_um=pair.width_um * factor)


def decode(vector, start: sizing.Config) -> sizing.Config:
    """A configuration from a vector. The amplifiers of the reference's polarity share its top and bottom
    sizes; those of the other polarity keep their own, scaled by the factors the reference's move by, and
    the PMOS tail, cascode and diode follow the NMOS ones in the same way. Each amplifier keeps its own
    polarity and bulk."""
    step, tail_ua, bias_ua, top, bottom, tail, cascode, fraction, *ratios = vector
    reference = start.amps[_reference(start)]
    top_factor = math.exp(top) / reference.lower.width_um
    bottom_factor = math.exp(bottom) / reference.bottom.width_um
    amps = []
    for index in range(3):
        amp = start.amps[index]
        if amp.polarity == reference.polarity:
            bottom_pair = replace(reference.bottom, width_um=math.exp(bottom))
            lower = replace(reference.lower, width_um=math.exp(top))
            upper = replace(reference.upper, width_um=math.exp(top))
        else:
            bottom_pair = _scaled(amp.bottom, bottom_factor)
            lower, upper = _scaled(amp.lower, top_factor), _scaled(amp.upper, top_factor)
        amps.append(replace(amp, bottom=replace(bottom_pair, ratio=1.0),
                            lower=replace(lower, ratio=math.exp(ratios[2 * index])),
                            upper=replace(upper, ratio=math.exp(ratios[2 * index + 1]))))
    tail_pair = replace(start.tail, width_um=math.exp(tail))
    diode_width = tail_pair.width_um / tail_pair.length_um * math.exp(fraction) * bias_ua / tail_ua * start.diode.length_um
    tail_factor = tail_pair.width_um / start.tail.width_um
    cascode_factor = math.exp(cascode) / start.cascode.width_um
    diode_factor = diode_width / start.diode.width_um
    return replace(start, step_mv=float(step), tail_ua=float(tail_ua), bias_ua=float(bias_ua), tail=tail_pair,
                   cascode=replace(start.cascode, width_um=math.exp(cascode)),
                   diode=replace(start.diode, width_um=diode_width), amps=tuple(amps),
                   pmos_tail=_scaled(start.pmos_tail, tail_factor),
                   pmos_cascode=_scaled(start.pmos_cascode, cascode_factor),
                   pmos_diode=_scaled(start.pmos_diode, diode_factor))


def score(verdict: sizing.Verdict) -> float:
    """The worst shortfall over the rows in units of SCALE, with a small share of the others so that
    the search still sees progress on a row that is not the worst. The bandwidth counts only once every
    other row is met, and a design that misses another row scores above any that meets them all."""
    parts = {name: shortfall / SCALE[name] for name, (shortfall, _) in verdict.shortfalls.items()}
    if "bandwidth" in parts:
        parts["bandwidth"] = min(parts["bandwidth"], BANDWIDTH_CAP)
    others = [part for name, part in parts.items() if name != "bandwidth"]
    share = 0.05 * sum(max(part, 0.0) for part in others)
    if others and max(others) > 0:
        return BANDWIDTH_CAP + 10 * max(others) + share
    return max(parts.values()) + share


# polarity boundaries of a complementary block at ss_cold
@dataclass(frozen=True)
class BoundaryShortfall:
    """How far a complementary block's taps miss its windows at the corner where boundaries are
    checked, in V (positive where missed), with the tap and window that set it."""

    shortfall_v: float
    where: str


def boundary_shortfall(config: sizing.Config, folder, margin_v: float = BOUNDARY_MARGIN_V,
                       blocks: int = 1) -> BoundaryShortfall:
    """At every polarity boundary, A PMOS amplifier's REF3 must lie at or below its window and the NMOS
    amplifier's REF1 above it at or above its own, each window keeping margin_v of VDS over VDS,sat. With
    blocks offset-parallel copies a quarter step apart (blocks = 4), the NMOS REF1 is that of the lowest copy.
    A block without PMOS amplifiers has nothing to miss."""
    if not config.has_pmos:
        return BoundaryShortfall(-math.inf, "no polarity boundary")
    modelled = sizing.block(config)
    devices = sizing._devices(config.kit, model.BOUNDARY_CORNER, str(folder))
    found = model.boundaries(modelled, devices, margin_v=margin_v)
    if not found:
        return BoundaryShortfall(-math.inf, "no polarity boundary")
    stages = modelled.stages()
    checks = []
    for boundary in found:
        names = f"A{boundary.below + 1} PMOS and A{boundary.above + 1} NMOS"
        ref3 = stages[boundary.below].refs[2]
        ref1 = stages[boundary.above].refs[0] - (blocks - 1) / blocks * config.step_mv / 1000
        missing = [polarity for polarity, bound in (("PMOS", boundary.highest_pmos_v), ("NMOS", boundary.lowest_nmos_v))
                   if not np.isfinite(bound)]
        if missing:
            checks.append((math.inf, f"{names}: no {' and no '.join(missing)} window"))
            continue
        checks.append((ref3 - boundary.highest_pmos_v,
                       f"{names}: PMOS REF3 {ref3:.4f} V against its window {boundary.highest_pmos_v:.4f} V"))
        checks.append((boundary.lowest_nmos_v - ref1,
                       f"{names}: NMOS REF1 {ref1:.4f} V against its window {boundary.lowest_nmos_v:.4f} V"))
    shortfall, where = max(checks, key=lambda check: check[0])
    copies = f", the lowest of {blocks} offset blocks" if blocks > 1 else ""
    return BoundaryShortfall(float(shortfall), f"{where} at {model.BOUNDARY_CORNER}, {margin_v * 1e3:g} mV of VDS margin{copies}")


def boundary_room(config: sizing.Config, table: dict, folder, margin_v: float = BOUNDARY_MARGIN_V, pool=None,
                  budget: bool = False):
    """The least boundary shortfall over BOUNDARY_STEPS steps across the search's range of the step, with
    the step that gives it (mV), the steps solved in pool when one is given. budget holds the offset blocks'
    step budget and their boundary."""
    blocks = OFFSET_BLOCKS if budget else 1
    bounds = space(config, table, budget)
    steps = [float(step) for step in np.linspace(bounds.low[0], bounds.high[0], BOUNDARY_STEPS)]
    candidates = [replace(config, step_mv=step) for step in steps]
    if pool is None:
        found = [boundary_shortfall(candidate, folder, margin_v, blocks) for candidate in candidates]
    else:
        futures = [pool.submit(boundary_shortfall, candidate, str(folder), margin_v, blocks) for candidate in candidates]
        found = [future.result() for future in futures]
    return min(zip(found, steps), key=lambda entry: entry[0].shortfall_v)


class Settled(Exception):
    """Raised inside the search once every row is met with its margin."""


class Objective:
    def __init__(self, start, table, pool, folder, progress, with_sigma=True, bandwidth_of=False, budget=False):
        self.start = start
        self.budget = budget
        self.bandwidth_of = bandwidth_of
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
        space_ = space(base, self.table, self.budget)
        clipped = np.clip(vector, space_.low, space_.high)
        # a step outside the bounds is paid for by its distance, so the simplex turns back
        outside = float(np.sum(np.abs(clipped - vector) / (space_.high - space_.low)))
        config = decode(clipped, base)
        try:
            boundary = boundary_shortfall(config, self.folder, blocks=OFFSET_BLOCKS if self.budget else 1)
            if boundary.shortfall_v > 0:
                self.progress(f"[{self.count}] refused: {boundary.where}, short by {boundary.shortfall_v * 1e3:.1f} mV")
                return 1e3 + boundary.shortfall_v * 1e3 + outside
            results = sizing.figures(config, folder=self.folder, step_v=SEARCH_STEP_V, with_sigma=self.with_sigma,
                                     pool=self.pool, bandwidth_of=self.bandwidth_of)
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
    """The pairs of the reference's polarity at other lengths, their widths scaled so that every W/L
    stays. Amplifiers of the other polarity keep their own lengths."""
    polarity = config.amps[_reference(config)].polarity
    amps = []
    for amp in config.amps:
        if amp.polarity != polarity:
            amps.append(amp)
            continue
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
    tables' lengths. A bottom pair shorter than its top pairs runs at a higher VGS for the same current,
    which gives the stack its VGS offset on a low supply (design review R23)."""
    lengths = kits.get(start.kit).lengths_um

    def around(length):
        index = min(range(len(lengths)), key=lambda number: abs(lengths[number] - length))
        return lengths[max(index - 1, 0):index + 2]

    reference = start.amps[_reference(start)]
    tops = around(reference.lower.length_um)
    bottoms = around(reference.bottom.length_um)
    return [(top, bottom) for top in tops for bottom in bottoms]


def complementary(start: sizing.Config, bulk_to_source: bool, pmos_on_source: bool | None = None) -> sizing.Config:
    """The start with A1 as a PMOS amplifier, its pairs at the top pairs' sizes of the start's A1 and its
    bottom pair, tail, cascode and diode from PMOS_*, or from the start where it holds them already.
    bulk_to_source puts every pair of the block, PMOS and NMOS, on its own source; pmos_on_source, where
    given, sets A1's own."""
    def pair(given, default):
        return given if given is not None else sizing.Pair(*default)

    first = start.amps[0]
    bottom = first.bottom if first.polarity == "pmos" else sizing.Pair(*PMOS_BOTTOM)
    amps = (replace(first, polarity="pmos", bulk_to_source=pmos_on_source, bottom=bottom),
            *(replace(other, polarity="nmos", bulk_to_source=None) for other in start.amps[1:]))
    return replace(start, amps=amps, bulk_to_source=bulk_to_source, pmos_tail=pair(start.pmos_tail, PMOS_TAIL),
                   pmos_cascode=pair(start.pmos_cascode, PMOS_CASCODE), pmos_diode=pair(start.pmos_diode, PMOS_DIODE))


def architectures(start: sizing.Config) -> list:
    """The architectures the search tries, cheapest first, with their names: NMOS amplifiers with the bulk
    at VSS, then each pair in a well of its own with the bulk on its source, which costs a deep n-well
    (SKY130) or an isolation box (SG13G2) per amplifier, then A1 as a PMOS amplifier on taps 1 to 3, with
    every bulk on its rail, then A1's bulk alone on its source and then every pair's bulk on its source. The spread assignment and end pairs are left to the study,
    because the spread taps push the bottom pairs into triode and end pairs add two crossings to the nine."""
    nmos = replace(start, amps=tuple(replace(amp, polarity="nmos", bulk_to_source=None) for amp in start.amps),
                   pmos_tail=None, pmos_cascode=None, pmos_diode=None)
    return [("NMOS amplifiers, bulk at VSS", replace(nmos, bulk_to_source=False)),
            ("NMOS amplifiers, bulk on source", replace(nmos, bulk_to_source=True)),
            ("A1 PMOS with its bulk at VDD, A2 and A3 NMOS", complementary(start, False)),
            ("A1 PMOS in its own n-well with the bulk on its source, A2 and A3 NMOS with the bulk at VSS",
             complementary(start, False, pmos_on_source=True)),
            ("A1 PMOS, A2 and A3 NMOS, every pair's bulk on its source", complementary(start, True))]


def run(start: sizing.Config, iterations: int, pool=None, folder=None, progress=None, with_sigma=True,
        bandwidth_of=False, budget=False, only=None):
    """Nelder-Mead from the start in each architecture, with an equal share of the evaluations; returns
    the first configuration that meets every row with its margin, or else the best one, its verdict, the
    evaluations spent and the architectures refused before any evaluation, each with its reason.
    bandwidth_of is passed to sizing.figures, so the bandwidth row is held where it is given. budget holds
    a complementary block to the offset blocks' 8.75 steps (design review R31). only names the architectures
    to try by their number in architectures(), from 1."""
    from ellfoldsize import gmid

    if iterations < 1:
        raise ValueError(f"the search needs at least one evaluation, got {iterations}")
    progress = progress or (lambda line: print(line, file=sys.stderr, flush=True))
    folder = folder or gmid.DEFAULT_FOLDER
    table = sizing.rows(start.kit)
    choices = []
    refused = []
    listed = architectures(start)
    wanted = only or range(1, len(listed) + 1)
    for number in wanted:
        if not 1 <= number <= len(listed):
            raise ValueError(f"architecture {number} is not one of 1 to {len(listed)}")
    for name, choice in (listed[number - 1] for number in wanted):
        if choice.has_pmos:
            room, step = boundary_room(choice, table, folder, pool=pool, budget=budget)
            if math.isinf(room.shortfall_v):
                line = f"{name}: refused, none of {BOUNDARY_STEPS} steps leaves a window ({room.where})"
            elif room.shortfall_v > 0:
                line = (f"{name}: refused, the best of {BOUNDARY_STEPS} steps ({step:.1f} mV) is short by "
                        f"{room.shortfall_v * 1e3:.1f} mV ({room.where})")
            if room.shortfall_v > 0:
                progress(f"architecture {line}")
                refused.append(line)
                continue
        choices.append((name, choice))
    best, spent = (math.inf, None, None), 0
    for number, (name, choice) in enumerate(choices):
        share = (iterations - spent) // (len(choices) - number)
        if share < 1:
            break
        progress(f"architecture {number + 1} of {len(choices)}: {name}, {share} evaluations at most")
        objective = Objective(choice, table, pool, folder, progress, with_sigma, bandwidth_of, budget)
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
    return best[1], best[2], spent, refused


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
    bounds = space(start, table, objective.budget)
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
