"""Folding block configurations, their figures at every corner, and how far each figure is from its row."""

from __future__ import annotations

import math
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ellfoldsize import bandwidth, equations, gmid, kits, ladder, model, wells
from ellfoldsize.sizes import ASSIGNMENTS, PMOS_PARTS, AmpConfig, Config, ConfigError, Pair, config_from, load_config

# margins the search keeps inside each row, in the row's unit; the bandwidth's is a share of its row
MARGIN = {"crossing_error": 2.0, "input_span": 0.01, "supply_current": 2.0, "crossing_sigma": 1.0,
          "bandwidth": bandwidth.HELD_WITHIN}

# Transistor-level sigma of the drawn block over the model's, by kit. The model reads low on the drawn
# SKY130 block: a 120-sample Monte Carlo at ss_hot (seeds 41 to 160, our own ngspice runs of the dc bench
# at f429152) gave 3.34 mV at crossing 3 against the model's 2.65 mV, the largest ratio of the nine. The
# search holds the model's sigma times this factor to the row. SG13G2 has no drawn block to measure yet.
DRAWN_SIGMA = {"sky130": 1.26, "sg13g2": 1.0}


def amp_sizes(config: Config, amp: AmpConfig) -> model.AmpSizes:
    def device(pair: Pair, wide=False):
        return model.Device(pair.width_um * (pair.ratio if wide else 1.0), pair.length_um)

    pmos = amp.polarity == "pmos"
    tail, cascode = (config.pmos_tail, config.pmos_cascode) if pmos else (config.tail, config.cascode)
    return model.AmpSizes({
        "MT": device(tail), "MC": device(cascode),
        "MB1": device(amp.bottom), "MB2": device(amp.bottom),
        "ML1": device(amp.lower, wide=True), "ML2": device(amp.lower),
        "MU1": device(amp.upper), "MU2": device(amp.upper, wide=True),
    }, bulk_to_source=config.bulk_to_source if amp.bulk_to_source is None else amp.bulk_to_source,
        polarity=amp.polarity)


def _reference(config: Config, polarity: str) -> model.Bias:
    tail, cascode, diode = ((config.tail, config.cascode, config.diode) if polarity == "nmos"
                            else (config.pmos_tail, config.pmos_cascode, config.pmos_diode))
    scale = config.bias_ua / config.tail_ua
    shift = {}
    if polarity == "nmos" and config.shift is not None:
        # the follower's current comes from a copy of the tail at VBN
        shift = {"shift": model.Device(config.shift.width_um, config.shift.length_um),
                 "shift_sink": model.Device(tail.width_um * config.shift_ua / config.tail_ua, tail.length_um)}
    return model.Bias(
        current_ua=config.bias_ua,
        diode=model.Device(diode.width_um, diode.length_um),
        tail=model.Device(tail.width_um * scale, tail.length_um),
        cascode=model.Device(cascode.width_um * scale, cascode.length_um), polarity=polarity, **shift)


def block(config: Config) -> model.Block:
    """The model's block; the reference copies of MT and MC are scaled to the bias current. The PMOS
    amplifiers' reference takes the same current, because it is fed from the NMOS one."""
    end_pairs = ()
    if config.end_pairs:
        end_pairs = end_pair_stages(config)
    return model.Block(kit=config.kit, taps_v=config.taps_v, amps=tuple(amp_sizes(config, amp) for amp in config.amps),
                       bias=_reference(config, "nmos"), assignment=config.assignment, end_pairs=end_pairs,
                       bias_pmos=_reference(config, "pmos") if config.has_pmos else None)


