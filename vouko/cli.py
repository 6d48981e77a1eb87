# ------------------------------------------------------------------------------
# cli.py  the vouko command
# ------------------------------------------------------------------------------

import argparse
import importlib
import os
import re
import shlex
import sys
from pathlib import Path

from vouko import pdk

BLOCKS = {"lna_bias": "vouko.blocks.lna_bias_layout"}
SCHEMATICS = {"lna_bias": "vouko.blocks.lna_bias", "lna_core": "vouko.blocks.lna_core",
              "lna": "vouko.blocks.lna"}


class UsageError(ValueError):
    pass


class Default(str):
    """A default path, which is taken from the top folder and never from the working folder."""


class Parser(argparse.ArgumentParser):
    """argparse with a one-line error and exit code 2."""

    def error(self, message):
        raise UsageError(message)


# ------------------------------------------------------------------------------
# Argument parsing
# ------------------------------------------------------------------------------

def parse_unit(text):
    from vouko.prims import Unit

    fields = {}
    for item in text.split(","):
        key, sep, value = item.partition("=")
        if not sep or not value.strip():
            raise UsageError(f"unit {text!r}: {item!r} is not KEY=VALUE (W=2u,L=1u)")
        fields[key.strip().upper()] = value.strip()
    unknown = set(fields) - {"W", "L", "NG"}
    if unknown:
        raise UsageError(f"unit {text!r}: unknown key {sorted(unknown)[0]}; use W, L and NG")
    for key in ("W", "L"):
        if key not in fields:
            raise UsageError(f"unit {text!r}: {key} is missing")
    return Unit(fields["W"], fields["L"], fields.get("NG", "1"))


def output_file(text, suffixes, what="output"):
    """An output path whose folder exists or lies under build/ of the project.

    Nothing is created here; a folder outside build/ that does not exist is an error,
    so a mistyped path never grows a folder tree."""
    path = Path(text)
    if path.suffix.lower() not in suffixes:
        raise UsageError(f"{what} {text} must end in {' or '.join(suffixes)}")
    folder = path.parent
    if folder.exists():
        if not folder.is_dir():
            raise UsageError(f"{what} {text}: {folder} is not a folder")
        if not os.access(folder, os.W_OK):
            raise UsageError(f"{what} {text}: folder {folder} is not writable")
        return path
    build = (Path.cwd() / "build").resolve()
    inside = folder.resolve()
    if inside != build and build not in inside.parents:
        raise UsageError(f"{what} {text}: folder {folder} does not exist; only folders under build/ "
                         f"are created")
    reach = next(parent for parent in [inside, *inside.parents] if parent.exists())
    if not reach.is_dir() or not os.access(reach, os.W_OK):
        raise UsageError(f"{what} {text}: folder {folder} cannot be created under {reach}")
    return path


def kit(args):
    if args.pdk != pdk.KIT:
        raise UsageError(f"kit {args.pdk!r} is not supported; vouko draws for {pdk.KIT} only "
                         f"until the second release")


