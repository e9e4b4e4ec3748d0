"""A Monte Carlo of the block's dc bench (short form) at one corner with our own ngspice, one run a seed,
summed up as the mean and sigma of each crossing error and of each inner tap's error."""

from __future__ import annotations

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ellfoldsize import block, kits, netlist
from ellfoldsize.benches import block_run, dc_post
from ellfoldsize.benches.crossed import post_args

CROSSINGS = 9
INNER_TAPS = 7
LINE = re.compile(r"^(\w+) = (\S+)$")


class SummaryError(ValueError):
    pass


def seeds(text: str) -> list[int]:
    """Seeds from FIRST-LAST, both included, or from one number."""
    found = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", text)
    if not found:
        raise argparse.ArgumentTypeError(f"seeds {text!r} are not FIRST-LAST")
    first = int(found.group(1))
    last = int(found.group(2)) if found.group(2) else first
    if last < first:
        raise argparse.ArgumentTypeError(f"seeds {text!r} run backwards")
    return list(range(first, last + 1))


@dataclass(frozen=True)
class Sample:
    seed: int
    crossings: int
    errors_mv: tuple
    tap_errors_mv: tuple


def parse(seed: int, lines: list[str]) -> Sample:
    """One sample from the dc post script's lines; every figure the summary takes must be there."""
    values = {}
    for line in lines:
        if line.startswith("note: "):
            continue
        found = LINE.match(line)
        if not found:
            raise SummaryError(f"seed {seed}: unparsed line {line!r}")
        try:
            values.setdefault(found.group(1), []).append(float(found.group(2)))
        except ValueError:
            raise SummaryError(f"seed {seed}: {line!r} is not a number") from None
    count = values.get("crossings", [])
    if len(count) != 1 or not float(count[0]).is_integer():
        raise SummaryError(f"seed {seed}: no crossing count")
    errors = [values.get(f"xerr{number}_mv", []) for number in range(1, CROSSINGS + 1)]
    if any(len(error) != 1 for error in errors):
        raise SummaryError(f"seed {seed}: xerr1_mv to xerr{CROSSINGS}_mv are not printed once each")
    taps = values.get("tap_err_mv", [])
    if len(taps) != INNER_TAPS:
        raise SummaryError(f"seed {seed}: {len(taps)} tap_err_mv values, expected {INNER_TAPS}")
    return Sample(seed, int(count[0]), tuple(error[0] for error in errors), tuple(taps))


@dataclass(frozen=True)
class Summary:
    samples: int
    nine: int
    mean_mv: np.ndarray
    sigma_mv: np.ndarray
    worst: int
    tap_sigma_mv: np.ndarray


def summarise(samples: list[Sample]) -> Summary:
    if len(samples) < 2:
        raise SummaryError(f"{len(samples)} samples leave no sigma")
    errors = np.array([sample.errors_mv for sample in samples], dtype=float)
    taps = np.array([sample.tap_errors_mv for sample in samples], dtype=float)
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(taps))):
        raise SummaryError("a sample holds NaN or inf")
    sigma = errors.std(axis=0, ddof=1)
    return Summary(len(samples), sum(sample.crossings == CROSSINGS for sample in samples), errors.mean(axis=0),
                   sigma, int(np.argmax(sigma)) + 1, taps.std(axis=0, ddof=1))


def run_seed(kit: kits.Kit, corner: kits.Corner, deck: Path, cell: Path, folder: str, seed: int) -> list[str]:
    raw = block_run.run(deck, kit, corner, [cell], Path(folder) / corner.name / str(seed), seed=seed)
    lines, notes = dc_post.figures(post_args("dc", raw, kits.ROOT / kit.limits))
    return lines + [f"note: {note}" for note in notes]


def write_table(path: Path, samples: list[Sample]) -> None:
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "crossings", *[f"xerr{number}_mv" for number in range(1, CROSSINGS + 1)],
                         *[f"tap_err{number}_mv" for number in range(2, INNER_TAPS + 2)]])
        for sample in samples:
            writer.writerow([sample.seed, sample.crossings, *sample.errors_mv, *sample.tap_errors_mv])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="monte_carlo", description="Monte Carlo of the block's dc bench")
    parser.add_argument("--design", default="designs/sky130.yaml")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--seeds", type=seeds, required=True, help="FIRST-LAST, both included")
    parser.add_argument("--out", default="build/monte_carlo")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    drawn = block.load(args.design)
    kit = kits.get(drawn.kit)
    corner = kits.corner(kit, args.corner)
    cell = netlist.render_block(drawn, args.design, args.out)
    deck = netlist.render_block_dc(drawn, args.design, args.out)

    # A sample that fails is named and fails the whole run, and the summary is still printed from the rest.
    status = 0
    samples = []
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {seed: pool.submit(run_seed, kit, corner, deck, cell, args.out, seed) for seed in args.seeds}
        for seed, future in futures.items():
            try:
                samples.append(parse(seed, future.result()))
            except (block_run.RunError, dc_post.PostError, kits.KitError, SummaryError) as error:
                print(f"seed {seed}: failed: {' '.join(str(error).split())}")
                status = 1
    write_table(Path(args.out) / f"{corner.name}.csv", samples)

    try:
        summary = summarise(samples)
    except SummaryError as error:
        print(f"no summary: {error}")
        return 1
    print(f"{corner.name}, seeds {args.seeds[0]} to {args.seeds[-1]}: {summary.samples} samples of "
          f"{len(args.seeds)}, {summary.nine} with {CROSSINGS} crossings")
    print("crossing  mean (mV)  sigma (mV)")
    for number, (mean, sigma) in enumerate(zip(summary.mean_mv, summary.sigma_mv), start=1):
        print(f"{number:8d}  {mean:+9.3f}  {sigma:10.3f}")
    print(f"worst sigma: {summary.sigma_mv[summary.worst - 1]:.3f} mV at crossing {summary.worst}")
    print("tap_err_mv sigma (mV): " + ", ".join(f"TAP{number} {sigma:.3f}" for number, sigma in
                                               enumerate(summary.tap_sigma_mv, start=2)))
    if summary.samples != len(args.seeds) or any(math.isnan(value) for value in summary.sigma_mv):
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
