"""Tran bench of the folding block: a full-span sine on VIN, each crossing read back as an input voltage."""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from ellfoldsize.benches.dc_post import (PostError, PostParser, _finite, find_vector, headroom_line, lowest_supply,
                                        raw_path, read_raw, report)
from ellfoldsize.crossings import find_crossings, pair_with_taps
from ellfoldsize.netlist import LOAD_OHM, _write, bench_outputs, block_sweep, senses
from ellfoldsize.templating import environment

# A 5 MHz sine sits at the top of the standard-definition video band. Its steepest slope over the sweep
# of the resized block (0.82 V amplitude) is about 26 mV/ns, so a 16 ps step moves the input by about
# 0.41 mV, under 0.5 mV, and the linear interpolation between two samples places a crossing far closer than
# that. Another frequency scales the step with the period.
FREQUENCY_MHZ = 5
STEP_PS = 16

# largest step back of the input within one half, from the raw file's rounding near the peaks
MONOTONE_V = 1e-6

# The delay fit reads the input up to a quarter period before or after the analysed period and takes it
# from one period earlier or later, so the input must repeat: its two ends may differ by this much.
REPEAT_V = 1e-4

# delay fit: a scan over a quarter period either way, then a bounded Brent step between its neighbours
FIT_POINTS = 2001
FIT_TOLERANCE_NS = 1e-6
FIT_LEAST_CROSSINGS = 2


def timing(frequency_mhz: float = FREQUENCY_MHZ) -> dict:
    """Period, analysed window and time step of the run.

    The analysed period starts at the sine's first peak, a quarter period in, which leaves the block that
    long to settle from its operating point. Its falling half comes first.
    """
    if not frequency_mhz > 0:
        raise ValueError(f"frequency {frequency_mhz} MHz is not positive")
    period = 1e3 / frequency_mhz
    return {"period_ns": period, "start_ns": period / 4, "stop_ns": period * 5 / 4,
            "step_ps": STEP_PS * FREQUENCY_MHZ / frequency_mhz}


def sine(block) -> tuple[float, float]:
    """Centre and amplitude of the input: the dc bench's sweep, as a sine."""
    low, high = block_sweep(block)
    return round((low + high) / 2, 6), round((high - low) / 2, 6)


def render(block, source, out, frequency_mhz=FREQUENCY_MHZ, name="tran"):
    centre, amplitude = sine(block)
    times = timing(frequency_mhz)
    taps = [f"v(tap{index})" for index in range(1, 10)]
    saved = ["v(vin)", *taps, *senses(block)]
    text = environment().get_template("block_tran.sp.j2").render(
        source=Path(source).as_posix(), taps_v=block.config.taps_v, ibias_ua=block.ibias_ua, load_ohm=LOAD_OHM,
        centre=centre, amplitude=amplitude, frequency_mhz=frequency_mhz, step_ps=round(times["step_ps"], 6),
        stop_ns=round(times["stop_ns"], 6), saved=saved, taps=taps, raw=f"{name}.raw",
        **bench_outputs(block))
    return _write(Path(out) / "benches" / f"{name}.sp", text)


# post script
def parse_args(argv):
    parser = PostParser(prog="block_tran", description="Crossings of a full-span sine against its taps.")
    parser.add_argument("--raw", required=True, help="ngspice raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--input", required=True, help="input vector, e.g. v(vin)")
    parser.add_argument("--diff", required=True, help="differential output current vector")
    parser.add_argument("--taps", required=True, help="tap vectors in tap order, comma-separated")
    parser.add_argument("--limits", required=True, help="limits file holding the corners")
    parser.add_argument("--start-ns", type=float, required=True, help="start of the analysed period, at a peak")
    parser.add_argument("--period-ns", type=float, required=True, help="period of the sine")
    return parser.parse_args(argv)