def build_parser():
    kit_option = Parser(add_help=False)
    kit_option.add_argument("--pdk", default=pdk.KIT,
                            help="process kit under $PDK_ROOT; %(default)s is the only one until the "
                                 "second release, and $PDK is not read (default: %(default)s)")

    parser = Parser(prog="vouko", description="SG13G2 layout primitives and the dual-mode LNA")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    def leaf(group, name, **options):
        return group.add_parser(name, parents=[kit_option], **options)

    prim = commands.add_parser("prim", help="draw a primitive cell")
    kinds = prim.add_subparsers(dest="primitive", required=True, parser_class=Parser)

    mirror = leaf(kinds, "mirror", help="current mirror of unit devices")
    mirror.add_argument("--ratio", required=True, help="unit counts, reference first (1:2:2:4)")
    mirror.add_argument("--unit", required=True, help="unit device in micrometres, W=2u,L=1u[,NG=1]")
    mirror.add_argument("--pattern", default="centroid",
                        help="centroid or interdigitated (default: %(default)s)")
    mirror.add_argument("--dummies", default="1",
                        help="dummies at each end of every row (default: %(default)s)")
    mirror.add_argument("--ring", action="store_true",
                        help="closed guard ring tied to the rail (default: no ring)")
    mirror.add_argument("--type", default="nmos", choices=["nmos", "pmos"],
                        help="device polarity (default: %(default)s)")
    mirror.add_argument("--rows", default="1", help="rows of the array (default: %(default)s)")
    mirror.add_argument("--png",
                        help="also write a picture of the layout, its folder created as that of -o; a "
                             "picture that cannot be written gives exit code 1 after the other files")
    mirror.add_argument("-o", "--output", required=True,
                        help="GDS file; the netlist, the recipe and the pin table go beside it")

    pair = leaf(kinds, "pair", help="nmos differential pair in one row, with cross-coupled cap_cmim")
    pair.add_argument("--w", required=True,
                      help="width of one side in micrometres, over its --nf fingers (8u gives 1 um fingers "
                           "at --nf 8)")
    pair.add_argument("--l", required=True, help="gate length in micrometres (0.13u)")
    pair.add_argument("--nf", required=True,
                      help="fingers of each side, even, because two fingers of one side share each inner drain")
    pair.add_argument("--pattern", default="ABBA",
                      help="ABBA (finger order ABBA repeated, common centroid) or interdigitated "
                           "(AABB repeated) (default: %(default)s)")
    pair.add_argument("--neut", default="none",
                      help="cross capacitors drain A to gate B and drain B to gate A, as cmim:40f, or none "
                           "(default: %(default)s)")
    pair.add_argument("--dummies", default="1",
                      help="dummy fingers at each end of the row (default: %(default)s)")
    pair.add_argument("--ring", action="store_true",
                      help="closed ptap guard ring tied to vss (default: a tap strip under the row)")
    pair.add_argument("--png",
                      help="also write a picture of the layout, its folder created as that of -o; a "
                           "picture that cannot be written gives exit code 1 after the other files")
    pair.add_argument("-o", "--output", default=Default("build/rf_pair.gds"),
                      help="GDS file; the netlist, the recipe and the pin table go beside it "
                           "(default: %(default)s)")

    check = commands.add_parser("check", help="check a written layout")
    checks = check.add_subparsers(dest="check", required=True, parser_class=Parser)
    layout = leaf(checks, "layout", help="common centroid, end dummies and guard rings")
    layout.add_argument("gds", nargs="+", help="GDS files, each with its recipe beside it")

    block = leaf(commands, "block", help="draw a block of the front end")
    block.add_argument("name", choices=list(BLOCKS), help="block to draw")
    block.add_argument("--png",
                       help="also write a picture of the layout, its folder created as that of -o; a "
                            "picture that cannot be written gives exit code 1 after the other files")
    block.add_argument("-o", "--output", required=True,
                       help="GDS file; the schematic, the recipe and the pin table go beside it")

    schematic = leaf(commands, "schematic", help="write the schematic netlist of a block")
    schematic.add_argument("name", choices=list(SCHEMATICS), help="block to write")
    schematic.add_argument("-o", "--output", required=True, help="SPICE file")

    sim = commands.add_parser("sim", help="run the benches of a block over corners or mismatch samples")
    benches = sim.add_subparsers(dest="bench", required=True, parser_class=Parser)
    bias = leaf(benches, "bias", help="ratio errors of lna_bias over mismatch samples")
    bias.add_argument("--mc", required=True, help="number of samples, 2 or more for a sigma")
    bias.add_argument("--seed", default="1",
                      help="seed of the run, from which every sample's seed follows (default: %(default)s)")
    bias.add_argument("--jobs", help="ngspice runs at once (default: the core count)")
    bias.add_argument("--schematic", action="store_true",
                      help="simulate the schematic in place of the extracted netlist")
    bias.add_argument("--report", help="also write a reStructuredText report")

    lna = leaf(benches, "lna", help="figures of lna over corners and modes, on nominal models unless "
                                    "--mc is given")
    lna.add_argument("--mode", default="comm,radar",
                     help="modes to report, comm and radar; every deck runs both (default: %(default)s)")
    lna.add_argument("--corners", help="corners of signoff/lna.limits.toml (default: every one)")
    lna.add_argument("--mc", default="0",
                     help="mismatch samples per corner and bench, 0 for the nominal models "
                          "(default: %(default)s)")
    lna.add_argument("--seed", default="1",
                     help="seed of the run, from which every sample's seed follows (default: %(default)s)")
    lna.add_argument("--jobs", help="ngspice runs at once (default: the core count)")
    lna.add_argument("--benches", default="sp,noise,ip1db,stage",
                     help="benches to run, of sp, noise, ip1db and stage (default: %(default)s)")
    lna.add_argument("--schematic", action="store_true",
                     help="simulate the schematic in place of the extracted netlist")

    opt = commands.add_parser("opt", help="size a block with an Optuna study")
    studies = opt.add_subparsers(dest="study", required=True, parser_class=Parser)
    sizing = leaf(studies, "lna", help="size the LNA core over the typical and slow corners")
    sizing.add_argument("--trials", default="150", help="finished trials the study must hold (default: %(default)s)")
    sizing.add_argument("--seed", default="11", help="seed of the TPE sampler (default: %(default)s)")
    sizing.add_argument("--jobs", help="trials at once, each running one ngspice at a time "
                                       "(default: the core count)")
    sizing.add_argument("--no-hand", action="store_true",
                        help="leave out the hand-model point, which is otherwise the first trial")
    sizing.add_argument("--fresh", action="store_true",
                        help="start over; otherwise a stored study of the same seed resumes")
    sizing.add_argument("--storage",
                        help="Optuna storage URL, shared by every worker of the study on any machine "
                             "(default: the SQLite file build/opt/lna-seedN.db)")
    sizing.add_argument("--design", default=Default("design/lna.toml"),
                        help="design file of the hand point, and of --apply (default: %(default)s)")
    sizing.add_argument("--report", help="also write the sizing report (.rst) and the Pareto plot")
    sizing.add_argument("--apply", action="store_true",
                        help="write the chosen point into the design file")

    model = commands.add_parser("model", help="hand models of a block")
    models = model.add_subparsers(dest="model", required=True, parser_class=Parser)
    hand = leaf(models, "lna", help="hand figures of every stage and mode beside the schematic")
    hand.add_argument("--corner", default="typ,slow,fast",
                      help="corners of signoff/lna.limits.toml (default: %(default)s)")
    hand.add_argument("--jobs", help="ngspice runs at once (default: the core count)")
    hand.add_argument("--hand-only", action="store_true",
                      help="print the hand figures alone and run no simulation")
    hand.add_argument("--point", help="also write the hand-model design point, in the format of "
                                      "design/lna.toml, sized at the first corner")
    hand.add_argument("--bounds", help="also write the optimiser range of every size around that point")
    return parser


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def whole(name, text, least):
    return pdk.whole(name, text, least, UsageError)


