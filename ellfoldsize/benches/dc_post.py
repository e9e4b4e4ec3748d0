"""Post script of the dc bench: crossings of the folded current against the ladder taps."""

from __future__ import annotations

import argparse
import logging
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead

from ellfoldsize.crossings import analyse
from ellfoldsize.kits import KitError, read_corners

# largest drift of a tap over the sweep before it counts as not constant
TAP_DRIFT_V = 1e-6


class PostError(Exception):
    pass


class PostParser(argparse.ArgumentParser):
    """An argument parser whose errors are post script failures, printed on one line."""

    def error(self, message):
        raise PostError(f"bad command line: {message}")


def parse_args(argv):
    parser = PostParser(prog="dc_post", description="Crossings of a dc sweep against its taps.")
    parser.add_argument("--raw", required=True, help="ngspice raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--input", required=True, help="swept input vector, e.g. v(vin)")
    parser.add_argument("--diff", required=True, help="differential output current vector")
    parser.add_argument("--taps", required=True, help="tap vectors in tap order, comma-separated")
    parser.add_argument("--limits", required=True, help="limits file holding the corners")
    parser.add_argument("--tap-drift-mv", type=float, default=TAP_DRIFT_V * 1e3,
                        help="largest drift of a tap over the sweep, in mV; a ladder's inner taps move a little "
                             "with the ramp's displacement currents")
    parser.add_argument("--supply", help="current drawn from VDD over the sweep, for idd_ua")
    parser.add_argument("--tails", help="tail current vectors of the amplifiers, comma-separated, for tail_ua "
                                        "and swing_pct")
    parser.add_argument("--design", help="design file whose tail current the tails are held to, for tail_dev_pct")
    return parser.parse_args(argv)


def raw_path(name: str) -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / name if folder else Path(name)


def read_raw(path: Path):
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    if not path.is_file():
        raise PostError(f"raw file {path} not found")
    try:
        raw = RawRead(path, verbose=False)
    except Exception as error:
        raise PostError(f"raw file {path} can't be read: {error}") from None
    plots = raw.get_nr_plots()
    if plots == 0:
        raise PostError(f"raw file {path} can't be read: it holds no plot")
    if plots > 1:
        raise PostError(f"raw file {path} holds {plots} plots, expected one")
    return raw


def find_vector(raw, name: str, path: Path, ac: bool = False) -> np.ndarray:
    """A vector of the raw file's one plot, by its name with or without v() or i(): real for a dc or tran
    plot, complex where ac is set."""
    names = {trace.lower(): trace for trace in raw.get_trace_names()}
    key = name.strip().lower()

    # ngspice adds v() or i() to a let vector by its type, so idiff may be i(idiff)
    if key in names:
        found = [names[key]]
    else:
        bare = re.fullmatch(r"[vi]\((.+)\)", key)
        options = [bare.group(1)] if bare else [f"v({key})", f"i({key})"]
        found = [names[option] for option in options if option in names]
    if not found:
        raise PostError(f"vector {name} not in {path} (holds {', '.join(names.values())})")
    if len(found) > 1:
        raise PostError(f"vector {name} is ambiguous in {path}: {', '.join(found)}")

    # spicelib reads the data section only now, so a short file fails here
    try:
        wave = raw.get_trace(found[0]).get_wave()
    except Exception as error:
        raise PostError(f"raw file {path} can't be read: {error}") from None
    if ac:
        if not np.iscomplexobj(wave):
            raise PostError(f"vector {found[0]} in {path} is real, expected an ac sweep")
        return np.asarray(wave, dtype=complex)
    if np.iscomplexobj(wave):
        raise PostError(f"vector {found[0]} in {path} is complex, expected a dc sweep")
    return np.asarray(wave, dtype=float)


def tap_voltage(wave: np.ndarray, name: str, allowed_v: float = TAP_DRIFT_V) -> float:
    if not np.all(np.isfinite(wave)):
        raise PostError(f"tap {name} holds NaN or inf")
    drift = float(wave.max() - wave.min())
    if drift > allowed_v:
        raise PostError(f"tap {name} moves by {drift * 1e6:.3f} uV over the sweep")
    return float(wave.mean())


def lowest_supply(path: Path) -> float:
    try:
        return min(corner.vdd for corner in read_corners(path))
    except KitError as error:
        raise PostError(str(error)) from None


def swing_pct(sweep: np.ndarray, current: np.ndarray, taps: list[float], tail: float) -> list[float]:
    """Peak of the folded current's magnitude between each two taps adjacent in voltage, over one tail
    current. Taps out of order (two exchanged) are taken in voltage order, so that the crossing figures
    of such a block still print. An interval without a sample (two taps shorted or equal) gets NaN, so
    that its row fails while the other figures still count."""
    if not tail > 0:
        raise PostError(f"tail current {tail:g} A is not positive")
    values = []
    ordered = sorted(taps)
    for low, high in zip(ordered, ordered[1:]):
        inside = (sweep > low) & (sweep < high)
        values.append(float(np.abs(current[inside]).max()) / tail * 100 if inside.any() else math.nan)
    return values


