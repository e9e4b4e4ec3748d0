"""The dc bench of the folding block at the crossings of the corner ranges that the locked corners leave
out, run once outside CI with our own ngspice."""

from __future__ import annotations

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from types import SimpleNamespace

from ellfoldsize import block, kits, netlist
from ellfoldsize.benches import block_run, dc_post

# fast at low supply and hot, slow at high supply and cold, then the passives against the transistors
CROSSED = (
    kits.Corner("ff_low_supply_hot", "ff", 1.62, 125.0, "low"),
    kits.Corner("ss_high_supply_cold", "ss", 1.98, -40.0, "high"),
    kits.Corner("ff_high_passives_hot", "ff", 1.98, 125.0, "high"),
    kits.Corner("ss_low_passives_hot", "ss", 1.62, 125.0, "low"),
)
TAPS = ",".join(f"v(tap{index})" for index in range(1, 10))


def run_corner(kit: kits.Kit, corner: kits.Corner, deck: Path, cell: Path, folder: str) -> tuple[str, list[str]]:
    raw = block_run.run(deck, kit, corner, [cell], Path(folder) / corner.name)
    limits = kits.ROOT / kit.limits
    args = SimpleNamespace(raw=str(raw), input="v(vin)", diff="ifold", taps=TAPS, limits=str(limits),
                           tap_drift_mv=0.5, supply="idd", tails="tail1,tail2,tail3")
    lines, notes = dc_post.figures(args)
    return corner.name, lines + [f"note: {note}" for note in notes]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="crossed", description="the dc bench at the crossed corners")
    parser.add_argument("--design", default="designs/sky130.yaml")
    parser.add_argument("--out", default="build/crossed")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    status = 0
    drawn = block.load(args.design)
    cell = netlist.render_block(drawn, args.design, args.out)
    deck = netlist.render_block_dc(drawn, args.design, args.out)
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_corner, kits.get(drawn.kit), corner, deck, cell, args.out) for corner in CROSSED]
        for corner, future in zip(CROSSED, futures):
            try:
                name, lines = future.result()
            except (block_run.RunError, dc_post.PostError) as error:
                print(f"{corner.name}: failed: {error}")
                status = 1
                continue
            print(f"{name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C, passives {corner.passives})")
            print("\n".join(f"  {line}" for line in lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
