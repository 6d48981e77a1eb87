# ------------------------------------------------------------------------------
# devices.py  PCell placement, vias and taps on SG13G2
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass

import klayout.db as db

from vouko import pdk

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# a name that SPICE, netgen and a GDS all take as written, as every cell of the kit has
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class LayoutError(ValueError):
    pass


def cell_name(name):
    """name, once it is fit to be a subcircuit and a GDS cell."""
    if not isinstance(name, str) or not CELL_NAME.fullmatch(name):
        raise LayoutError(f"cell name {name!r} must be a letter or _ followed by letters, digits or _")
    return name


def um(value_dbu, dbu=0.001):
    """Format database units as a SPICE length ('2u')."""
    text = f"{value_dbu * dbu:.4f}".rstrip("0").rstrip(".")
    return text + "u"


# ------------------------------------------------------------------------------
# Drawing context
# ------------------------------------------------------------------------------

class Canvas:
    """A layout, its kit data and one cell being drawn."""

    def __init__(self, name, layout=None):
        pdk.load_library()
        self.tech = pdk.tech()
        self.layout = layout or db.Layout()
        self.layout.dbu = self.tech.dbu
        self.cell = self.layout.create_cell(name)
        self._layers = {}

    def index(self, name):
        if name not in self._layers:
            number, datatype = self.tech.layer(name)
            self._layers[name] = self.layout.layer(number, datatype, name)
        return self._layers[name]

    def rect(self, layer, left, bottom, right, top):
        box = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        if box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"empty {layer} box {box}")
        self.cell.shapes(self.index(layer)).insert(box)
        return box

    def label(self, metal, box, text):
        """A port: pin shape and text on the metal's pin and text layers."""
        self.cell.shapes(self.index(f"{metal}.pin")).insert(box)
        self.cell.shapes(self.index(f"{metal}.text")).insert(db.Text(text, db.Trans(box.center())))

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(x, y))))

    def r(self, name):
        return self.tech.rule(name)

    def reach(self, rule, half):
        """Half length of a pad of half width half that meets the minimum area rule."""
        grid = self.tech.grid
        return -(-self.tech.area(rule) // (4 * half * grid)) * grid


# ------------------------------------------------------------------------------
# MOS device
# ------------------------------------------------------------------------------

@dataclass
class Mos:
    """One SG13_dev MOS PCell variant and where its terminals lie."""

    kind: str
    w: int
    l: int
    ng: int
    cell: db.Cell
    activ: db.Box
    gates: list
    strips: list

    @property
    def model(self):
        return MODELS[self.kind]

    def params(self, dbu):
        return {"w": um(self.w, dbu), "l": um(self.l, dbu), "ng": str(self.ng), "m": "1"}


def mos(canvas, kind, w, l, ng=1):
    """Create the PCell variant of an nmos or pmos of total width w and length l."""
    if kind not in MODELS:
        raise LayoutError(f"unknown device kind {kind}; use nmos or pmos")
    dbu = canvas.layout.dbu
    params = {"w": um(w, dbu), "l": um(l, dbu), "ng": str(ng)}
    variant = canvas.layout.create_cell(kind, pdk.LIBRARY, params)
    if variant is None:
        raise LayoutError(f"the kit's {kind} PCell refused {params}")

    def boxes(name):
        found = []
        for shape in variant.begin_shapes_rec(canvas.index(name)):
            if shape.shape().is_box():
                found.append(shape.shape().box.transformed(shape.trans()))
        return found

    activ = db.Box()
    for box in boxes("Activ.drawing"):
        activ += box
    gates = sorted({(b.left, b.bottom, b.right, b.top) for b in boxes("GatPoly.drawing")})
    strips = sorted({(b.left, b.bottom, b.right, b.top) for b in boxes("Metal1.drawing")
                     if b.bottom >= activ.bottom and b.top <= activ.top})
    if len(gates) != ng or len(strips) != ng + 1:
        raise LayoutError(f"{kind} PCell {params} drew {len(gates)} gates and {len(strips)} strips")
    return Mos(kind, w, l, ng, variant, activ,
               [db.Box(*g) for g in gates], [db.Box(*s) for s in strips])


# ------------------------------------------------------------------------------
# Vias and contacts
# ------------------------------------------------------------------------------

def via1(canvas, x, y, vertical=True):
    """Via1 centred at (x, y) with Metal1 and Metal2 pads; returns (m1 pad, m2 pad)."""
    size = canvas.r("V1_a")
    half = size // 2
    wide, narrow = canvas.r("V1_c1"), canvas.r("V1_c")
    wide2, narrow2 = canvas.r("Vn_c1"), canvas.r("Vn_c")
    canvas.rect("Via1.drawing", x - half, y - half, x + half, y + half)
    if vertical:
        m1 = canvas.rect("Metal1.drawing", x - half - narrow, y - half - wide, x + half + narrow, y + half + wide)
        m2 = canvas.rect("Metal2.drawing", x - half - narrow2, y - half - wide2, x + half + narrow2, y + half + wide2)
    else:
        m1 = canvas.rect("Metal1.drawing", x - half - wide, y - half - narrow, x + half + wide, y + half + narrow)
        m2 = canvas.rect("Metal2.drawing", x - half - wide2, y - half - narrow2, x + half + wide2, y + half + narrow2)
    return m1, m2


def via2(canvas, x, y):
    """Via2 centred at (x, y) with Metal2 and Metal3 pads enclosing it on every side."""
    via(canvas, 2, x, y)


def via(canvas, level, x, y):
    """Via2, Via3 or Via4 centred at (x, y) with square pads on the metals below and above."""
    if level not in (2, 3, 4):
        raise LayoutError(f"via level {level} is not one of 2, 3 and 4")
    half = canvas.r("Vn_a") // 2
    wide = canvas.r("Vn_c1")
    canvas.rect(f"Via{level}.drawing", x - half, y - half, x + half, y + half)
    for metal in (level, level + 1):
        canvas.rect(f"Metal{metal}.drawing", x - half - wide, y - half - wide, x + half + wide, y + half + wide)


def poly_contact(canvas, x, y):
    """Contact on GatPoly centred at (x, y) with its poly and Metal1 pads."""
    half = canvas.r("Cnt_a") // 2
    poly = canvas.r("Cnt_d")
    metal = canvas.r("M1_c1")
    canvas.rect("Cont.drawing", x - half, y - half, x + half, y + half)
    canvas.rect("GatPoly.drawing", x - half - poly, y - half - poly, x + half + poly, y + half + poly)
    return canvas.rect("Metal1.drawing", x - half - metal, y - half - metal, x + half + metal, y + half + metal)


def contact_line(canvas, start, stop, across, vertical=False):
    """Contacts spread evenly along [start, stop], centred on across, spacing at least Cnt_b1."""
    size = canvas.r("Cnt_a")
    pitch = size + canvas.r("Cnt_b1")
    count = max(1, (stop - start - size) // pitch + 1)
    span = (count - 1) * pitch + size
    grid = canvas.tech.grid
    first = start + ((stop - start - span) // 2) // grid * grid
    for index in range(count):
        along = first + index * pitch
        if vertical:
            canvas.rect("Cont.drawing", across - size // 2, along, across + size // 2, along + size)
        else:
            canvas.rect("Cont.drawing", along, across - size // 2, along + size, across + size // 2)
    return count


def tie_dummy(canvas, device, x0, y0, base, rail_top):
    """Gate, source and drain of a dummy all on the rail, from below the row."""
    r = canvas.r
    strips = device.strips
    canvas.rect("Metal1.drawing", x0 + strips[0].left, base + rail_top,
                x0 + strips[-1].right, y0 + strips[0].bottom)
    contact_y = y0 - r("Cnt_e") - r("Cnt_a") // 2
    for gate in device.gates:
        centre = x0 + (gate.left + gate.right) // 2
        pad = poly_contact(canvas, centre, contact_y)
        canvas.rect("GatPoly.drawing", x0 + gate.left, contact_y, x0 + gate.right, y0 + gate.bottom)
        canvas.rect("Metal1.drawing", pad.left, base + rail_top, pad.right, pad.top)


# ------------------------------------------------------------------------------
# Tap strip
# ------------------------------------------------------------------------------

def tap_strip(canvas, kind, left, bottom, right, top):
    """A ptap (substrate) or ntap (well) strip of Activ with contacts and Metal1."""
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"unknown tap kind {kind}; use ptap or ntap")
    canvas.rect("Activ.drawing", left, bottom, right, top)
    canvas.rect("Metal1.drawing", left, bottom, right, top)
    if kind == "ptap":
        grow = canvas.r("pSD_c1")
        canvas.rect("pSD.drawing", left - grow, bottom - grow, right + grow, top + grow)
    inset = canvas.r("Cnt_c")
    if right - left >= top - bottom:
        contact_line(canvas, left + inset, right - inset, (bottom + top) // 2)
    else:
        contact_line(canvas, bottom + inset, top - inset, (left + right) // 2, vertical=True)