def tap_voltage(time: np.ndarray, wave: np.ndarray, name: str) -> tuple[float, float]:
    """Mean of a tap over the analysed period, and its peak-to-peak excursion there.

    The inner taps carry the kickback of the pairs' gates through the ladder, which averages out over a
    period, so the mean is the tap's own dc voltage.
    """
    _finite(wave, name)
    mean = float(np.sum((wave[1:] + wave[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0]))
    return mean, float(wave.max() - wave.min())


def half(time, vin, current, first, last, rising):
    """The samples of one half period, checked to be one monotone pass of the input."""
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 2:
        raise PostError(f"fewer than two samples between {first * 1e9:g} ns and {last * 1e9:g} ns")
    time, vin, current = time[inside], vin[inside], current[inside]
    steps = np.diff(vin) if rising else -np.diff(vin)
    if steps.min() < -MONOTONE_V:
        where = time[int(np.argmin(steps))] * 1e9
        direction = "rising" if rising else "falling"
        raise PostError(f"input is not {direction} between {first * 1e9:g} ns and {last * 1e9:g} ns "
                        f"(it turns at {where:.3f} ns)")
    return time, vin, current


def half_crossings(time, vin, current, taps):
    """Crossing times of one half, and their input voltages with each tap paired with its nearest one."""
    low, high = min(vin[0], vin[-1]), max(vin[0], vin[-1])
    outside = [tap for tap in taps if not low <= tap <= high]
    if outside:
        raise PostError(f"tap {outside[0]:.6g} V lies outside the input's swing from {low:.6g} V to {high:.6g} V")
    try:
        times = find_crossings(time, current)
        return times, pair_with_taps(np.interp(times, time, vin), taps)
    except ValueError as error:
        raise PostError(f"half period can't be analysed: {error}") from None


def half_report(time, vin, current, taps):
    """Crossing times read back as input voltages, each tap paired with its nearest one."""
    return half_crossings(time, vin, current, taps)[1]


def periodic_input(time, vin, start, period):
    """The input at any time, read from the analysed period as if it repeated before and after it.

    A sine source repeats exactly, and this saves the deck a quarter period of simulation on each side.
    An input whose two ends differ fails.
    """
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, start + period, side="left")), time.size - 1)
    time, vin = time[first:last + 1], vin[first:last + 1]
    ends = np.interp([start, start + period], time, vin)
    if abs(ends[1] - ends[0]) > REPEAT_V:
        raise PostError(f"input does not repeat over the analysed period: {ends[0]:.6g} V at its start and "
                        f"{ends[1]:.6g} V at its end")

    def read(moments):
        return np.interp(start + np.mod(np.asarray(moments) - start, period), time, vin)

    return read


def least_delay(cost, bound_ns):
    """Delay in ns within plus or minus bound_ns at which cost is least.

    Re-pairing makes the cost step wherever a crossing changes its tap, so a scan picks the basin and a
    bounded Brent search refines it between the scan's neighbours. A tie on the scan goes to the earlier
    delay.
    """
    grid = np.linspace(-bound_ns, bound_ns, FIT_POINTS)
    costs = np.array([cost(delay) for delay in grid])
    if not np.all(np.isfinite(costs)):
        raise PostError("delay fit met a cost that is NaN or inf")
    best = int(np.argmin(costs))
    lower, upper = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    refined = minimize_scalar(cost, bounds=(lower, upper), method="bounded",
                              options={"xatol": FIT_TOLERANCE_NS})
    if refined.success and refined.fun < costs[best]:
        return float(refined.x)
    return float(grid[best])


def fit_delay(times, read, taps, period):
    """The common delay (s) that best fits one half's crossings to their taps, and the crossings after it.

    Each crossing is compared with the input one delay earlier, the taps are paired again with the
    nearest of those, and the sum of squared errors over the taps is least.
    """
    def report(delay_ns):
        return pair_with_taps(read(times - delay_ns * 1e-9), taps)

    def cost(delay_ns):
        return float(np.sum(report(delay_ns).errors_mv ** 2))

    bound_ns = period * 1e9 / 4
    delay_ns = least_delay(cost, bound_ns)
    step_ns = 2 * bound_ns / (FIT_POINTS - 1)
    return delay_ns * 1e-9, report(delay_ns), abs(delay_ns) >= bound_ns - step_ns


