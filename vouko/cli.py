# ------------------------------------------------------------------------------
# cli.py  the vouko command
# ------------------------------------------------------------------------------

import argparse
import importlib
import shlex
import sys
from pathlib import Path

from vouko import pdk

BLOCKS = {"lna_bias": "vouko.blocks.lna_bias_layout"}
SCHEMATICS = {"lna_bias": "vouko.blocks.lna_bias", "lna_core": "vouko.blocks.lna_core",
              "lna": "vouko.blocks.lna"}


class UsageError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    """argparse with a one-line error and exit code 2."""

    def error(self, message):
        raise UsageError(message)


# ------------------------------------------------------------------------------
# Argument parsing
# ------------------------------------------------------------------------------

def parse_ratio(text):
    parts = text.split(":")
    counts = []
    for part in parts:
        if not part.strip().isdigit():
            raise UsageError(f"ratio {text!r}: {part!r} is not a whole number of units")
        if int(part) == 0:
            raise UsageError(f"ratio {text!r}: a unit count of zero draws nothing")
        counts.append(int(part))
    if len(counts) < 2:
        raise UsageError(f"ratio {text!r}: give the reference and at least one output, as 1:4")
    return counts


def parse_unit(text, kind):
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

    tech = pdk.tech()
    sizes = {}
    for key in ("W", "L"):
        try:
            value = pdk.parse_length(fields[key])
        except ValueError:
            raise UsageError(f"unit {key}={fields[key]} is not a length (2u, 150n)") from None
        if value <= 0:
            raise UsageError(f"unit {key}={fields[key]} must be positive")
        size = value / tech.dbu
        if abs(size - round(size)) > 1e-6 or round(size) % tech.grid:
            raise UsageError(f"unit {key}={fields[key]} is off the kit's {tech.grid * tech.dbu:g} um grid")
        sizes[key] = round(size)
        low = tech.size(f"{kind}_min{key}")
        high = tech.size(f"{kind}_max{key}")
        if sizes[key] < low or sizes[key] > high:
            raise UsageError(f"unit {key}={fields[key]} is outside the kit's {kind} range "
                             f"{low * tech.dbu:g} to {high * tech.dbu:g} um")

    ng = fields.get("NG", "1")
    if not ng.isdigit() or int(ng) < 1:
        raise UsageError(f"unit NG={ng} must be a whole number of 1 or more")
    if sizes["W"] // int(ng) < tech.size(f"{kind}_minW"):
        raise UsageError(f"unit W={fields['W']} over NG={ng} fingers is under the kit's minimum finger width")
    return Unit(sizes["W"], sizes["L"], int(ng))


def build_parser():
    parser = Parser(prog="vouko", description="SG13G2 layout primitives and the dual-mode LNA")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    prim = commands.add_parser("prim", help="draw a primitive cell")
    kinds = prim.add_subparsers(dest="primitive", required=True, parser_class=Parser)

    mirror = kinds.add_parser("mirror", help="current mirror of unit devices")
    mirror.add_argument("--ratio", required=True, help="unit counts, reference first (1:2:2:4)")
    mirror.add_argument("--unit", required=True, help="unit device, W=2u,L=1u[,NG=1]")
    mirror.add_argument("--pattern", default="centroid", help="centroid or interdigitated")
    mirror.add_argument("--dummies", default="1", help="dummies at each end of every row")
    mirror.add_argument("--ring", action="store_true", help="closed guard ring tied to the rail")
    mirror.add_argument("--type", default="nmos", choices=["nmos", "pmos"], help="device polarity")
    mirror.add_argument("--rows", default="1", help="rows of the array")
    mirror.add_argument("--png", help="also write a picture of the layout")
    mirror.add_argument("-o", "--output", required=True,
                        help="GDS file; the netlist and the recipe go beside it")

    check = commands.add_parser("check", help="check a written layout")
    checks = check.add_subparsers(dest="check", required=True, parser_class=Parser)
    layout = checks.add_parser("layout", help="common centroid, end dummies and guard rings")
    layout.add_argument("gds", nargs="+", help="GDS files, each with its recipe beside it")

    block = commands.add_parser("block", help="draw a block of the front end")
    block.add_argument("name", choices=list(BLOCKS), help="block to draw")
    block.add_argument("--png", help="also write a picture of the layout")
    block.add_argument("-o", "--output", required=True,
                       help="GDS file; the schematic and the recipe go beside it")

    schematic = commands.add_parser("schematic", help="write the schematic netlist of a block")
    schematic.add_argument("name", choices=list(SCHEMATICS), help="block to write")
    schematic.add_argument("-o", "--output", required=True, help="SPICE file")

    sim = commands.add_parser("sim", help="Monte Carlo runs of a block")
    benches = sim.add_subparsers(dest="bench", required=True, parser_class=Parser)
    bias = benches.add_parser("bias", help="ratio errors of lna_bias over mismatch samples")
    bias.add_argument("--mc", required=True, help="number of samples")
    bias.add_argument("--seed", default="1", help="seed of the run, from which every sample's seed follows")
    bias.add_argument("--jobs", help="ngspice runs at once, the core count by default")
    bias.add_argument("--schematic", action="store_true",
                      help="simulate the schematic in place of the extracted netlist")
    bias.add_argument("--report", help="also write a reStructuredText report")

    lna = benches.add_parser("lna", help="figures of lna over corners, modes and mismatch samples")
    lna.add_argument("--mode", default="comm,radar",
                     help="modes to report, comm and radar; every deck runs both")
    lna.add_argument("--corners", help="corners of signoff/lna.limits.toml, all of them by default")
    lna.add_argument("--mc", default="0", help="mismatch samples per corner and bench, 0 for nominal models")
    lna.add_argument("--seed", default="1", help="seed of the run, from which every sample's seed follows")
    lna.add_argument("--jobs", help="ngspice runs at once, the core count by default")
    lna.add_argument("--benches", default="sp,noise,ip1db", help="benches to run, of sp, noise and ip1db")
    lna.add_argument("--schematic", action="store_true",
                     help="simulate the schematic in place of the extracted netlist")
    return parser


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def whole(name, text, least):
    if not text.strip().lstrip("-").isdigit():
        raise UsageError(f"{name} {text!r} is not a whole number")
    if int(text) < least:
        raise UsageError(f"{name} must be {least} or more, got {text}")
    return int(text)