def prim_mirror(args):
    from vouko import prims

    output = prim_output(args)
    try:
        cell = prims.mirror(args.ratio, parse_unit(args.unit), args.pattern, args.dummies, args.ring,
                            args.type, args.rows, name=output.stem)
    except (prims.PatternError, prims.LayoutError) as error:
        raise UsageError(str(error)) from None

    letters = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"
    order = {}
    for unit_place in cell.recipe["units"]:
        order.setdefault(unit_place["row"], []).append(
            "d" if unit_place["group"] is None else letters[unit_place["group"] % 26])
    lines = [f"row {row}  {' '.join(order[row])}" for row in sorted(order, reverse=True)]
    return prim_written(cell, output, lines, args.png)


def prim_pair(args):
    from vouko import prims

    output = prim_output(args)
    try:
        cell = prims.diff_pair(args.w, args.l, args.nf, args.pattern, args.neut, args.dummies, args.ring,
                               name=output.stem)
    except prims.LayoutError as error:
        raise UsageError(str(error)) from None

    order = ["d" if unit["group"] is None else unit["name"][0] for unit in cell.recipe["units"]]
    lines = [f"row 0  {' '.join(order)}"]
    if cell.recipe["plate_um"]:
        side, length = cell.recipe["plate_um"]
        lines.append(f"cross  cap_cmim {side:g} x {length:g} um for {cell.recipe['neut_ff']:g} fF, "
                     f"da to gb and db to ga")
    return prim_written(cell, output, lines, args.png)


def prim_output(args):
    """The GDS path of a prim command, once its kit, both output paths and the cell name are known good."""
    from vouko.prims.devices import LayoutError, cell_name

    kit(args)
    output = output_file(args.output, (".gds",))
    try:
        cell_name(output.stem)
    except LayoutError as error:
        raise UsageError(f"output {args.output}: {error} (the cell is named after the file)") from None
    if args.png:
        output_file(args.png, (".png",), "picture")
    return output