def unsigned_zero(value: float) -> str:
    """Four decimals, with a value that rounds to zero printed without its sign."""
    return f"{round(value, 4) + 0.0:.4f}"


def figures(args) -> tuple[list[str], list[str]]:
    taps = [name.strip() for name in args.taps.split(",")]
    if not all(taps):
        raise PostError(f"empty name in --taps {args.taps!r}")
    for option, value in (("--start-ns", args.start_ns), ("--period-ns", args.period_ns)):
        if not (math.isfinite(value) and value > 0):
            raise PostError(f"{option} {value} is not a positive number")

    supply = lowest_supply(Path(args.limits))

    path = raw_path(args.raw)
    raw = read_raw(path)
    time = _finite(find_vector(raw, "time", path), "time")
    vin = _finite(find_vector(raw, args.input, path), args.input)
    current = _finite(find_vector(raw, args.diff, path), args.diff)
    if not np.all(np.diff(time) > 0):
        raise PostError(f"time in {path} is not strictly increasing")

    # the analysed period falls from its first peak and rises back; the rising half comes first in the figures
    start = args.start_ns * 1e-9
    middle = start + args.period_ns * 0.5e-9
    stop = start + args.period_ns * 1e-9
    if time[-1] < stop * (1 - 1e-9):
        raise PostError(f"the run ends at {time[-1] * 1e9:g} ns, before the analysed period ends at "
                        f"{stop * 1e9:g} ns")
    halves = [half(time, vin, current, middle, stop, True), half(time, vin, current, start, middle, False)]

    window = (time >= start) & (time <= stop)
    read = [tap_voltage(time[window], find_vector(raw, name, path)[window], name) for name in taps]
    voltages = [mean for mean, _ in read]
    found = [half_crossings(*samples, voltages) for samples in halves]
    reports = [report for _, report in found]
    source = periodic_input(time, vin, start, args.period_ns * 1e-9)

    # Like the dc bench, a half without any crossing prints no error figure, never a stand-in.
    notes = []
    lines = [f"dyn_crossings = {report.count}" for report in reports]
    for direction, report in zip(("rising", "falling"), reports):
        if report.count == 0:
            notes.append(f"no crossing of {args.diff} on the {direction} half, so it prints no error figure")
        else:
            lines += [f"dyn_xerr_mv = {error:.4f}" for error in report.errors_mv]

    # A single crossing would take its delay from whichever tap it is pulled to, so a half needs two.
    fits = []
    for direction, (times, report) in zip(("rising", "falling"), found):
        if report.count < FIT_LEAST_CROSSINGS:
            plural = "" if report.count == 1 else "s"
            notes.append(f"{report.count} crossing{plural} of {args.diff} on the {direction} half, fewer than "
                         f"{FIT_LEAST_CROSSINGS}, so it prints no delay fit")
            continue
        delay, fitted, at_edge = fit_delay(times, source, voltages, args.period_ns * 1e-9)
        if at_edge:
            notes.append(f"the {direction} half's delay of {delay * 1e9:.4f} ns lies at the edge of the fit's "
                         f"range of a quarter period")
        fits.append((delay, fitted))
    lines += [f"dyn_delay_ns = {unsigned_zero(delay * 1e9)}" for delay, _ in fits]
    lines += [f"dyn_xerr_fit_mv = {unsigned_zero(error)}" for _, fitted in fits for error in fitted.errors_mv]
    lines.append(f"tap_kick_mv = {max(excursion for _, excursion in read) * 1e3:.4f}")
    lines.append(headroom_line(supply, voltages))
    return lines, notes


def main(argv=None) -> int:
    return report("block_tran", lambda listed: figures(parse_args(listed)), argv)


if __name__ == "__main__":
    sys.exit(main())
