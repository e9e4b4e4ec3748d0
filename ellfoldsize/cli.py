"""Command line: ellfoldsize netlist | layout | tables | predict."""

import argparse
import sys
from pathlib import Path

from ellfoldsize import design as designs
from ellfoldsize import gmid, kits, netlist, predict
from ellfoldsize.benches import range_sweep
from ellfoldsize.layout import magic, placement


def _netlist(args):
    design = designs.load(args.design)
    for path in (netlist.render_amp(design, args.out), netlist.render_amp_dc(design, args.out)):
        print(f"wrote {path}")


def _layout(args):
    design = designs.load(args.design)
    if design.kit != "sky130":
        raise designs.DesignError(f"no layout backend for kit '{design.kit}' yet")
    plan = placement.amp_placement(design)
    placement.check_placement(plan)
    out = Path(args.out)
    gds = out / "gds" / f"{plan.cell}.gds"
    script = out / "layout" / f"{plan.cell}.tcl"
    for stale in list(script.parent.glob("*.mag")) + [gds]:
        stale.unlink(missing_ok=True)
    magic.write_script(plan, design.nmos, gds, script)
    text = magic.run_magic(script, out / "layout" / f"{plan.cell}.magic.log")
    count = [line for line in text.splitlines() if line.startswith("magic drc count")]
    if not gds.is_file():
        raise RuntimeError(f"Magic wrote no {gds}")
    print(f"wrote {gds} ({count[-1]})")


def _tables(args):
    names = args.kit or list(kits.KITS)
    for name in names:
        kits.get(name)
    if args.jobs < 1:
        raise ValueError(f"--jobs must be at least 1, got {args.jobs}")
    gmid.build(names, Path(args.out), args.jobs)


def _predict(args):
    kit = kits.get(args.kit)
    kits.corner(kit, args.corner)
    path = Path(args.design) if args.design else Path("designs") / f"{kit.name}.yaml"
    design = designs.load(path)
    if design.kit != kit.name:
        raise designs.DesignError(f"{path} is a {design.kit} design, not {kit.name}")
    amp = predict.Amp(design, args.corner, Path(args.tables))
    swept = range_sweep.bounds(design, args.corner, Path(args.sweep) / args.corner) if args.sweep else None
    print(predict.report(amp, swept))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ellfoldsize")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, text in (("netlist", _netlist, "render the cell netlists and testbenches"),
                               ("layout", _layout, "write and run the layout script")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--design", default="designs/sky130.yaml")
        command.add_argument("--out", default="build")
        command.set_defaults(action=action)

    command = commands.add_parser("tables", help="sweep each kit's devices at its corners into gm/ID tables")
    command.add_argument("--kit", action="append", help="a kit (sky130, sg13g2); every kit if not given")
    command.add_argument("--out", default=str(gmid.DEFAULT_FOLDER))
    command.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each")
    command.set_defaults(action=_tables)

    command = commands.add_parser("predict", help="input range, first tap and sizes of one amplifier at a corner")
    command.add_argument("--kit", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--design", help="design file; designs/KIT.yaml if not given")
    command.add_argument("--tables", default=str(gmid.DEFAULT_FOLDER))
    command.add_argument("--sweep", metavar="FOLDER", help="also sweep the schematic in ngspice, in FOLDER/CORNER")
    command.set_defaults(action=_predict)

    args = parser.parse_args(argv)
    try:
        args.action(args)
    except (designs.DesignError, ValueError, RuntimeError) as error:
        print(f"ellfoldsize: {error}", file=sys.stderr)
        return 2
    return 0
