# ------------------------------------------------------------------------------
# cli.py  the vouko command
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from vouko import pdk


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
    mirror.add_argument("-o", "--output", required=True, help="GDS file; the netlist goes beside it")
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

    dbu = cell.layout.dbu
    width, height = cell.size_um()
    print(f"{cell.name}  {width:.2f} x {height:.2f} um  ({gds}, {spice})")
    letters = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"
    order = {}
    for unit_place in cell.recipe["units"]:
        order.setdefault(unit_place["row"], []).append(
            "d" if unit_place["group"] is None else letters[unit_place["group"] % 26])
    for row in sorted(order, reverse=True):
        print(f"row {row}  {' '.join(order[row])}")
    print(f"{'pin':<8} {'net':<8} {'layer':<8} box (um)")
    for pin in cell.pins:
        print(pin.describe(dbu))

    if args.png:
        from vouko.prims.picture import write_png

        write_png(gds, args.png)
        print(f"picture  {args.png}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = build_parser()
    try:
        args = parser.parse_args(argv)
        if args.command == "prim" and args.primitive == "mirror":
            return prim_mirror(args)
    except UsageError as error:
        print(f"vouko: error: {error}", file=sys.stderr)
        return 2
    except pdk.KitError as error:
        print(f"vouko: error: {error}", file=sys.stderr)
        return 2
    return 2


if __name__ == "__main__":
    sys.exit(main())
