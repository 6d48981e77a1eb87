# ------------------------------------------------------------------------------
# cell.py  primitive result: layout, netlist and pins
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db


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

    def write(self, gds_path):
        """Write the GDS and the netlist beside it (same stem, .spice)."""
        from pathlib import Path

        gds = Path(gds_path)
        gds.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(gds), options)
        spice = gds.with_suffix(".spice")
        header = f"* {self.name}, written by vouko from the device list\n"
        spice.write_text(header + self.netlist)
        return gds, spice
