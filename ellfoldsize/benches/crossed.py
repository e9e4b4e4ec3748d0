"""The dc and ac benches of the folding block at the crossings of the corner ranges that the locked corners
leave out, run once outside CI with our own ngspice."""

from __future__ import annotations

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from types import SimpleNamespace

from ellfoldsize import block, kits, netlist
from ellfoldsize.benches import block_ac, block_run, dc_post

# fast at low supply and hot, slow at high supply and cold, then the passives against the transistors
CROSSED = {
    "sky130": (
        kits.Corner("ff_low_supply_hot", "ff", 1.62, 125.0, "low"),
        kits.Corner("ss_high_supply_cold", "ss", 1.98, -40.0, "high"),
        kits.Corner("ff_high_passives_hot", "ff", 1.98, 125.0, "high"),
        kits.Corner("ss_low_passives_hot", "ss", 1.62, 125.0, "low"),
    ),
    "sg13g2": (
        kits.Corner("ff_low_supply_hot", "ff", 1.08, 125.0, "bcs"),
        kits.Corner("ss_high_supply_cold", "ss", 1.32, -40.0, "wcs"),
        kits.Corner("ff_wcs_passives", "ff", 1.2, 27.0, "wcs"),
        kits.Corner("ss_bcs_passives", "ss", 1.2, 27.0, "bcs"),
    ),
}
TAPS = ",".join(f"v(tap{index})" for index in range(1, 10))
BENCHES = ("dc", "ac")


def post_args(bench: str, raw: Path, limits: Path) -> SimpleNamespace:
    """The post script's options, as signoff/folding_sky130.toml gives them for the bench."""
    if bench == "dc":
        return SimpleNamespace(raw=str(raw), input="v(vin)", diff="ifold", taps=TAPS, limits=str(limits),
                               tap_drift_mv=0.5, supply="idd", tails="tail1,tail2,tail3", design=None)
    return SimpleNamespace(raw=str(raw), diff=",".join(block_ac.RESPONSES), taps=",".join(block_ac.BIASES),
                           limits=str(limits))


def run_bench(kit: kits.Kit, corner: kits.Corner, bench: str, deck: Path, cell: Path, folder: str) -> list[str]:
    raw = block_run.run(deck, kit, corner, [cell], Path(folder) / corner.name / bench)
    args = post_args(bench, raw, kits.ROOT / kit.limits)
    lines, notes = (dc_post if bench == "dc" else block_ac).figures(args)
    return lines + [f"note: {note}" for note in notes]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="crossed", description="the dc and ac benches at the crossed corners")
    parser.add_argument("--design", default="designs/sky130.yaml")
    parser.add_argument("--out", default="build/crossed")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    status = 0
    drawn = block.load(args.design)
    kit = kits.get(drawn.kit)
    cell = netlist.render_block(drawn, args.design, args.out)
    decks = {"dc": netlist.render_block_dc(drawn, args.design, args.out),
             "ac": block_ac.render(drawn, args.design, args.out)}
    if kit.name not in CROSSED:
        print(f"no crossed corners for kit {kit.name}")
        return 1
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {(corner.name, bench): pool.submit(run_bench, kit, corner, bench, decks[bench], cell, args.out)
                   for corner in CROSSED[kit.name] for bench in BENCHES}
        for corner in CROSSED[kit.name]:
            print(f"{corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C, passives {corner.passives})")
            for bench in BENCHES:
                # a bench that can't run or be read fails its corner, and the other bench still prints
                try:
                    lines = futures[corner.name, bench].result()
                except (block_run.RunError, dc_post.PostError, kits.KitError) as error:
                    print(f"  {bench}: failed: {' '.join(str(error).split())}")
                    status = 1
                    continue
                print("\n".join(f"  {bench}: {line}" for line in lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
