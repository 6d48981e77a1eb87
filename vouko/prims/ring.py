# ------------------------------------------------------------------------------
# ring.py  closed ptap or ntap guard ring around a cell
# ------------------------------------------------------------------------------

import klayout.db as db

from vouko.prims.cell import Cell, Pin
from vouko.prims.devices import Canvas, LayoutError, cell_name, tap_strip

RAILS = {"ptap": "vss", "ntap": "vdd"}
TAPS  = tuple(RAILS)


def tie(tap, net):
    """Refuse a ring kind other than ptap or ntap, and a ring on any net but the rail of its tap."""
    if tap not in TAPS:
        raise LayoutError(f"unknown ring kind {tap!r}; use ptap or ntap")
    if net != RAILS[tap]:
        raise LayoutError(f"net {net!r}: the {tap} ring must be tied to {RAILS[tap]}")


def add_ring(canvas, core, tap, net, rails=()):
    """Draw a ring around core in canvas; the Metal1 rail boxes are run out to it."""
    tie(tap, net)
    r = canvas.r
    width = canvas.tech.size(f"{tap}1_minLW")
    gap = 2 * r("M1_e") + r("pSD_c1") + r("Act_b")
    inner = db.Box(core.left - gap, core.bottom - gap, core.right + gap, core.top + gap)
    outer = inner.enlarged(width, width)

    tap_strip(canvas, tap, outer.left, outer.bottom, outer.right, inner.bottom)
    tap_strip(canvas, tap, outer.left, inner.top, outer.right, outer.top)
    tap_strip(canvas, tap, outer.left, inner.bottom, inner.left, inner.top)
    tap_strip(canvas, tap, inner.right, inner.bottom, outer.right, inner.top)

    for box in rails:
        canvas.rect("Metal1.drawing", inner.left, box.bottom, box.left, box.top)
        canvas.rect("Metal1.drawing", box.right, box.bottom, inner.right, box.top)

    if tap == "ntap":
        grow = r("NW_e")
        canvas.rect("NWell.drawing", outer.left - grow, outer.bottom - grow,
                    outer.right + grow, outer.top + grow)
    return outer


def guard_ring(cell, net, tap=None):
    """A new cell holding cell and a closed ring tied to net, vss for ptap and vdd for ntap.

    Metal1 pins of net that reach the edge of cell are run out to the ring."""
    cell_name(cell.name)
    if cell.recipe.get("ring"):
        raise LayoutError(f"{cell.name} has a guard ring already, and a cell takes one ring")
    if net not in cell.ports:
        raise LayoutError(f"{cell.name} has no port {net}")
    if tap is None:
        kinds = {device.model for device in cell.devices}
        tap = "ntap" if kinds == {"sg13_lv_pmos"} else "ptap"

    # every refusal comes before the wrapper cell is made in the caller's layout
    tie(tap, net)
    canvas = Canvas(f"{cell.name}_ring", cell.layout)
    canvas.place(cell.cell, 0, 0)
    core = cell.cell.bbox()
    rails = [pin.box for pin in cell.pins
             if pin.net == net and pin.layer == "Metal1"
             and (pin.box.left == core.left or pin.box.right == core.right)]
    outer = add_ring(canvas, core, tap, net, rails)

    # the ring's own pin stands for every inner pin that is run out to it
    pins = []
    for pin in cell.pins:
        if pin.net == net and pin.box in rails:
            continue
        canvas.label(pin.layer, pin.box, pin.name)
        pins.append(pin)
    size = canvas.tech.size(f"{tap}1_minLW")
    box = db.Box(outer.left, outer.bottom, outer.left + size, outer.bottom + size)
    canvas.label("Metal1", box, net)
    pins.append(Pin(net, net, "Metal1", box))
    recipe = dict(cell.recipe, ring=True, inner=cell.name, tap=tap, ring_net=net)
    return Cell(canvas.layout, canvas.cell, list(cell.ports), list(cell.devices), pins, recipe)