def end_pair_stages(config: Config) -> tuple:
    """Pairs one step below the first tap and one above the last, each with a tail of end_pair_ua.

    The folded current sits at +Iss below TAP1 and at -Iss above TAP9. Below TAP0 the low pair's
    reference device pulls it down through the negative output, and above TAP10 the high pair's VIN
    device pulls it up through the positive one, so that crossings 1 and 9 get a neighbour on each side.
    """
    scale = config.end_pair_ua / config.tail_ua
    tail = model.Device(config.tail.width_um * scale, config.tail.length_um)
    cascode = model.Device(config.cascode.width_um * scale, config.cascode.length_um)
    step = config.step_mv / 1000
    first, last = config.amps[0].lower, config.amps[-1].upper
    low = model.EndPair(tap_v=round(config.taps_v[0] - step, 6), pair=model.Device(first.width_um, first.length_um),
                        tail=tail, cascode=cascode, side="ref", sign=-1)
    high = model.EndPair(tap_v=round(config.taps_v[-1] + step, 6), pair=model.Device(last.width_um, last.length_um),
                         tail=tail, cascode=cascode, side="vin", sign=1)
    return (low, high)


# rows of the specification
@dataclass(frozen=True)
class Row:
    name: str
    minimum: float | None
    maximum: float | None


def rows(kit: str, root: Path = kits.ROOT) -> dict:
    """The locked rows that the model predicts, by name, from the kit's limits file."""
    path = root / kits.get(kit).limits
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise kits.KitError(f"{path}: can't be read ({error})") from None
    wanted = {"supply_current", "crossings", "input_span", "crossing_error", "crossing_sigma_1", "bandwidth"}
    found = {}
    for entry in data.get("spec", []):
        if entry.get("name") in wanted:
            name = "crossing_sigma" if entry["name"] == "crossing_sigma_1" else entry["name"]
            found[name] = Row(name, entry.get("min"), entry.get("max"))
    missing = sorted(({"crossing_sigma" if name == "crossing_sigma_1" else name for name in wanted}) - set(found))
    if missing:
        raise kits.KitError(f"{path}: no row {', '.join(missing)}")
    return found


# figures at every corner
_DEVICES = {}


def _devices(kit, corner, folder):
    key = (kit, corner, str(folder))
    if key not in _DEVICES:
        _DEVICES[key] = model.Devices(kit, corner, folder)
    return _DEVICES[key]


def _evaluate(config: Config, corner: str, folder: str, step_v: float, with_sigma: bool, bandwidth_of=False):
    devices = _devices(config.kit, corner, folder)
    sigma = None
    if with_sigma:
        from ellfoldsize import mismatch

        def sigma(device, current):
            return mismatch.sigma_vgs(config.kit, corner, device.width_um, device.length_um, current)
    modelled = block(config)
    found = model.evaluate(modelled, devices, step_v=step_v, sigma_vgs=sigma)
    if bandwidth_of is not False:
        found.ladder_step_ohm = None if bandwidth_of is None else ladder.step_ohm(config.kit, corner, bandwidth_of)
        found.bw_mhz = _bandwidth(config, modelled, devices, corner, folder, found.ladder_step_ohm)
    return found


def _bandwidth(config, modelled, devices, corner, folder, ladder_step_ohm):
    wells_table = None
    if any(sizes.bulk_to_source for sizes in modelled.amps):
        wells_table = wells.load(config.kit, corner, Path(folder))
    point = model.solve_biases(devices, modelled)
    return bandwidth.at_taps(modelled, devices, point, ladder_step_ohm, wells_table).bw_mhz


def figures(config: Config, corners=None, folder=gmid.DEFAULT_FOLDER, step_v=model.GRID_STEP_V,
            with_sigma=True, pool=None, bandwidth_of=False) -> dict:
    """Figures of a configuration by corner, the corners run in pool when one is given. A block whose
    step is too small for one of its polarity boundaries, or whose taps lie outside their windows there,
    is refused first (check_boundaries, check_windows).

    bandwidth_of asks for the bandwidth at each tap too: a ladder.Unit for the block's own ladder, or None
    for taps held by ideal sources. It is left out by default, because it costs about a second a corner.
    """
    kit = kits.get(config.kit)
    corners = corners or [corner.name for corner in kit.corners()]
    check_boundaries(config, folder)
    check_windows(config, folder)
    arguments = (str(folder), step_v, with_sigma, bandwidth_of)
    if pool is None:
        return {corner: _evaluate(config, corner, *arguments) for corner in corners}
    futures = {corner: pool.submit(_evaluate, config, corner, *arguments) for corner in corners}
    return {corner: future.result() for corner, future in futures.items()}


