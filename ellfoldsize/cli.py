"""Command line: ellfoldsize netlist | layout."""

import argparse
import sys
from pathlib import Path

from ellfoldsize import design as designs
from ellfoldsize import netlist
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ellfoldsize")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, text in (("netlist", _netlist, "render the cell netlists and testbenches"),
                               ("layout", _layout, "write and run the layout script")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--design", default="designs/sky130.yaml")
        command.add_argument("--out", default="build")
        command.set_defaults(action=action)
    args = parser.parse_args(argv)
    try:
        args.action(args)
    except (designs.DesignError, ValueError, RuntimeError) as error:
        print(f"ellfoldsize: {error}", file=sys.stderr)
        return 2
    return 0