def prim_mirror(args):
    from vouko import prims
    from vouko.prims.cell import recipe_path
    from vouko.prims.patterns import PATTERNS

    counts = parse_ratio(args.ratio)
    unit = parse_unit(args.unit, args.type)
    if args.pattern not in PATTERNS:
        raise UsageError(f"unknown pattern {args.pattern!r}; use {' or '.join(PATTERNS)}")
    dummies = whole("dummy count", args.dummies, 0)
    rows = whole("row count", args.rows, 1)
    output = Path(args.output)
    if output.suffix.lower() != ".gds":
        raise UsageError(f"output {args.output} must end in .gds")

    try:
        cell = prims.mirror(counts, unit, args.pattern, dummies, args.ring, args.type, rows,
                            name=output.stem)
    except (prims.PatternError, prims.LayoutError) as error:
        raise UsageError(str(error)) from None
    gds, spice = cell.write(output)
    recipe = recipe_path(gds)

    width, height = cell.size_um()
    print(f"{cell.name}  {width:.2f} x {height:.2f} um  ({gds}, {spice}, {recipe})")
    letters = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"
    order = {}
    for unit_place in cell.recipe["units"]:
        order.setdefault(unit_place["row"], []).append(
            "d" if unit_place["group"] is None else letters[unit_place["group"] % 26])
    for row in sorted(order, reverse=True):
        print(f"row {row}  {' '.join(order[row])}")
    print_pins(cell)
    picture(gds, args.png)
    return 0


def print_pins(cell):
    dbu = cell.layout.dbu
    print(f"{'pin':<8} {'net':<8} {'layer':<8} box (um)")
    for pin in cell.pins:
        print(pin.describe(dbu))


def picture(gds, png):
    if png:
        from vouko.prims.picture import write_png

        write_png(gds, png)
        print(f"picture  {png}")


def check_layout(args):
    from vouko import check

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

    output = Path(args.output)
    if output.suffix.lower() != ".gds":
        raise UsageError(f"output {args.output} must end in .gds")
    module = importlib.import_module(BLOCKS[args.name])
    try:
        cell, gds, spice, recipe = module.write(output)
    except (DesignError, LayoutError, PatternError, RouteError) as error:
        raise UsageError(f"{args.name}: {error}") from None

    width, height = cell.size_um()
    print(f"{cell.name}  {width:.2f} x {height:.2f} um  ({gds}, {spice}, {recipe})")
    print_pins(cell)
    picture(gds, args.png)
    return 0


def write_schematic(args):
    from vouko.design import DesignError

    output = Path(args.output)
    if output.suffix.lower() not in (".spice", ".sp", ".cir"):
        raise UsageError(f"output {args.output} must end in .spice")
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
    seed = whole("seed", args.seed, 0)
    jobs = monte_carlo.default_jobs() if args.jobs is None else whole("job count", args.jobs, 1)
    if args.report and Path(args.report).suffix != ".rst":
        raise UsageError(f"report {args.report} must end in .rst")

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
        spec = lna_report.limits()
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
        for path in lna_report.write_plots(runs, corners, modes):
            print(f"plot  {path}")
    except MeasureError as error:
        print(f"vouko: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"vouko: {len(failed)} of {len(runs)} runs failed", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = build_parser()
    try:
        args = parser.parse_args(argv)
        if args.command == "prim" and args.primitive == "mirror":
            return prim_mirror(args)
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
    except UsageError as error:
        print(f"vouko: error: {error}", file=sys.stderr)
        return 2
    except pdk.KitError as error:
        print(f"vouko: error: {error}", file=sys.stderr)
        return 2
    return 2


if __name__ == "__main__":
    sys.exit(main())