# windows of the amplifiers, and the offset-parallel blocks of the full converter
def check_boundaries(config: Config, folder=gmid.DEFAULT_FOLDER, margin_v: float = model.WINDOW_MARGIN_V) -> list:
    """The polarity boundaries of a configuration at the corner where they are checked, or a
    ModelError where the step is smaller than a boundary's gap (design review R27)."""
    if not config.has_pmos:
        return []
    return model.check_boundaries(block(config), _devices(config.kit, model.BOUNDARY_CORNER, str(folder)), margin_v)


def check_windows(config: Config, folder=gmid.DEFAULT_FOLDER, margin_v: float = model.WINDOW_MARGIN_V) -> list:
    """The polarity boundaries of a configuration, or a ModelError where a tap set puts the PMOS
    amplifier above its window or the NMOS one below its own at the corner where that is checked."""
    if not config.has_pmos:
        return []
    return model.check_windows(block(config), _devices(config.kit, model.BOUNDARY_CORNER, str(folder)), margin_v)


def _windows(config: Config, corner: str, folder: str) -> tuple:
    devices = _devices(config.kit, corner, folder)
    block_ = block(config)
    point = model.solve_biases(devices, block_)
    return tuple(model.window(devices, stage.sizes, point, stage.refs[1] - stage.refs[0], block_.load_ohm)
                 for stage in block_.stages())


def windows(config: Config, corners=None, folder=gmid.DEFAULT_FOLDER, pool=None) -> dict:
    """Each amplifier's window by corner: the lowest REF1 of an NMOS amplifier, the highest REF3 of a
    PMOS one, at the spacing of its own references."""
    kit = kits.get(config.kit)
    corners = corners or [corner.name for corner in kit.corners()]
    if pool is None:
        return {corner: _windows(config, corner, str(folder)) for corner in corners}
    futures = {corner: pool.submit(_windows, config, corner, str(folder)) for corner in corners}
    return {corner: future.result() for corner, future in futures.items()}


@dataclass(frozen=True)
class OffsetFit:
    fits: bool
    margin_v: float
    where: str


def offset_fit(taps_v, step_v, polarities, assignment, found: dict, supply_v: float, blocks: int = 4) -> OffsetFit:
    """Whether the offset-parallel blocks of the full converter fit (design review R31). Their taps are
    this block's moved down by a quarter step each (equations.offset_block_taps). In every block, at
    every corner of found (each amplifier's window, as windows gives them), an NMOS amplifier's REF1
    must lie at or above its window and a PMOS amplifier's REF3 at or below it, and every tap must lie
    between VSS and supply_v, the lowest corner supply. The margin is the least of all these, and where
    names it."""
    if not found:
        raise ConfigError("offset_blocks_fit needs the windows of at least one corner")
    for corner, bounds in found.items():
        if len(bounds) != len(polarities):
            raise ConfigError(f"{corner}: {len(bounds)} windows for {len(polarities)} amplifiers")
    checks = []
    for number in range(1, blocks + 1):
        taps = equations.offset_block_taps(taps_v[0] - step_v, step_v, number, blocks)
        checks.append((supply_v - taps[-1], f"TAP9 of block {number} under the lowest supply {supply_v:g} V"))
        checks.append((taps[0], f"TAP1 of block {number} above VSS"))
        for corner, bounds in found.items():
            for index, (polarity, indices, bound) in enumerate(zip(polarities, ASSIGNMENTS[assignment], bounds)):
                name = f"A{index + 1} of block {number} at {corner}"
                if not np.isfinite(bound):
                    checks.append((-math.inf, f"{name}: no window"))
                elif polarity == "nmos":
                    checks.append((taps[indices[0]] - bound, f"{name}: REF1 {taps[indices[0]]:.4f} V, window {bound:.4f} V"))
                else:
                    checks.append((bound - taps[indices[2]], f"{name}: REF3 {taps[indices[2]]:.4f} V, window {bound:.4f} V"))
    margin, where = min(checks, key=lambda check: check[0])
    return OffsetFit(fits=margin >= 0, margin_v=float(margin), where=where)


