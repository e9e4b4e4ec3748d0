"""The ac bench of the folding block: VIN biased at each tap in turn with a small signal on it, and the -3 dB
frequency of the differential load current."""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

from ellfoldsize import kits
from ellfoldsize.benches.dc_post import (PostError, PostParser, find_vector, headroom_line, lowest_supply, raw_path,
                                        read_raw, report, tap_voltage)
from ellfoldsize.netlist import LOAD_OHM, _write, bench_outputs, senses
from ellfoldsize.templating import environment

# The block's poles lie in the tens of MHz, so the first point at 1 kHz is the low-frequency value. The
# sweep stops at 10 GHz, past which the kit's quasi-static models say little.
START_HZ = 1e3
STOP_HZ = 1e10
POINTS_PER_DECADE = 40

TAPS = tuple(f"v(tap{index})" for index in range(1, 10))
RESPONSES = tuple(f"ifold{index}" for index in range(1, 10))
BIASES = tuple(f"bias{index}" for index in range(1, 10))

# operating-point values that make up the capacitance of a drain node
DRAIN_CAPACITANCES = ("cdd", "cgdo", "capbd")


def output_units(block) -> dict:
    """Every top device unit whose drain is on IFP or IFN, as (amplifier, unit, gate net) by output."""
    # imported here so that the post script does not load the sizing code
    from ellfoldsize.block import OUTPUTS

    units = {"IFP": [], "IFN": []}
    for index, cell in enumerate(block.amps, start=1):
        nets = dict(zip(("OUTA", "OUTB"), OUTPUTS[index - 1]))
        for unit in cell.units:
            if unit.drain in nets:
                units[nets[unit.drain]].append((index, unit.name, unit.gate))
    return units


def probe(block, amplifier: int, unit: str, value: str) -> str:
    kit = kits.get(block.kit)
    return f"@{kit.inner_prefix}.xdut.xa{amplifier}.x{unit.lower()}.{kit.inner_nmos}[{value}]"


def capacitance_sums(block) -> dict:
    """Probes of the output devices by the name of the sum the deck makes of them: each drain capacitance
    on IFP and on IFN, and the gate-drain overlap of the devices whose gate is VIN."""
    sums = {}
    for net, units in output_units(block).items():
        for value in DRAIN_CAPACITANCES:
            sums[f"{value}_{net.lower()}"] = [probe(block, amplifier, unit, value) for amplifier, unit, _ in units]
        sums[f"cgdo_vin_{net.lower()}"] = [probe(block, amplifier, unit, "cgdo")
                                           for amplifier, unit, gate in units if gate == "VIN"]
    return sums


# operating-point values that make up the capacitance of a source node and of a drain node
SOURCE_CAPACITANCES = ("css", "cgso", "capbs")


def node_capacitance_sums(block, amplifier: int, node: str) -> dict:
    """Probes of every unit of one amplifier on one of its inner nodes: the source's own capacitance,
    overlap and junction where the unit's source is on the node, and the drain's where its drain is."""
    cell = block.amps[amplifier - 1]
    terms = []
    for unit in cell.units:
        if unit.source == node:
            terms += [probe(block, amplifier, unit.name, value) for value in SOURCE_CAPACITANCES]
        if unit.drain == node:
            terms += [probe(block, amplifier, unit.name, value) for value in DRAIN_CAPACITANCES]
    if not terms:
        raise ValueError(f"no unit of {cell.name} is on node {node}")
    return {f"{node.lower()}_capacitance": terms}


def render(block, source, out, name="ac", probe_tap=None, probes=None):
    """Writes the bench deck. With probe_tap, the deck also writes the sums of probes (capacitance_sums
    unless given) at that tap to NAME_op.raw, after the bench's own raw file, for the hand calculations."""
    if probe_tap is not None:
        if probe_tap not in range(1, len(TAPS) + 1):
            raise ValueError(f"probe_tap {probe_tap} is not a tap of the block")
        probes = probes or capacitance_sums(block)
    else:
        probes = {}
    text = environment().get_template("block_ac.sp.j2").render(
        source=Path(source).as_posix(), taps_v=block.config.taps_v, ibias_ua=block.ibias_ua, load_ohm=LOAD_OHM,
        saved=[*senses(block), *TAPS], taps=TAPS, points=POINTS_PER_DECADE,
        start_hz=START_HZ, stop_hz=STOP_HZ, probes=probes, probe_tap=probe_tap, probe_raw=f"{name}_op.raw",
        raw=f"{name}.raw", **bench_outputs(block))
    return _write(Path(out) / "benches" / f"{name}.sp", text)


# post script
def parse_args(argv):
    parser = PostParser(prog="block_ac", description="Bandwidth of the folded current at each tap.")
    parser.add_argument("--raw", required=True, help="ngspice raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--diff", required=True, help="differential output current of each sweep, comma-separated")
    parser.add_argument("--taps", required=True, help="DC voltage of the tap of each sweep, comma-separated")
    parser.add_argument("--limits", required=True, help="limits file holding the corners")
    return parser.parse_args(argv)


def names(option: str, text: str) -> list[str]:
    listed = [name.strip() for name in text.split(",")]
    if not all(listed):
        raise PostError(f"empty name in {option} {text!r}")
    return listed


