"""Command line: ellfoldsize netlist | layout | tables | predict | mismatch | model | study | size."""

import argparse
import sys
from pathlib import Path

from ellfoldsize import design as designs
from ellfoldsize import block, gmid, kits, mismatch, model, netlist, predict, search, sizing, study
from ellfoldsize.benches import block_ac, block_tran, range_sweep
from ellfoldsize.layout import magic, placement


def _block_renderers():
    """The folding block's cell and each of its benches, by name."""
    return {
        "cell": netlist.render_block,
        "dc": netlist.render_block_dc,
        "ac": block_ac.render,
        "tran": block_tran.render,
    }


def _netlist(args):
    # a design without a three_level_amp section (SG13G2) draws only the block
    if designs.has_amplifier(args.design):
        design = designs.load(args.design)
        for path in (netlist.render_amp(design, args.out), netlist.render_amp_dc(design, args.out)):
            print(f"wrote {path}")
    drawn = block.load(args.design)
    for render in _block_renderers().values():
        print(f"wrote {render(drawn, args.design, args.out)}")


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


def _mismatch(args):
    mismatch.build(args.kit or list(kits.KITS), Path(args.out), args.jobs, Path(args.work))


def _design_path(args, kit):
    return Path(args.design) if args.design else Path("designs") / f"{kit.name}.yaml"


def _corners(args, kit):
    names = [corner.name for corner in kit.corners()]
    for name in args.corner or []:
        kits.corner(kit, name)
    return args.corner or names


def _jobs(args):
    if args.jobs < 1:
        raise ValueError(f"--jobs must be at least 1, got {args.jobs}")
    return sizing.pool(args.jobs)


def _model(args):
    kit = kits.get(args.kit)
    corners = _corners(args, kit)
    config = sizing.load_config(_design_path(args, kit))
    if config.kit != kit.name:
        raise sizing.ConfigError(f"{_design_path(args, kit)} is a {config.kit} design, not {kit.name}")
    pool = _jobs(args)
    unit = block.ladder_unit(_design_path(args, kit))
    results = sizing.figures(config, corners, Path(args.tables), pool=pool, bandwidth_of=unit)
    print("\n".join(sizing.report(config, results, sizing.rows(kit.name))))
    found = sizing.windows(config, corners, Path(args.tables), pool=pool)
    print("\n".join(sizing.window_report(config, found)))
    if args.sweep:
        print("\n".join(compare(config, results, Path(args.sweep))))


def compare(config, results, folder) -> list[str]:
    """The model's crossings against an ngspice sweep of the same block with ideal taps, corner by corner."""
    from ellfoldsize import crossings
    from ellfoldsize.benches import model_check

    sweep = model_check.sweep_range(config)
    lines = ["", "ngspice sweep of the same block, 1 mV steps: crossings and model minus ngspice by tap (mV)"]
    for corner, item in results.items():
        vin, folded = model_check.simulate_block(config, corner, sweep, 0.001, folder / corner)
        swept = crossings.analyse(vin, folded, config.taps_v)
        if swept.count == item.count:
            text = " ".join(f"{value:+6.2f}" for value in item.errors_mv - swept.errors_mv)
        else:
            text = f"the model finds {item.count} crossings"
        lines.append(f"  {corner:9s} {swept.count:2d}  {text}")
    return lines


def _study(args):
    kit = kits.get(args.kit)
    corners = _corners(args, kit)
    path = _design_path(args, kit)
    config = sizing.load_config(path) if path.is_file() else sizing.start(kit.name)
    if config.kit != kit.name:
        raise sizing.ConfigError(f"{path} is a {config.kit} design, not {kit.name}")
    table = sizing.rows(kit.name)
    pool = _jobs(args)
    print(study.HEADER)
    for name, variant in study.variants(config):
        try:
            results = sizing.figures(variant, corners, Path(args.tables), pool=pool)
        except model.ModelError as error:
            print(f"| {name} | refused: {error} |", flush=True)
            continue
        print(study.summary_row(name, variant, results, table), flush=True)