def offset_blocks_fit(config: Config, found: dict) -> OffsetFit:
    supply = min(corner.vdd for corner in kits.get(config.kit).corners())
    return offset_fit(config.taps_v, config.step_mv / 1000, [amp.polarity for amp in config.amps], config.assignment,
                      found, supply)


def window_report(config: Config, found: dict) -> list[str]:
    """The windows by corner, each with its amplifier's own tap against it, and offset_blocks_fit."""
    stages = block(config).stages()
    heads = [f"A{index} {stage.sizes.polarity.upper()} {'REF1 >=' if stage.sizes.polarity == 'nmos' else 'REF3 <='}"
             for index, stage in enumerate(stages, start=1)]
    devices = "/".join(model.WINDOW_DEVICES["nmos"])
    lines = ["", f"windows (V), where the least VDS - VDS,sat of {devices} (or MU1/MU2) reaches "
                 f"{model.WINDOW_MARGIN_V * 1e3:g} mV, with the amplifier's own tap minus its bound (mV)",
             "corner   " + "".join(f"{head:>22s}" for head in heads)]
    for corner, bounds in found.items():
        cells = []
        for stage, bound in zip(stages, bounds):
            if not np.isfinite(bound):
                cells.append("none")
                continue
            margin = stage.refs[0] - bound if stage.sizes.polarity == "nmos" else bound - stage.refs[2]
            cells.append(f"{bound:.3f} ({margin * 1e3:+.0f})")
        lines.append(f"{corner:9s}" + "".join(f"{cell:>22s}" for cell in cells))
    fit = offset_blocks_fit(config, found)
    lines += ["", f"offset_blocks_fit: {'yes' if fit.fits else 'no'}, worst margin {fit.margin_v * 1e3:+.1f} mV "
                  f"({fit.where}), four blocks a quarter step apart, at {', '.join(found)}"]
    return lines


@dataclass
class Verdict:
    """How far each predicted figure lies from its row, worst over the corners. A shortfall is
    positive where the row is missed, in the row's unit, and the corner that sets it is named."""

    shortfalls: dict = field(default_factory=dict)

    def add(self, name, shortfall, corner):
        if name not in self.shortfalls or shortfall > self.shortfalls[name][0]:
            self.shortfalls[name] = (float(shortfall), corner)

    @property
    def missed(self) -> list:
        return [name for name, (shortfall, _) in self.shortfalls.items() if shortfall > 0]


def verdict(results: dict, table: dict, margins=None, sigma_factor: float = 1.0) -> Verdict:
    """Shortfalls of every row at every corner, with the margins kept inside each row, and the model's
    sigma taken times sigma_factor."""
    margins = margins or {name: 0.0 for name in MARGIN}
    result = Verdict()
    for corner, item in results.items():
        count_row = table["crossings"]
        result.add("crossings", max(count_row.minimum - item.count, item.count - count_row.maximum), corner)
        errors = np.abs(item.errors_mv)
        worst = float(np.nanmax(errors)) if np.isfinite(errors).any() else math.inf
        result.add("crossing_error", worst + margins["crossing_error"] - table["crossing_error"].maximum, corner)
        span = item.span_v if item.count == count_row.minimum else 0.0
        result.add("input_span", table["input_span"].minimum + margins["input_span"] - span, corner)
        result.add("supply_current", item.supply_ua + margins["supply_current"] - table["supply_current"].maximum,
                   corner)
        if item.sigma_mv is not None:
            sigma = float(np.max(item.sigma_mv)) * sigma_factor if item.sigma_mv.size else math.inf
            result.add("crossing_sigma", sigma + margins["crossing_sigma"] - table["crossing_sigma"].maximum, corner)
        if item.bw_mhz is not None:
            # a tap whose response stays inside the band has no bandwidth, which misses the row
            least = -math.inf if np.isnan(item.bw_mhz).any() else float(np.min(item.bw_mhz))
            wanted = table["bandwidth"].minimum * (1 + margins.get("bandwidth", 0.0))
            result.add("bandwidth", wanted - least, corner)
    return result


