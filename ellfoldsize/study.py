"""Feasibility study: one configuration and its variants along each architecture variable, at every corner."""

from __future__ import annotations

from dataclasses import replace

import numpy as np

from ellfoldsize import sizing


def _scaled_bottom(config: sizing.Config, factor: float) -> sizing.Config:
    amps = tuple(replace(amp, bottom=replace(amp.bottom, width_um=amp.bottom.width_um * factor)) for amp in config.amps)
    return replace(config, amps=amps)


def _equal_sides(config: sizing.Config) -> sizing.Config:
    amps = tuple(replace(amp, lower=replace(amp.lower, ratio=1.0), upper=replace(amp.upper, ratio=1.0))
                 for amp in config.amps)
    return replace(config, amps=amps)


def _with_end_pairs(config: sizing.Config, tails: int) -> sizing.Config:
    """End pairs whose tails are `tails` amplifier tails, with equal pair sides, and every tail cut so
    that three tails, two end pairs and the bias fit the supply-current row. At two tails an end pair
    swings the folded current as far as an amplifier's pair does."""
    table = sizing.rows(config.kit)
    tail = min(config.tail_ua, (table["supply_current"].maximum - 2 * config.bias_ua) / (3 + 2 * tails))
    return replace(_equal_sides(config), tail_ua=tail, end_pairs=True, end_pair_ua=tails * tail)


def variants(config: sizing.Config) -> list[tuple[str, sizing.Config]]:
    """The configuration, then one change at a time."""
    spread = replace(_equal_sides(config), assignment="spread")
    return [
        ("as designed", config),
        ("spread taps (1, 4, 7)", spread),
        ("equal pair sides", _equal_sides(config)),
        ("bottom pair half as wide", _scaled_bottom(config, 0.5)),
        ("bottom pair twice as wide", _scaled_bottom(config, 2.0)),
        ("step 5% smaller", replace(config, step_mv=config.step_mv * 0.95)),
        ("step 10% larger", replace(config, step_mv=config.step_mv * 1.10)),
        ("end pairs of one tail, equal sides", _with_end_pairs(config, 1)),
        ("end pairs of two tails, equal sides", _with_end_pairs(config, 2)),
        ("bulk at VSS" if config.bulk_to_source else "bulk on source",
         replace(config, bulk_to_source=not config.bulk_to_source)),
    ]


def summary_row(name: str, config: sizing.Config, results: dict, table: dict) -> str:
    """One line of the study table: the figures the study names, and the rows missed anywhere."""
    def figure(corner, text):
        return text(results[corner]) if corner in results else "-"

    def worst(item):
        errors = np.abs(item.errors_mv)
        return f"{item.count} / {item.worst_mv:+.1f}" if np.isfinite(errors).any() else f"{item.count} / -"

    def sigma(item):
        return f"{np.max(item.sigma_mv):.2f}" if item.sigma_mv is not None and item.sigma_mv.size else "-"

    missed = sizing.verdict(results, table).missed
    ratio = np.mean([sizing.inversion_ratio(config, amp) for amp in config.amps])
    return (f"| {name} | {config.step_mv:.1f} | {ratio:.2f} | {figure('ss_cold', lambda item: f'{item.span_v:.3f}')} | "
            f"{figure('ss_hot', worst)} | {figure('ff_hot', worst)} | {figure('tt', sigma)} | "
            f"{max(item.supply_ua for item in results.values()):.1f} | {sizing.gate_area_um2(config):.0f} | "
            f"{', '.join(sorted(missed)) or 'none'} |")


HEADER = ("| variant | step (mV) | bottom/top inversion | span at ss_cold (V) | crossings / worst error at ss_hot (mV) | "
          "at ff_hot | sigma max at tt (mV) | supply max (uA) | gate area (um2) | rows missed at some corner |\n"
          "|---|---|---|---|---|---|---|---|---|---|")