def find_wave(raw, name: str, path: Path) -> np.ndarray:
    """A complex vector of the ac plot, by its name with or without v() or i()."""
    wave = find_vector(raw, name, path, ac=True)
    if not np.all(np.isfinite(wave)):
        raise PostError(f"vector {name} in {path} holds NaN or inf")
    return wave


def frequencies(raw, path: Path) -> np.ndarray:
    wave = find_wave(raw, "frequency", path)
    if np.any(wave.imag != 0):
        raise PostError(f"frequency in {path} is not real")
    frequency = wave.real
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PostError(f"frequency in {path} is not a rising sweep of positive values")
    return frequency


class InBand(PostError):
    """The response stays inside the band over the whole sweep."""


def _crossing(frequency: np.ndarray, reached: np.ndarray, value: np.ndarray, level: float) -> float | None:
    """The first frequency at which reached holds, placed between it and the sample before where value
    passes level, over log frequency; None where reached never holds. The first sample must not hold."""
    found = np.flatnonzero(reached)
    if len(found) == 0:
        return None
    index = int(found[0])
    if value[index] == level:
        return float(frequency[index])
    logs = np.log10(frequency[index - 1:index + 1])
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    return float(10 ** (logs[0] + share * (logs[1] - logs[0])))


def bandwidth_hz(frequency: np.ndarray, response: np.ndarray) -> float:
    """The first frequency at which the response leaves its low-frequency value H0: its magnitude leaves
    the band from 3 dB below to 3 dB above |H0|, or the phasor moves |H0|/sqrt(2) away from H0.

    A rise counts as well as a fall, because at some taps the overlap of the wide VIN-gated devices feeds
    VIN straight into the loads and lifts the folded current with frequency instead of letting it fall.
    Where that feedthrough has the opposite sign of H0 the magnitude can stay in band while the phase
    turns over, so the phasor's departure is judged too. At a single pole both meet at the -3 dB point.
    """
    low = response[0]
    if not abs(low) > 0:
        raise PostError("the low-frequency value is zero")
    magnitude = np.abs(response)
    below, above = abs(low) / math.sqrt(2), abs(low) * math.sqrt(2)
    # the band's edges are judged on the magnitude, and placed in dB over log frequency
    decibels = 20 * np.log10(np.maximum(magnitude, np.finfo(float).tiny))
    departure = np.abs(response - low)
    found = [_crossing(frequency, magnitude <= below, decibels, 20 * math.log10(below)),
             _crossing(frequency, magnitude >= above, decibels, 20 * math.log10(above)),
             _crossing(frequency, departure >= below, departure, below)]
    found = [value for value in found if value is not None]
    if not found:
        raise InBand(f"no -3 dB or +3 dB point and no phasor departure of 1/sqrt(2) up to {frequency[-1] / 1e6:g} MHz")
    return min(found)


def figures(args) -> list[str]:
    responses = names("--diff", args.diff)
    taps = names("--taps", args.taps)
    if len(responses) != len(taps):
        raise PostError(f"{len(responses)} vectors in --diff against {len(taps)} in --taps")

    supply = lowest_supply(Path(args.limits))

    path = raw_path(args.raw)
    raw = read_raw(path)
    frequency = frequencies(raw, path)

    voltages = []
    for name in taps:
        wave = find_wave(raw, name, path)
        if np.any(wave.imag != 0):
            raise PostError(f"tap {name} in {path} is not a DC value")
        voltages.append(tap_voltage(wave.real, name))

    waves = [find_wave(raw, name, path) for name in responses]

    # Every tap is tried before failing, so that the message names all that miss. A response that stays
    # inside the band up to the end of the sweep has no bandwidth to print, and the end of the sweep is
    # no figure either, so that tap prints nan, which no row accepts, and the other figures still count.
    found, missed, inside = [], {}, []
    for number, wave in enumerate(waves, start=1):
        try:
            found.append(bandwidth_hz(frequency, wave))
        except InBand:
            inside.append(str(number))
            found.append(math.nan)
        except PostError as error:
            missed.setdefault(str(error), []).append(str(number))
            found.append(None)
    if missed:
        reasons = "; ".join(f"{reason} at tap{'s' if len(numbers) > 1 else ''} {', '.join(numbers)}"
                            for reason, numbers in missed.items())
        measured = ", ".join(f"{value / 1e6:.1f} MHz at tap {number}" for number, value in enumerate(found, start=1)
                             if value is not None and not math.isnan(value))
        raise PostError(f"{reasons}; measured {measured or 'none'}")
    notes = []
    if inside:
        notes.append(f"no -3 dB or +3 dB point and no phasor departure of 1/sqrt(2) up to {frequency[-1] / 1e6:g} MHz "
                     f"at tap{'s' if len(inside) > 1 else ''} "
                     f"{', '.join(inside)}, printed as nan")

    lines = [f"bw_mhz = {value / 1e6:.4f}" for value in found]
    lines.append(headroom_line(supply, voltages))
    return lines, notes


def main(argv=None) -> int:
    return report("block_ac", lambda listed: figures(parse_args(listed)), argv)


if __name__ == "__main__":
    sys.exit(main())