def pool(jobs: int):
    return ProcessPoolExecutor(max_workers=jobs) if jobs > 1 else None


# the design file's generated section
MARKER = "# Generated below by `ellfoldsize size --kit {kit}`; run it again rather than editing."


def _rounded_pair(pair: Pair) -> Pair:
    return Pair(round(float(pair.width_um), 2), float(pair.length_um), round(float(pair.ratio), 4))


def rounded(config: Config) -> Config:
    """The configuration as the design file holds it: widths to 10 nm, ratios to four places,
    currents to 10 nA and the step to 10 uV."""
    pmos = {name: _rounded_pair(getattr(config, name)) for name in PMOS_PARTS if getattr(config, name) is not None}
    return replace(config, tail_ua=round(float(config.tail_ua), 2), bias_ua=round(float(config.bias_ua), 2),
                   step_mv=round(float(config.step_mv), 2), end_pair_ua=round(float(config.end_pair_ua), 2),
                   tail=_rounded_pair(config.tail), cascode=_rounded_pair(config.cascode),
                   diode=_rounded_pair(config.diode),
                   amps=tuple(replace(amp, **{part: _rounded_pair(getattr(amp, part))
                                              for part in ("bottom", "lower", "upper")})
                              for amp in config.amps), **pmos,
                   shift=None if config.shift is None else _rounded_pair(config.shift),
                   shift_ua=round(float(config.shift_ua), 2))


def _plain(pair: Pair) -> dict:
    entry = {"width_um": pair.width_um, "length_um": pair.length_um}
    if pair.ratio != 1.0:
        entry["ratio"] = pair.ratio
    return entry


def _plain_amp(amp: AmpConfig) -> dict:
    # an NMOS amplifier on the block's bulk is written as it always was
    entry = {part: _plain(getattr(amp, part)) for part in ("bottom", "lower", "upper")}
    if amp.polarity != "nmos":
        entry["polarity"] = amp.polarity
    if amp.bulk_to_source is not None:
        entry["bulk_to_source"] = amp.bulk_to_source
    return entry


def section(config: Config, summary: list[str]) -> str:
    """The generated folding_block section, with the predicted figures as comments."""
    import yaml

    config = rounded(config)
    data = {
        "tail_ua": config.tail_ua, "bias_ua": config.bias_ua,
        "step_mv": config.step_mv, "top_tap_v": config.top_tap_v,
        "assignment": config.assignment, "bulk_to_source": config.bulk_to_source,
        "end_pairs": config.end_pairs, "end_pair_ua": config.end_pair_ua,
        "tail": _plain(config.tail), "cascode": _plain(config.cascode), "diode": _plain(config.diode),
        **{name: _plain(getattr(config, name)) for name in PMOS_PARTS if getattr(config, name) is not None},
        **({"shift": _plain(config.shift), "shift_ua": config.shift_ua} if config.shift is not None else {}),
        "amplifiers": [_plain_amp(amp) for amp in config.amps],
    }
    lines = [MARKER.format(kit=config.kit)] + [f"# {line}" if line else "#" for line in summary]
    return "\n".join(lines) + "\n" + yaml.safe_dump({"folding_block": data}, sort_keys=False)


