# ------------------------------------------------------------------------------
# cell.py  primitive result: layout, netlist and pins
# ------------------------------------------------------------------------------

import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from vouko import pdk

RECIPE_SUFFIX = ".recipe.json"
PINS_SUFFIX   = ".pins.csv"


def recipe_path(gds_path):
    """The recipe file written beside a GDS (bias_mirror.recipe.json)."""
    gds = Path(gds_path)
    return gds.with_name(gds.stem + RECIPE_SUFFIX)


def pins_path(gds_path):
    """The pin table written beside a GDS (bias_mirror.pins.csv)."""
    gds = Path(gds_path)
    return gds.with_name(gds.stem + PINS_SUFFIX)


@dataclass(frozen=True)
class Pin:
    name: str
    net: str
    layer: str
    box: db.Box

    def describe(self, dbu):
        b = self.box
        return (f"{self.name:<8} {self.net:<8} {self.layer:<8} "
                f"({b.left * dbu:.3f}, {b.bottom * dbu:.3f}) ({b.right * dbu:.3f}, {b.top * dbu:.3f})")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: tuple
    params: dict

    def line(self):
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"X{self.name} {' '.join(self.terminals)} {self.model} {values}"


@dataclass
class Cell:
    layout: db.Layout
    cell: db.Cell
    ports: list
    devices: list
    pins: list
    recipe: dict = field(default_factory=dict)

    @property
    def name(self):
        return self.cell.name

    @property
    def netlist(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def size_um(self):
        box = self.cell.bbox()
        return box.width() * self.layout.dbu, box.height() * self.layout.dbu

    def region(self, layer):
        """Merged shapes of one kit layer (Metal2.drawing) through the whole hierarchy."""
        number, datatype = pdk.tech().layer(layer)
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def array(self, name=None, origin=(0, 0)):
        """The recipe entry of this cell as a matched array placed unrotated at origin."""
        recipe = dict(self.recipe)
        inner = recipe.pop("inner", None)
        entry = {"name": name or self.name, "cell": inner or self.name,
                 "origin": [int(origin[0]), int(origin[1])]}
        entry.update(recipe)
        if inner and recipe.get("ring") and recipe.get("ring_box") is None:
            # guard_ring draws only its tap strips on Activ in the wrapper, so
            # their extent is the outer box of the ring
            number, datatype = pdk.tech().layer("Activ.drawing")
            index = self.layout.find_layer(number, datatype)
            if index is not None and not self.cell.shapes(index).is_empty():
                box = db.Region(self.cell.shapes(index)).bbox()
                entry["ring_box"] = [box.left, box.bottom, box.right, box.top]
        return entry

    def recipe_file(self):
        """The placement recipe that vouko.check reads beside the GDS."""
        if "arrays" in self.recipe:
            arrays, rings = self.recipe["arrays"], self.recipe.get("rings", [])
        elif "units" in self.recipe:
            arrays, rings = [self.array()], []
        else:
            arrays, rings = [], []
        return {"cell": self.name, "arrays": list(arrays), "rings": list(rings)}

    def pin_table(self):
        """The pin list as CSV, boxes in micrometres."""
        dbu = self.layout.dbu
        lines = ["pin,net,layer,left_um,bottom_um,right_um,top_um"]
        for pin in self.pins:
            b = pin.box
            lines.append(f"{pin.name},{pin.net},{pin.layer},{b.left * dbu:.3f},{b.bottom * dbu:.3f},"
                         f"{b.right * dbu:.3f},{b.top * dbu:.3f}")
        return "\n".join(lines) + "\n"

    def write_layout(self, gds_path):
        """Write the GDS, the recipe (.recipe.json) and the pin table (.pins.csv) beside it.

        Returns the GDS and recipe paths; pins_path gives the third."""
        gds = Path(gds_path)
        gds.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(gds), options)
        recipe = recipe_path(gds)
        recipe.write_text(json.dumps(self.recipe_file(), indent=1, default=_plain) + "\n")
        pins_path(gds).write_text(self.pin_table())
        return gds, recipe

    def write(self, gds_path):
        """Write the GDS, the recipe and the netlist from the device list (.spice).

        Returns the GDS and netlist paths; recipe_path gives the third."""
        gds, _ = self.write_layout(gds_path)
        spice = gds.with_suffix(".spice")
        header = f"* {self.name}, written by vouko from the device list\n"
        spice.write_text(header + self.netlist)
        return gds, spice


def _plain(value):
    if isinstance(value, db.Box):
        return [value.left, value.bottom, value.right, value.top]
    if isinstance(value, (db.Point, db.Vector)):
        return [value.x, value.y]
    raise TypeError(f"recipe value {value!r} cannot be written to JSON")