def prim_written(cell, output, lines, png):
    """Write the cell and print its size, the given lines, its pins and its picture; returns the exit code."""
    from vouko.prims.cell import recipe_path

    gds, spice = cell.write(output)
    width, height = cell.size_um()
    print(f"{cell.name}  {width:.2f} x {height:.2f} um  ({gds}, {spice}, {recipe_path(gds)})")
    for line in lines:
        print(line)
    print_pins(cell, gds)
    return picture(gds, png)


def print_pins(cell, gds):
    from vouko.prims.cell import pins_path

    dbu = cell.layout.dbu
    print(f"{'pin':<8} {'net':<8} {'layer':<8} box (um)")
    for pin in cell.pins:
        print(pin.describe(dbu))
    print(f"pins     {pins_path(gds)}")


def picture(gds, png):
    """Write the picture if one is asked for; returns the exit code, 1 when it cannot be written."""
    if not png:
        return 0
    from vouko.prims.picture import write_png

    try:
        write_png(gds, png)
    except (ImportError, OSError, RuntimeError) as error:
        print(f"vouko: error: picture {png} cannot be written ({first_line(error)})", file=sys.stderr)
        return 1
    print(f"picture  {png}")
    return 0


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def check_layout(args):
    from vouko import check

    kit(args)

    # every input is read before any check runs, so a bad file never gives a partial pass
    sheets = []
    for path in args.gds:
        try:
            sheets.append(check.load(path))
        except check.InputError as error:
            raise UsageError(f"check-layout: {error}") from None

    reports = []
    for sheet in sheets:
        report = check.check_layout(sheet.layout, sheet.recipe)
        for finding in report.findings:
            print(finding.line())
        reports.append(report)
    print(check.summary(reports))
    return 0 if all(report.passed for report in reports) else 1


def draw_block(args):
    from vouko.design import DesignError
    from vouko.prims import LayoutError, PatternError
    from vouko.route import RouteError

    kit(args)
    output = output_file(args.output, (".gds",))
    if args.png:
        output_file(args.png, (".png",), "picture")
    module = importlib.import_module(BLOCKS[args.name])
    try:
        cell, gds, spice, recipe = module.write(output)
    except (DesignError, LayoutError, PatternError, RouteError) as error:
        raise UsageError(f"{args.name}: {error}") from None

    width, height = cell.size_um()
    print(f"{cell.name}  {width:.2f} x {height:.2f} um  ({gds}, {spice}, {recipe})")
    print_pins(cell, gds)
    return picture(gds, args.png)


def write_schematic(args):
    from vouko.design import DesignError

    kit(args)
    output = output_file(args.output, (".spice", ".sp", ".cir"))
    module = importlib.import_module(SCHEMATICS[args.name])
    try:
        path = module.write(output)
    except DesignError as error:
        raise UsageError(f"{args.name}: {error}") from None
    print(f"{args.name}  {path}")
    return 0