def write_config(path: Path, config: Config, summary: list[str], head: str | None = None) -> Path:
    """Replaces the generated section of a design file, keeping what stands above its marker."""
    path = Path(path)
    marker = MARKER.format(kit=config.kit)
    if head is None:
        # a new design file holds only its kit above the generated section
        text = path.read_text() if path.is_file() else f"kit: {config.kit}\n"
        head = text.split(marker)[0] if marker in text else text
        if "folding_block:" in head:
            raise ConfigError(f"{path}: a folding_block section stands above the generated one")
    head = head.rstrip("\n") + "\n\n" if head.strip() else ""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(head + section(config, summary))
    return path


# starting points of the search, one per kit
def _start_amps(bottom: Pair, top: Pair, outer_ratio: float) -> tuple:
    """Equal sides everywhere except the block's two outer pairs, as the three-cell sweep of the
    amplifier cell found best (design review R17)."""
    plain = AmpConfig(bottom=bottom, lower=top, upper=top)
    first = AmpConfig(bottom=bottom, lower=replace(top, ratio=outer_ratio), upper=top)
    last = AmpConfig(bottom=bottom, lower=top, upper=replace(top, ratio=outer_ratio))
    return (first, plain, last)


STARTS = {
    # the landed amplifier cell's sizes, with tails trimmed so that three tails and two bias
    # branches fit the supply-current row
    "sky130": Config(kit="sky130", tail_ua=14.5, bias_ua=7.0, step_mv=105, top_tap_v=1.62,
                     tail=Pair(20, 4), cascode=Pair(10, 1), diode=Pair(1, 2),
                     amps=_start_amps(Pair(20, 0.5), Pair(96, 0.15), 4 / 3)),
    # the same shape on SG13G2 at its own currents, taps and shortest length, with a longer bottom
    # pair, because its VGS must stand a step and a VDS,sat above the top pairs' at about 0.2 V
    "sg13g2": Config(kit="sg13g2", tail_ua=9.5, bias_ua=4.5, step_mv=65, top_tap_v=1.08,
                     tail=Pair(20, 4), cascode=Pair(10, 1), diode=Pair(1, 2),
                     amps=_start_amps(Pair(8, 2), Pair(96, 0.13), 4 / 3)),
}


def start(kit: str) -> Config:
    kits.get(kit)
    if kit not in STARTS:
        raise ConfigError(f"no starting configuration for kit '{kit}'")
    return STARTS[kit]


# report
def gate_area_um2(config: Config) -> float:
    """Gate area of every device of the block, bias included, in um2."""
    block_ = block(config)
    area = sum(device.width_um * device.length_um for sizes in block_.amps for device in sizes.devices.values())
    for bias in (block_.bias, block_.bias_pmos):
        if bias is not None:
            area += sum(device.width_um * device.length_um for device in (bias.diode, bias.tail, bias.cascode))
    for pair in block_.end_pairs:
        area += 2 * pair.pair.width_um * pair.pair.length_um + pair.tail.width_um * pair.tail.length_um \
            + pair.cascode.width_um * pair.cascode.length_um
    return area


def inversion_ratio(config: Config, amp: AmpConfig) -> float:
    """Inversion coefficient of the bottom pair over that of a top pair at balance, by current per W/L."""
    bottom = config.tail_ua / (amp.bottom.width_um / amp.bottom.length_um)
    top = config.tail_ua / 2 / (amp.lower.width_um / amp.lower.length_um)
    return bottom / top


def worst_tap(bandwidths) -> str:
    """The tap that sets the bandwidth, the first one without any where the response stays in band."""
    bandwidths = np.asarray(bandwidths, float)
    inside = np.flatnonzero(np.isnan(bandwidths))
    if inside.size:
        return f"none at tap {inside[0] + 1}"
    index = int(np.argmin(bandwidths))
    return f"{bandwidths[index]:.1f} at tap {index + 1}"