def _size(args):
    kit = kits.get(args.kit)
    start = sizing.load_config(Path(args.start)) if args.start else sizing.start(kit.name)
    if start.kit != kit.name:
        raise ValueError(f"--start {args.start} holds a {start.kit} design, not {kit.name}")
    if args.iterations < 1:
        raise ValueError(f"--iterations must be at least 1, got {args.iterations}")
    pool = _jobs(args)
    # the bandwidth is held on the ladder of the design the search starts from, or on ideal taps
    unit = block.ladder_unit(Path(args.start)) if args.start else None
    best, _, count, refused = search.run(start, args.iterations, pool=pool, folder=Path(args.tables),
                                         bandwidth_of=unit, budget=args.budget, only=args.architecture)
    if best is None:
        raise ValueError("every architecture tried was refused before any evaluation:\n  " + "\n  ".join(refused))
    best = sizing.rounded(best)
    results = sizing.figures(best, folder=Path(args.tables), pool=pool, bandwidth_of=unit)
    table = sizing.rows(kit.name)
    lines = sizing.report(best, results, table)
    lines += sizing.window_report(best, sizing.windows(best, folder=Path(args.tables), pool=pool))
    print("\n".join(lines))
    command = f"ellfoldsize size --kit {kit.name} --iterations {args.iterations}"
    if args.start:
        command += f" --start {args.start}"
    for number in args.architecture or ():
        command += f" --architecture {number}"
    if args.budget:
        command += " --budget"
    summary = [f"`{command}` stopped after {count} evaluations."]
    if refused:
        summary += ["Refused at the polarity boundary before any evaluation:"] + [f"  {line}" for line in refused]
    summary += ["The behavioural model predicts:", ""] + lines
    path = sizing.write_config(Path(args.out) if args.out else Path("designs") / f"{kit.name}.yaml", best, summary)
    print(f"wrote {path}")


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

    command = commands.add_parser("mismatch", help="fit each kit's Pelgrom coefficients to its own Monte Carlo")
    command.add_argument("--kit", action="append", help="a kit (sky130, sg13g2); every kit if not given")
    command.add_argument("--out", default=str(mismatch.DEFAULT_OUT))
    command.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each")
    command.add_argument("--work", default=str(mismatch.DEFAULT_WORK), help="folder for the ngspice runs")
    command.set_defaults(action=_mismatch)

    for name, action, text in (
            ("model", _model, "figures of the design's folding block at every corner, from the behavioural model"),
            ("study", _study, "the design's folding block and its variants along each architecture variable")):
        command = commands.add_parser(name, help=text)
        if name == "model":
            command.add_argument("--sweep", metavar="FOLDER", help="also sweep the block in ngspice, in FOLDER/CORNER")
        command.add_argument("--kit", required=True)
        command.add_argument("--design", help="design file; designs/KIT.yaml if not given")
        command.add_argument("--corner", action="append", help="a corner; every corner if not given")
        command.add_argument("--tables", default=str(gmid.DEFAULT_FOLDER))
        command.add_argument("--jobs", type=int, default=2, help="corners solved at a time")
        command.set_defaults(action=action)

    command = commands.add_parser("size", help="search the folding block's sizes and write them to the design file")
    command.add_argument("--kit", required=True)
    command.add_argument("--iterations", type=int, default=400, help="evaluations of the search at most")
    command.add_argument("--out", help="design file to write; designs/KIT.yaml if not given")
    command.add_argument("--start", help="design file whose folding_block section the search starts from; "
                                         "the kit's fixed start if not given")
    command.add_argument("--tables", default=str(gmid.DEFAULT_FOLDER))
    command.add_argument("--jobs", type=int, default=2, help="corners solved at a time")
    command.add_argument("--architecture", type=int, action="append",
                         help="number of an architecture to try, from 1 in the search's order; every one if not given")
    command.add_argument("--budget", action="store_true",
                         help="hold a complementary block to the offset blocks' 8.75 steps (design review R31)")
    command.set_defaults(action=_size)

    args = parser.parse_args(argv)
    try:
        args.action(args)
    except (designs.DesignError, ValueError, RuntimeError) as error:
        print(f"ellfoldsize: {error}", file=sys.stderr)
        return 2
    return 0