def sim_bias(args, argv):
    from vouko import design
    from vouko.measure import MeasureError
    from vouko.sim import bias, monte_carlo, report

    count = whole("sample count", args.mc, 1)
    if count < 2:
        raise UsageError(f"--mc {count} gives no sigma; the sample count must be 2 or more")
    seed = whole("seed", args.seed, 0)
    jobs = monte_carlo.default_jobs() if args.jobs is None else whole("job count", args.jobs, 1)
    kit(args)
    if args.report:
        output_file(args.report, (".rst",), "report")

    # inputs
    if args.schematic:
        netlist, kind, maker = bias.SCHEMATIC, "schematic", "make lna"
    else:
        netlist, kind, maker = bias.EXTRACTED, "extracted", "signoff extract signoff/lna.toml lna_bias"
    if not netlist.is_file():
        raise UsageError(f"netlist {netlist} is missing; run {maker}")
    pdk.models_dir()
    try:
        point = design.load()
        limit = bias.ratio_limit()
        bias.check_netlist(netlist)
        bias.read_bench()
    except (design.DesignError, bias.InputError) as error:
        raise UsageError(str(error)) from None

    # samples
    print(bias.forecast(count, jobs, extracted=not args.schematic), file=sys.stderr, flush=True)
    samples = bias.run(count, seed, netlist, jobs=jobs)
    table = bias.write_csv(samples, bias.ROOT / bias.TABLE)
    failed = [sample for sample in samples if not sample.passed]
    if failed:
        for sample in failed:
            folder = bias.ROOT / bias.RUNS / f"{sample.index:04d}"
            print(f"vouko: sample {sample.index} (seed {sample.seed}, {folder}) failed: {sample.error}",
                  file=sys.stderr)
        print(f"vouko: {len(failed)} of {count} samples failed; no statistics are given "
              f"({table})", file=sys.stderr)
        return 1

    # statistics
    names = ["ratio_err_pct"] + [name for name in bias.figure_names(samples)
                                 if name.startswith("err_")]
    try:
        spreads = [monte_carlo.spread(samples, name) for name in names]
    except (monte_carlo.MonteCarloError, MeasureError) as error:
        print(f"vouko: {error}", file=sys.stderr)
        return 1
    ratio = spreads[0]
    values = [sample.figures["ratio_err_pct"] for sample in samples]

    print(f"lna_bias, {count} samples, seed {seed}, {kind} netlist {netlist}")
    print(report.table_text(spreads))
    verdict = "met" if ratio.three_sigma <= limit else "NOT MET"
    print(f"ratio_err_pct mean + 3 sigma {ratio.three_sigma:.4f} % against {limit:g} %: {verdict}")
    print(f"samples  {table}")
    picture = report.write_png(values, limit, ratio.three_sigma, bias.ROOT / bias.PICTURE)
    print(f"picture  {picture}")

    if args.report:
        path = Path(args.report)
        command = "vouko " + shlex.join(argv)
        text = report.report_rst(path.name, command, netlist, kind, count, seed, spreads, values,
                                 limit, point)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"report   {path}")
    return 0