def bandwidth_heading(results: dict) -> str:
    steps = {item.ladder_step_ohm for item in results.values() if item.bw_mhz is not None}
    taps = "taps held by ideal sources" if steps == {None} else "taps on the design's ladder"
    return (f"bandwidth by tap (MHz), {taps}; - where the response stays within 3 dB and its phasor within "
            f"1/sqrt(2) of the low-frequency value up to 10 GHz")


def report(config: Config, results: dict, table: dict) -> list[str]:
    """Figures by corner, then each row's worst shortfall over the corners."""
    lines = [f"{config.kit}: tails {config.tail_ua:.2f} uA, bias {config.bias_ua:.2f} uA x 2, step {config.step_mv:.2f} mV, "
             f"taps {config.taps_v[0]:.3f} V to {config.taps_v[-1]:.3f} V, {config.assignment}, "
             f"bulk {'on source' if config.bulk_to_source else 'at VSS'}"
             + (f", end pairs at {config.end_pair_ua:.2f} uA" if config.end_pairs else "")]
    if config.has_pmos:
        amps = []
        for index, amp in enumerate(config.amps, start=1):
            on_source = config.bulk_to_source if amp.bulk_to_source is None else amp.bulk_to_source
            rail = "VSS" if amp.polarity == "nmos" else "VDD"
            amps.append(f"A{index} {amp.polarity.upper()} (bulk {'on source' if on_source else 'at ' + rail})")
        first = next((index for index, amp in enumerate(config.amps, start=1) if amp.polarity == "nmos"), None)
        lines += [f"amplifiers: {', '.join(amps)}; PMOS reference at {config.bias_ua:.2f} uA x 2 more",
                  f"the MB2 margin is that of the first NMOS amplifier, A{first}, at its REF1" if first
                  else "no NMOS amplifier, so no MB2 margin"]
    lines += ["", "corner    crossings  span (V)  worst error (mV)  sigma max (mV)  supply (uA)  swing min (%)  MB2 margin at TAP1 (mV)"]
    for corner, item in results.items():
        errors = np.abs(item.errors_mv)
        worst = f"{item.worst_mv:+.1f} at tap {int(np.nanargmax(errors)) + 1}" if np.isfinite(errors).any() else "none"
        sigma = f"{np.max(item.sigma_mv):.2f}" if item.sigma_mv is not None and item.sigma_mv.size else "-"
        lines.append(f"{corner:9s} {item.count:9d} {item.span_v:9.3f}  {worst:>16s} {sigma:>15s} {item.supply_ua:12.1f} "
                     f"{np.min(item.swing_pct):14.1f} {item.first_tap_margin_mv:+24.0f}")
    lines += ["", "errors by tap (mV)"]
    for corner, item in results.items():
        lines.append(f"  {corner:9s}" + " ".join(f"{value:+6.1f}" for value in item.errors_mv))
    if any(item.sigma_mv is not None for item in results.values()):
        lines += ["", "sigma by crossing (mV)"]
        for corner, item in results.items():
            if item.sigma_mv is not None:
                lines.append(f"  {corner:9s}" + " ".join(f"{value:6.2f}" for value in item.sigma_mv))
    if any(item.bw_mhz is not None for item in results.values()):
        lines += ["", bandwidth_heading(results), "  corner   " + " ".join(f"{tap:>6d}" for tap in range(1, 10))
                  + "   worst"]
        for corner, item in results.items():
            if item.bw_mhz is None:
                continue
            values = " ".join(f"{value:6.1f}" if np.isfinite(value) else f"{'-':>6s}" for value in item.bw_mhz)
            lines.append(f"  {corner:9s}{values}   {worst_tap(item.bw_mhz)}")
    factor = DRAWN_SIGMA[config.kit]
    result = verdict(results, table, sigma_factor=factor)
    lines += ["", f"row                shortfall   corner   (positive: missed; sigma taken x {factor:g} for the drawn block)"]
    for name, (shortfall, corner) in sorted(result.shortfalls.items()):
        lines.append(f"  {name:16s} {shortfall:+9.3f}   {corner}")
    return lines
