# ------------------------------------------------------------------------------
# layout.py  matched-array and guard-ring checks on a GDS
# ------------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from vouko import pdk
from vouko.prims.cell import recipe_path
from vouko.prims.ring import RAILS, TAPS

# what a recipe unit is: a device of its own Activ, or one gate finger of a
# shared row of diffusion (differential pairs)
DETECT = ("devices", "fingers")


class InputError(ValueError):
    pass


@dataclass(frozen=True)
class Finding:
    cell: str
    array: str
    message: str

    def line(self):
        return f"check-layout: {self.cell} {self.array}: {self.message}"


@dataclass
class Report:
    cell: str
    arrays: int = 0
    rings: int = 0
    findings: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.findings


def summary(reports):
    findings = sum(len(report.findings) for report in reports)
    if findings:
        return f"check-layout: FAIL ({plural(findings, 'finding')})"
    arrays = sum(report.arrays for report in reports)
    rings = sum(report.rings for report in reports)
    return f"check-layout: PASS ({plural(arrays, 'array')}, {plural(rings, 'ring')})"


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

@dataclass
class Sheet:
    gds: Path
    layout: db.Layout
    recipe: dict


def load(gds_path):
    """Read a GDS and its recipe; raise InputError when either cannot be used."""
    gds = Path(gds_path)
    if not gds.is_file():
        raise InputError(f"{gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise InputError(f"{gds}: not a readable GDS ({first_line(error)})") from None

    source = recipe_path(gds)
    if not source.is_file():
        raise InputError(f"{gds}: recipe {source.name} is missing beside the GDS")
    try:
        recipe = json.loads(source.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise InputError(f"{source}: not a readable recipe ({first_line(error)})") from None
    problem = recipe_problem(recipe)
    if problem:
        raise InputError(f"{source}: {problem}")

    for name in [recipe["cell"]] + [array["cell"] for array in recipe["arrays"]]:
        if layout.cell(name) is None:
            raise InputError(f"{source}: cell {name} is not in {gds.name}")
    return Sheet(gds, layout, recipe)


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def recipe_problem(recipe):
    """The first thing wrong with the shape of a recipe, or None."""
    if not isinstance(recipe, dict):
        return "recipe is not a JSON object"
    for key, kind in (("cell", str), ("arrays", list), ("rings", list)):
        if not isinstance(recipe.get(key), kind):
            return f"recipe has no {key} {kind.__name__}"

    for index, array in enumerate(recipe["arrays"]):
        where = f"arrays[{index}]"
        if not isinstance(array, dict):
            return f"{where} is not an object"
        for key, kind in (("name", str), ("cell", str), ("units", list), ("ring", bool)):
            if not isinstance(array.get(key), kind):
                return f"{where} has no {key} {kind.__name__}"
        if not numbers(array.get("origin"), 2):
            return f"{where} origin is not [x, y]"
        if array.get("detect", DETECT[0]) not in DETECT:
            return f"{where} detect is not one of {', '.join(DETECT)}"
        if array.get("ring_box") is not None and not numbers(array["ring_box"], 4):
            return f"{where} ring_box is not [left, bottom, right, top]"
        for position, unit in enumerate(array["units"]):
            spot = f"{where} units[{position}]"
            if not isinstance(unit, dict):
                return f"{spot} is not an object"
            for key, kind in (("name", str), ("net", str)):
                if not isinstance(unit.get(key), kind):
                    return f"{spot} has no {key} {kind.__name__}"
            for key in ("row", "x", "y"):
                if not numbers([unit.get(key)], 1):
                    return f"{spot} has no number {key}"
            if unit.get("group") is not None and not numbers([unit["group"]], 1):
                return f"{spot} group is neither a number nor null"

    for index, ring in enumerate(recipe["rings"]):
        where = f"rings[{index}]"
        if not isinstance(ring, dict) or not isinstance(ring.get("name"), str):
            return f"{where} has no name"
        if ring.get("tap") not in TAPS:
            return f"{where} tap is not ptap or ntap"
        if not isinstance(ring.get("net"), str) or not ring["net"]:
            return f"{where} has no net"
        if not numbers(ring.get("box"), 4):
            return f"{where} box is not [left, bottom, right, top]"
    return None


def numbers(values, count):
    return (isinstance(values, list) and len(values) == count
            and all(isinstance(value, (int, float)) and not isinstance(value, bool)
                    for value in values))


# ------------------------------------------------------------------------------
# Layers of the flattened top cell
# ------------------------------------------------------------------------------

class Layers:
    """Merged regions of the top cell: devices, tap diffusion under Metal1."""

    def __init__(self, layout, top):
        def region(name):
            number, datatype = pdk.tech().layer(name)
            index = layout.find_layer(number, datatype)
            if index is None:
                return db.Region()
            return db.Region(top.begin_shapes_rec(index)).merged()

        activ = region("Activ.drawing")
        gates = region("GatPoly.drawing") & activ
        self.devices = activ.interacting(gates)
        self.fingers = gates.merged()
        self.taps = (activ.not_interacting(gates) & region("Metal1.drawing")).merged()

    def devices_in(self, box, detect=DETECT[0]):
        """Device Activ polygons, or gate fingers over Activ, whose centre lies in box,
        with that centre."""
        found = []
        shapes = self.fingers if detect == "fingers" else self.devices
        for polygon in shapes.each():
            outline = polygon.bbox()
            centre = ((outline.left + outline.right) / 2, (outline.bottom + outline.top) / 2)
            if box.contains(db.Point(round(centre[0]), round(centre[1]))):
                found.append((centre, polygon))
        return found


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def check(gds_path):
    sheet = load(gds_path)
    return check_layout(sheet.layout, sheet.recipe)


def check_layout(layout, recipe):
    tech = pdk.tech()
    grid = tech.grid * tech.dbu / layout.dbu
    top = layout.cell(recipe["cell"])
    layers = Layers(layout, top)
    report = Report(top.name)

    for array in recipe["arrays"]:
        report.arrays += 1
        messages = check_array(layout, top, layers, array, grid)
        if array["ring"]:
            report.rings += 1
        report.findings += [Finding(top.name, array["name"], message) for message in messages]

    for ring in recipe["rings"]:
        report.rings += 1
        problem = tie_problem(ring["tap"], ring["net"])
        if problem:
            report.findings.append(Finding(top.name, ring["name"], problem))
        _, problem = ring_loop(layers, db.Box(*[round(value) for value in ring["box"]]))
        if problem:
            report.findings.append(Finding(top.name, ring["name"], problem))
    return report


def check_array(layout, top, layers, array, grid):
    dbu = layout.dbu
    cell = layout.cell(array["cell"])
    origin_x, origin_y = (round(value) for value in array["origin"])
    if not placed(top, cell, origin_x, origin_y):
        return [f"cell {cell.name} is not placed unrotated at "
                f"({origin_x * dbu:.3f}, {origin_y * dbu:.3f}) um in {top.name}"]

    if not array["units"]:
        return ["the recipe lists no units"]

    # devices drawn in the placement
    area = cell.bbox().moved(origin_x, origin_y)
    drawn = [((x - origin_x, y - origin_y), polygon)
             for (x, y), polygon in layers.devices_in(area, array.get("detect", DETECT[0]))]
    messages = []

    # drawn devices against the recipe units
    owner = {}
    position = {}
    for unit in array["units"]:
        near = [(math.hypot(x - unit["x"], y - unit["y"]), index)
                for index, ((x, y), _) in enumerate(drawn)
                if index not in owner and abs(x - unit["x"]) <= grid and abs(y - unit["y"]) <= grid]
        if not near:
            messages.append(f"unit {unit['name']} (row {unit['row']}) has no device drawn at "
                            f"({unit['x'] * dbu:.3f}, {unit['y'] * dbu:.3f}) um")
            continue
        _, index = min(near)
        owner[index] = unit["name"]
        position[unit["name"]] = drawn[index][0]
    for index, ((x, y), _) in enumerate(drawn):
        if index not in owner:
            messages.append(f"device at ({x * dbu:.3f}, {y * dbu:.3f}) um is named by no recipe unit")

    found = [unit for unit in array["units"] if unit["name"] in position]
    messages += end_dummies(found, position)
    messages += centroid(found, position, grid, dbu)

    if not array["ring"]:
        return messages
    problem = tie_problem(array.get("tap"), array.get("ring_net"))
    if problem:
        messages.append(problem)
    if array.get("ring_box") is None:
        return messages + ["ring is set but the recipe gives no ring_box"]
    box = db.Box(*[round(value) for value in array["ring_box"]]).moved(origin_x, origin_y)
    hole, problem = ring_loop(layers, box)
    if problem:
        return messages + [problem]
    inside = db.Region(hole)
    outside = [owner.get(index, f"the device at ({x * dbu:.3f}, {y * dbu:.3f}) um")
               for index, ((x, y), polygon) in enumerate(drawn)
               if db.Region(polygon).inside(inside).is_empty()]
    if outside:
        messages.append(f"guard ring does not enclose {', '.join(outside)}")
    return messages


def placed(top, cell, x, y):
    """Whether cell sits unrotated and unscaled at (x, y) in top."""
    wanted = db.ICplxTrans(db.Vector(x, y))
    if cell.cell_index() == top.cell_index():
        return (x, y) == (0, 0)
    instances = top.begin_instances_rec()
    instances.targets = [cell.cell_index()]
    while not instances.at_end():
        if instances.inst_cell().cell_index() == cell.cell_index() \
                and instances.trans() * instances.inst_trans() == wanted:
            return True
        instances.next()
    return False


def end_dummies(units, position):
    messages = []
    rows = {}
    for unit in units:
        rows.setdefault(unit["row"], []).append(unit)
    for row in sorted(rows):
        line = sorted(rows[row], key=lambda unit: position[unit["name"]][0])
        for side, unit in (("left", line[0]), ("right", line[-1])):
            if unit.get("group") is not None:
                messages.append(f"row {row} has no end dummy on the {side} "
                                f"({unit['name']} of {unit['net']} is outermost)")
    return messages


def centroid(units, position, grid, dbu):
    """The worst output group whose centroid is more than one grid step off centre."""
    matched = [unit for unit in units if unit.get("group") is not None]
    if not matched:
        return []
    centre_x = sum(position[unit["name"]][0] for unit in matched) / len(matched)
    centre_y = sum(position[unit["name"]][1] for unit in matched) / len(matched)

    groups = {}
    for unit in matched:
        groups.setdefault(unit["net"], []).append(position[unit["name"]])
    off = []
    for net, places in groups.items():
        dx = sum(x for x, _ in places) / len(places) - centre_x
        dy = sum(y for _, y in places) / len(places) - centre_y
        # a hair of slack so that exactly one grid step survives the float sums
        if abs(dx) > grid + 1e-6 or abs(dy) > grid + 1e-6:
            off.append((math.hypot(dx, dy), net, dx, dy))
    if not off:
        return []

    _, net, dx, dy = max(off, key=lambda entry: entry[0])
    others = f", {len(off) - 1} more group{'s' if len(off) > 2 else ''} off" if len(off) > 1 else ""
    return [f"output {net} centroid off centre by ({dx * dbu:+.3f}, {dy * dbu:+.3f}) um"
            f"{others}"]


def tie_problem(tap, net):
    """Why a ring of tap on net is not tied to the rail of its tap (vss or vdd), or None."""
    if tap not in TAPS:
        return f"ring tap {tap!r} is neither ptap nor ntap"
    if not isinstance(net, str) or not net:
        return "ring is set but the recipe gives no ring_net"
    if net != RAILS[tap]:
        return f"{tap} ring is tied to {net}, not to {RAILS[tap]}"
    return None


def ring_loop(layers, box):
    """The hole of the tap loop along box, or None and the reason it is not one closed loop."""
    area = db.Region(box)
    frame = area - db.Region(box.enlarged(-1, -1))
    pieces = list((layers.taps & area).merged().interacting(frame).each())
    if not pieces:
        return None, "guard ring is not closed (no tap diffusion under Metal1 along its box)"
    if len(pieces) > 1:
        return None, f"guard ring is not closed (the tap loop is broken into {len(pieces)} pieces)"
    loop = pieces[0]
    if loop.holes() == 0:
        return None, "guard ring is not closed (the tap loop is open)"
    if loop.holes() > 1:
        return None, f"guard ring is not closed (the tap loop has {loop.holes()} holes, not one)"
    return db.Polygon(list(loop.each_point_hole(0))), None