def sim_lna(args, argv):
    from vouko.design import DesignError
    from vouko.measure import MeasureError
    from vouko.sim import corners as corner_file
    from vouko.sim import lna, lna_report, monte_carlo

    # options
    kit(args)
    try:
        modes = lna.pick("mode", args.mode, lna.MODES)
        benches = lna.pick("bench", args.benches, lna.BENCHES)
    except lna.InputError as error:
        raise UsageError(str(error)) from None
    count = whole("sample count", args.mc, 0)
    seed = whole("seed", args.seed, 0)
    jobs = monte_carlo.default_jobs() if args.jobs is None else whole("job count", args.jobs, 1)

    # inputs
    try:
        if args.corners is None:
            corners = list(corner_file.load().values())
        else:
            corners = corner_file.pick(lna.pick("corner", args.corners, list(corner_file.load())))
        spec = {**lna_report.limits(), **lna_report.limits(lna_report.OWN)}
        lna.read_benches(benches)
    except (corner_file.CornerError, lna.InputError, lna_report.InputError) as error:
        raise UsageError(str(error)) from None
    if not args.schematic and not lna.EXTRACTED.is_file():
        raise UsageError(f"extracted netlist {lna.EXTRACTED} is missing; lna has no layout yet, "
                         f"so run with --schematic")
    pdk.models_dir()
    if args.schematic:
        try:
            netlist = lna.write_schematic()
        except DesignError as error:
            raise UsageError(f"lna: {error}") from None
    else:
        netlist = lna.EXTRACTED
    try:
        lna.check_netlist(netlist)
    except lna.InputError as error:
        raise UsageError(str(error)) from None

    # runs
    print(lna.forecast(corners, benches, count, seed, jobs, extracted=not args.schematic), file=sys.stderr,
          flush=True)
    runs = lna.run(corners, benches, count, seed, netlist, jobs=jobs)
    failed = [item for item in runs if not item.passed]
    for item in failed:
        print(f"vouko: {item.corner.name} {item.bench} sample {item.index} ({item.folder}) failed: "
              f"{item.error}", file=sys.stderr)

    # tables and plots
    kind = "schematic" if args.schematic else "extracted"
    print(f"lna, {kind} netlist {netlist}, benches {', '.join(benches)}")
    print()
    try:
        print(lna_report.tables(runs, corners, modes, spec, count, seed))
        print()
        for path in lna_report.write_plots(runs, corners, modes, spec, kind):
            print(f"plot  {path}")
    except MeasureError as error:
        print(f"vouko: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"vouko: {len(failed)} of {len(runs)} runs failed", file=sys.stderr)
        return 1
    return 0


def model_lna(args):
    from vouko import design
    from vouko.design import DesignError
    from vouko.model import gmid
    from vouko.model import lna as model
    from vouko.model import point as hand_point
    from vouko.sim import corners as corner_file
    from vouko.sim import hand, lna, monte_carlo

    # options
    kit(args)
    jobs = monte_carlo.default_jobs() if args.jobs is None else whole("job count", args.jobs, 1)
    outputs = [output_file(path, (".toml",)) for path in (args.point, args.bounds) if path]
    try:
        corners = corner_file.pick(lna.pick("corner", args.corner, list(corner_file.load())))
    except (corner_file.CornerError, lna.InputError) as error:
        raise UsageError(str(error)) from None
    pdk.models_dir()

    # hand figures, and the hand point sized at the first corner
    texts = []
    try:
        chains = [model.chain(corner) for corner in corners]
        if outputs:
            core = hand_point.size(corners[0])
            if args.point:
                texts.append((args.point, hand_point.point_text(core)))
            if args.bounds:
                found = hand_point.bounds(core, design.load())
                texts.append((args.bounds, hand_point.bounds_text(found, corners[0])))
    except (model.ModelError, gmid.GmidError, DesignError) as error:
        raise UsageError(str(error)) from None

    # schematic
    simulated = None
    if not args.hand_only:
        netlist = lna.write_schematic(hand.ROOT)
        simulated = hand.simulate(corners, netlist, jobs=jobs)
    hand.report(chains, simulated)
    for path, text in texts:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
        print(f"wrote {path}")
    if simulated and any(result.errors for result in simulated.values()):
        return 1
    return 0


def opt_lna(args, argv):
    from vouko import design
    from vouko.design import DesignError
    from vouko.model import gmid
    from vouko.model import lna as model
    from vouko.model import point as hand_point
    from vouko.opt import lna as opt
    from vouko.opt import report
    from vouko.sim import corners as corner_file
    from vouko.sim import monte_carlo

    # options
    kit(args)
    trials = whole("trial count", args.trials, 1)
    seed = whole("seed", args.seed, 0)
    jobs = monte_carlo.default_jobs() if args.jobs is None else whole("job count", args.jobs, 1)
    target = output_file(args.report, (".rst",), "report") if args.report else None
    source = Path(args.design)
    if source.suffix != ".toml" or not source.is_file():
        raise UsageError(f"design file {source} is missing or is no .toml file")
    pdk.models_dir()

    # study
    hand = not args.no_hand
    try:
        where = opt.place(seed, hand, url=args.storage)
        core, bias = design.load_core(source), design.load(source)
        study = opt.optimise(trials, seed, jobs, hand=hand, fresh=args.fresh, core=core, bias=bias,
                             url=args.storage)
        rows = opt.limits()
    except (opt.OptError, DesignError, model.ModelError, gmid.GmidError, corner_file.CornerError) as error:
        raise UsageError(str(error)) from None
    trials_done = opt.finished(study)
    chosen = opt.choose(trials_done, rows)
    feasible = sum(opt.feasible(trial) for trial in trials_done)
    stopped = opt.interrupted(study)
    print(f"study {where.url}: {len(trials_done)} trials, {feasible} feasible, {len(stopped)} interrupted")
    for trial in sorted(trials_done + stopped, key=lambda item: item.number):
        if trial in stopped:
            print(f"trial {trial.number:4d}  interrupted, not counted")
            continue
        if "figures" not in trial.user_attrs:
            print(f"trial {trial.number:4d}  failed: {trial.user_attrs.get('error', 'no error kept')}")
            continue
        typ, slow = trial.user_attrs["figures"]["typ"], trial.user_attrs["figures"]["slow"]
        print(f"trial {trial.number:4d}  {'feasible  ' if opt.feasible(trial) else 'infeasible'}"
              f"  Idd {trial.values[0]:6.2f} mA  FOM1 {trial.values[1]:6.2f} dB"
              f"  gain {typ['sp.gain_comm_db']:5.2f}/{slow['sp.gain_comm_db']:5.2f} dB"
              f"  NF {typ['noise.nf_comm_db']:4.2f}/{slow['noise.nf_comm_db']:4.2f} dB"
              f"  lift {typ['ip1db.lift_db']:4.2f}/{slow['ip1db.lift_db']:4.2f} dB"
              f"  lift off {slow['ip1db.lift_open_db']:5.2f} dB")
    if chosen is None:
        print("vouko: no trial is feasible", file=sys.stderr)
    else:
        print(f"chosen trial {chosen.number}: Idd {chosen.values[0]:.2f} mA, FOM1 {chosen.values[1]:.2f} dB")

    # report and design file
    hand_trial = next((trial for trial in trials_done if trial.user_attrs.get("hand")), None)
    if target is not None:
        command = "vouko opt lna " + shlex.join(argv[2:])
        seeding = {}
        for each in report.SEEDS:
            entries = []
            for with_hand in (True, False):
                path = opt.storage_path(each, with_hand)
                entries.append(report.first_feasible(opt.open_study(path, each)) if path.is_file() else None)
            seeding[each] = entries
        body, _ = report.text(study, rows, command, seeding, {} if hand_trial is None else hand_trial.params)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(body + "\n")
        print(f"wrote {target}")
        print(f"plot  {report.plot(study, chosen)}")
    if args.apply:
        if chosen is None:
            print("vouko: no point was written, because no trial is feasible", file=sys.stderr)
            return 1
        try:
            core, bias = opt.point_of(study, chosen, core, bias)
            bias = opt.drawable(bias)
            banner = (f"# Core sizes and bias counts written by vouko opt lna --apply: study seed {seed}, "
                      f"trial {chosen.number}.")
            text = hand_point.point_text(core, source=source, bias=bias, banner=banner)
        except (opt.OptError, model.ModelError) as error:
            raise UsageError(str(error)) from None
        source.write_text(text)
        print(f"wrote {source}")
    return 0 if chosen is not None else 1


# ------------------------------------------------------------------------------
# Project folder
# ------------------------------------------------------------------------------

PATH_OPTIONS = ("output", "png", "gds", "report", "point", "bounds", "design")


def project_root(start):
    """The nearest folder at or above start that holds the pyproject.toml of vouko, or None."""
    for folder in [start, *start.parents]:
        marker = folder / "pyproject.toml"
        if marker.is_file() and re.search(r'^name\s*=\s*"vouko"', marker.read_text(errors="replace"), re.M):
            return folder
    return None


def anchor(args, start, root):
    """Turn the path options of args, given from folder start, into paths from root."""
    def moved(text):
        if isinstance(text, Default):
            return text
        full = Path(os.path.normpath(start / text))
        return str(full.relative_to(root)) if full.is_relative_to(root) else str(full)

    for name in PATH_OPTIONS:
        value = getattr(args, name, None)
        if isinstance(value, list):
            setattr(args, name, [moved(item) for item in value])
        elif value is not None:
            setattr(args, name, moved(value))
    storage = getattr(args, "storage", None)
    if storage and storage.startswith("sqlite:///") and not storage.startswith("sqlite:////"):
        args.storage = "sqlite:///" + str(Path(os.path.normpath(start / storage[len("sqlite:///"):])))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    start = Path.cwd()
    try:
        return dispatch(argv, start)
    finally:
        os.chdir(start)


def dispatch(argv, start):
    """Run one command from the top folder of the checkout that holds the working folder."""
    parser = build_parser()
    try:
        args = parser.parse_args(argv)
        root = project_root(start)
        if root is not None and root != start:
            anchor(args, start, root)
            os.chdir(root)
        if args.command == "prim" and args.primitive == "mirror":
            return prim_mirror(args)
        if args.command == "prim" and args.primitive == "pair":
            return prim_pair(args)
        if args.command == "check" and args.check == "layout":
            return check_layout(args)
        if args.command == "block":
            return draw_block(args)
        if args.command == "schematic":
            return write_schematic(args)
        if args.command == "sim" and args.bench == "bias":
            return sim_bias(args, argv)
        if args.command == "sim" and args.bench == "lna":
            return sim_lna(args, argv)
        if args.command == "opt" and args.study == "lna":
            return opt_lna(args, argv)
        if args.command == "model" and args.model == "lna":
            return model_lna(args)
    except UsageError as error:
        print(f"vouko: error: {error}", file=sys.stderr)
        return 2
    except pdk.KitError as error:
        print(f"vouko: error: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt as stop:
        where = getattr(stop, "where", None)
        kept = f"; study {where.url} is stored and resumes with the same command" if where else ""
        print(f"vouko: interrupted{kept}", file=sys.stderr)
        return 130
    return 2


if __name__ == "__main__":
    sys.exit(main())