def tap_errors_mv(taps: list[float]) -> list[float]:
    """Each inner tap minus the straight line from the first tap to the last at its own index, in mV, in
    the order the taps are given."""
    if len(taps) < 3:
        return []
    first, last = taps[0], taps[-1]
    step = (last - first) / (len(taps) - 1)
    return [(taps[index] - (first + index * step)) * 1e3 for index in range(1, len(taps) - 1)]


def headroom_line(supply: float, voltages) -> str:
    """Lowest corner supply minus the top tap, rounded first so that a top tap at the supply prints no
    negative zero."""
    return f"tap_headroom_mv = {round((supply - max(voltages)) * 1e3, 4) + 0.0:.4f}"


def design_tail_ua(path: Path) -> float:
    """The tail current that a design file's folding block is sized for."""
    from ellfoldsize.kits import KitError
    from ellfoldsize.sizes import ConfigError, load_config

    try:
        return load_config(path).tail_ua
    except (ConfigError, KitError) as error:
        raise PostError(f"--design: {error}") from None


def _finite(wave: np.ndarray, name: str) -> np.ndarray:
    if not np.all(np.isfinite(wave)):
        raise PostError(f"vector {name} holds NaN or inf")
    return wave


def figures(args) -> tuple[list[str], list[str]]:
    taps = [name.strip() for name in args.taps.split(",")]
    if not all(taps):
        raise PostError(f"empty name in --taps {args.taps!r}")

    supply = lowest_supply(Path(args.limits))

    path = raw_path(args.raw)
    raw = read_raw(path)
    sweep = find_vector(raw, args.input, path)
    current = find_vector(raw, args.diff, path)
    if not (math.isfinite(args.tap_drift_mv) and args.tap_drift_mv > 0):
        raise PostError(f"--tap-drift-mv {args.tap_drift_mv} is not a positive number")
    # each tap is its mean over every sample of the sweep, within the allowed drift
    voltages = [tap_voltage(find_vector(raw, name, path), name, args.tap_drift_mv / 1e3) for name in taps]

    try:
        report = analyse(sweep, current, voltages)
    except ValueError as error:
        raise PostError(f"sweep in {path} can't be analysed: {error}") from None

    # With no crossing no error exists. A stand-in number would give a Monte Carlo sigma of
    # zero, so the error figures are left out and every row on them fails as not measured.
    notes = []
    lines = [f"crossings = {report.count}"]
    if report.count == 0:
        notes.append(f"no crossing of {args.diff} over the sweep, so no error figure is printed")
    else:
        lines += [f"xerr_mv = {error:.4f}" for error in report.errors_mv]
        lines += [f"xerr{number}_mv = {error:.4f}" for number, error in enumerate(report.errors_mv, start=1)]
    lines.append(f"span_v = {report.span_v:.6f}")
    lines.append(headroom_line(supply, voltages))

    # ladder linearity, from the same tap values as the crossings
    if len(voltages) < 3:
        notes.append("fewer than three taps leave no inner tap, so no tap_err_mv is printed")
    lines += [f"tap_err_mv = {round(error, 4) + 0.0:.4f}" for error in tap_errors_mv(voltages)]

    if args.design and not args.tails:
        raise PostError("--design needs --tails")
    if args.supply:
        drawn = _finite(find_vector(raw, args.supply, path), args.supply)
        lines.append(f"idd_ua = {drawn.max() * 1e6:.4f}")
    if args.tails:
        names = [name.strip() for name in args.tails.split(",")]
        if not all(names):
            raise PostError(f"empty name in --tails {args.tails!r}")
        waves = [_finite(find_vector(raw, name, path), name) for name in names]
        tails = [float(wave.mean()) for wave in waves]
        lines += [f"tail_ua = {tail * 1e6:.4f}" for tail in tails]
        # a tail that sags over part of the sweep only shows in its least sample, not in its mean
        lines += [f"tail_min_ua = {wave.min() * 1e6:.4f}" for wave in waves]
        lines += [f"tail_max_ua = {wave.max() * 1e6:.4f}" for wave in waves]
        if args.design:
            sized = design_tail_ua(Path(args.design))
            lines += [f"tail_dev_pct = {(tail * 1e6 / sized - 1) * 100:.4f}" for tail in tails]
        order = np.argsort(sweep)
        swings = swing_pct(sweep[order], current[order], voltages, float(np.mean(tails)))
        lines += [f"swing_pct = {value:.3f}" for value in swings]

        # name each empty interval by its taps, in the voltage order swing_pct takes them in
        named = sorted(zip(voltages, taps))
        for number, value in enumerate(swings):
            if math.isnan(value):
                (low, low_name), (high, high_name) = named[number], named[number + 1]
                notes.append(f"no sample of the sweep between {low_name} at {low:.4f} V and {high_name} at "
                             f"{high:.4f} V, so swing_pct of interval {number + 1} is nan")
    return lines, notes


def report(program: str, compute, argv=None) -> int:
    """Runs compute on the parsed command line and prints its figures, or one line naming why it can't."""
    try:
        lines, notes = compute(sys.argv[1:] if argv is None else argv)
    except PostError as error:
        reason = " ".join(str(error).split())
        print(f"{program}: {reason}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"{program}: {note}", file=sys.stderr)
    print("\n".join(lines))
    return 0


def main(argv=None) -> int:
    return report("dc_post", lambda listed: figures(parse_args(listed)), argv)


if __name__ == "__main__":
    sys.exit(main())
