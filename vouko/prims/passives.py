# ------------------------------------------------------------------------------
# passives.py  rppd resistors and cap_cmim capacitors on SG13G2
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from vouko import pdk
from vouko.prims.devices import LayoutError, um


@dataclass
class Resistor:
    """One straight rppd bar; its ends are the Metal1 pads at the bottom and the top."""

    w: int
    l: int
    cell: db.Cell
    ends: tuple

    model = "rppd"

    def params(self, dbu):
        return {"w": um(self.w, dbu), "l": um(self.l, dbu), "b": "0", "m": "1"}


@dataclass
class Capacitor:
    """One cap_cmim; the top plate is TopMetal1 and the bottom plate Metal5."""

    w: int
    l: int
    cell: db.Cell
    mim: db.Box
    bottom: db.Box
    top: db.Box

    model = "cap_cmim"

    def params(self, dbu):
        return {"w": um(self.w, dbu), "l": um(self.l, dbu), "m": "1"}


def _boxes(canvas, cell, layer):
    found = []
    for shape in cell.begin_shapes_rec(canvas.index(layer)):
        if shape.shape().is_box():
            found.append(shape.shape().box.transformed(shape.trans()))
    return found


# ------------------------------------------------------------------------------
# rppd
# ------------------------------------------------------------------------------

def rppd(canvas, w, l):
    """The PCell variant of a straight rppd bar of width w and length l, without a bend."""
    dbu = canvas.layout.dbu
    params = {"w": um(w, dbu), "l": um(l, dbu), "b": 0}
    variant = canvas.layout.create_cell("rppd", pdk.LIBRARY, params)
    if variant is None:
        raise LayoutError(f"the kit's rppd PCell refused {params}")
    body = db.Box()
    for box in _boxes(canvas, variant, "PolyRes.drawing"):
        body += box
    pads = sorted((box for box in _boxes(canvas, variant, "Metal1.drawing")
                   if box.top <= body.bottom or box.bottom >= body.top), key=lambda box: box.bottom)
    if len(pads) != 2:
        raise LayoutError(f"rppd PCell {params} drew {len(pads)} end pads")
    return Resistor(w, l, variant, tuple(pads))


def place_rppd(canvas, resistor, x, y, lead):
    """Place the bar with its body's lower left corner at (x, y). Each end pad runs out
    to the right into a Metal1 lead of the given length. Returns (bottom lead, top lead)."""
    pad_left = min(pad.left for pad in resistor.ends)
    origin = db.Vector(x, y)
    canvas.place(resistor.cell, x, y)
    leads = []
    for pad in resistor.ends:
        box = pad.moved(origin)
        leads.append(canvas.rect("Metal1.drawing", box.left, box.bottom, x + pad_left + lead, box.top))
    return tuple(leads)


# ------------------------------------------------------------------------------
# cap_cmim
# ------------------------------------------------------------------------------

def cmim(canvas, w, l):
    """The PCell variant of a cap_cmim of plate width w and length l."""
    dbu = canvas.layout.dbu
    params = {"w": um(w, dbu), "l": um(l, dbu)}
    variant = canvas.layout.create_cell("cmim", pdk.LIBRARY, params)
    if variant is None:
        raise LayoutError(f"the kit's cmim PCell refused {params}")

    def merged(layer):
        box = db.Box()
        for part in _boxes(canvas, variant, layer):
            box += part
        if box.empty():
            raise LayoutError(f"cmim PCell {params} drew no {layer}")
        return box

    return Capacitor(w, l, variant, merged("MIM.drawing"), merged("Metal5.drawing"),
                     merged("TopMetal1.drawing"))


def place_cmim(canvas, capacitor, x, y):
    """Place the capacitor at (x, y) and bring both plates out below it on Metal5.

    The bottom plate grows a Metal5 lead under its left half. The top plate runs
    down on TopMetal1 past the bottom plate and lands through TopVia1 on a Metal5
    island under the right half, which keeps the wide-metal space (M5.f) from the
    plate. Returns (top lead, bottom lead); a via stack may stand anywhere on either."""
    r = canvas.r
    shift = db.Vector(x, y)
    canvas.place(capacitor.cell, x, y)
    plate = capacitor.bottom.moved(shift)
    top = capacitor.top.moved(shift)

    space = r("Mn_b")
    via_size, via_metal, via_top = r("TV1_a"), r("TV1_c"), r("TV1_d")
    island_top = plate.bottom - r("Mn_f")
    island_bottom = island_top - via_size - 2 * via_metal
    middle = (plate.left + plate.right) // 2
    grid = canvas.tech.grid
    middle -= middle % grid

    canvas.rect("Metal5.drawing", plate.left, island_bottom, middle, plate.bottom)
    bottom_lead = db.Box(plate.left, island_bottom, middle, island_top)

    tab_width = max(r("TM1_a"), via_size + 2 * via_top)
    tab_left = top.right - tab_width
    via_x = top.right - tab_width // 2
    via_x -= via_x % grid
    via_y = (island_bottom + island_top) // 2
    via_y -= via_y % grid
    via_half = via_size // 2
    canvas.rect("TopVia1.drawing", via_x - via_half, via_y - via_half, via_x + via_half, via_y + via_half)
    canvas.rect("TopMetal1.drawing", tab_left, via_y - via_half - via_top, top.right, top.bottom + tab_width)
    island = canvas.rect("Metal5.drawing", middle + space, island_bottom, plate.right, island_top)
    top_lead = db.Box(island.left, island.bottom, tab_left - space, island.top)
    return top_lead, bottom_lead
