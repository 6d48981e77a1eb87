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


def _beside(canvas, capacitor):
    """Stack height above the capacitor's origin, and the TopMetal1 tab width."""
    r = canvas.r
    margin = capacitor.mim.bottom - capacitor.bottom.bottom
    level = capacitor.bottom.bottom + margin // 2
    level -= level % canvas.tech.grid
    return level, max(r("TM1_a"), r("TV1_a") + 2 * r("TV1_d"))


def beside_bottom(canvas, capacitor):
    """Lowest point that place_cmim_beside draws, above the capacitor's origin."""
    level, tab = _beside(canvas, capacitor)
    return min(capacitor.bottom.bottom, level - tab // 2)


def place_cmim_beside(canvas, capacitor, x, y, side):
    """Place the capacitor at (x, y) with both plates brought to via stacks at one height.

    The bottom plate takes its stack in the lower corner of its own Metal5
    margin away from side. The top plate runs out on TopMetal1 to a Metal5
    island beside the plate on side (-1 left, +1 right), where TopVia1 lands.
    This fits the smallest plate of the kit, where leads under the plate do not.
    Returns the stack centres (top plate, bottom plate) as points on Metal5."""
    if side not in (-1, 1):
        raise LayoutError(f"side {side!r} is neither -1 (left) nor 1 (right)")
    r = canvas.r
    grid = canvas.tech.grid
    shift = db.Vector(x, y)
    canvas.place(capacitor.cell, x, y)
    plate = capacitor.bottom.moved(shift)
    top = capacitor.top.moved(shift)
    margin = capacitor.mim.bottom - capacitor.bottom.bottom
    level, tab = _beside(canvas, capacitor)
    level += y

    corner = plate.left + margin // 2 if side > 0 else plate.right - margin // 2
    corner -= corner % grid

    island = r("TV1_a") + 2 * r("TV1_c")
    if side > 0:
        left = plate.right + r("Mn_f")
    else:
        left = plate.left - r("Mn_f") - island
    canvas.rect("Metal5.drawing", left, level - island // 2, left + island, level + island // 2)
    via_x = left + island // 2
    via_x -= via_x % grid
    half = r("TV1_a") // 2
    canvas.rect("TopVia1.drawing", via_x - half, level - half, via_x + half, level + half)

    # the PCell draws the top plate of a small capacitor narrower than TopMetal1's least width
    least = r("TM1_a")
    if top.width() < least or top.height() < least:
        grow_x, grow_y = max(0, least - top.width()), max(0, least - top.height())
        grow_x += grow_x % (2 * grid)
        grow_y += grow_y % (2 * grid)
        top = canvas.rect("TopMetal1.drawing", top.left - grow_x // 2, top.bottom - grow_y // 2,
                          top.right + grow_x // 2, top.top + grow_y // 2)

    # the tab climbs into the plate, whose inset from the MIM edge grows with its size
    reach = half + r("TV1_d")
    tab_top = max(level + tab // 2, top.bottom + least)
    if side > 0:
        canvas.rect("TopMetal1.drawing", top.right - least, level - tab // 2, via_x + reach, tab_top)
    else:
        canvas.rect("TopMetal1.drawing", via_x - reach, level - tab // 2, top.left + least, tab_top)
    return db.Point(via_x, level), db.Point(corner, level)
