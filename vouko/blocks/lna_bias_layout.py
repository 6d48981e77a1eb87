# ------------------------------------------------------------------------------
# lna_bias_layout.py  layout of the bias generator
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from vouko import design as design_file
from vouko.blocks.lna_bias import NAME, NMOS_DRAINS, NMOS_GATE, PMOS_DRAINS, PMOS_GATE, PORTS
from vouko.prims.cell import Cell, Device, Pin
from vouko.prims.devices import Canvas, mos, poly_contact, via1
from vouko.prims.mirror import RAIL, TAP, Unit, mirror
from vouko.prims.passives import cmim, place_cmim, place_rppd, rppd
from vouko.prims.ring import add_ring
from vouko.route import Channel, column

ARRAY_ROWS = {"pmos": 2, "nmos": 2}
RAIL_WIDTH = 2000

# ------------------------------------------------------------------------------
# Connections of the single devices
# ------------------------------------------------------------------------------
# instance, entry of [bias.device], drain, gate, source

PMOS_LINES = {
    "core_p": (("MAT",   "amp_tail",    "t",      "pb",   "vdd"),
               ("MAA",   "amp_input",   "a",      "y",    "t"),
               ("MAB",   "amp_input",   "g",      "i1",   "t"),
               ("MSP",   "start_pull",  "su",     "vss",  "vdd")),
    "mode_p": (("MI1P",  "inv_p",       "mb",     "mode", "vdd"),
               ("MI2P",  "inv_p",       "md",     "mb",   "vdd"),
               ("MG3P",  "gate_i3_p",   "x3a",    "md",   "i3"),
               ("MG3CP", "gate_i3c_p",  "x3s",    "md",   "i3"),
               ("MG5P",  "gate_i5_p",   "x5",     "mb",   "y5")),
}

NMOS_LINES = {
    "core_n": (("M1",    "m1",          "nb",     "nb",   "vss"),
               ("M2",    "m2",          "pb",     "nb",   "s2"),
               ("MSS",   "start_sense", "su",     "nb",   "vss"),
               ("MSK",   "start_kick",  "vstart", "su",   "nb"),
               ("MLA",   "amp_load",    "a",      "a",    "vss"),
               ("MLB",   "amp_load",    "g",      "a",    "vss")),
    "mode_n": (("MI1N",  "inv_n",       "mb",     "mode", "vss"),
               ("MI2N",  "inv_n",       "md",     "mb",   "vss"),
               ("MG3N",  "gate_i3_n",   "x3a",    "mb",   "i3"),
               ("MG3CN", "gate_i3c_n",  "x3s",    "mb",   "i3"),
               ("MG5N",  "gate_i5_n",   "x5",     "md",   "y5")),
}

# instance, entry of [bias.resistor], plus, minus
RESISTORS = (("RS",     "source", "s2",  "sref"),
             ("RREF",   "ref",    "d4",  "pb"),
             ("RSHIFT", "shift",  "x3a", "i3"),
             ("RI5",    "i5",     "y5",  "i5"))

# instance, entry of [bias.capacitor], top plate, bottom plate
CAPACITOR = ("CC", "comp", "g", "y")

# rings that feed a rail net into the channel, and the side of the ring that faces it
RING_TIES = (("core_n", "vss", "top"),
             ("mode_p", "vdd", "top"),
             ("pmos",   "vdd", "bottom"))

# trunk widths of the supplies in the channel
WIDE = {"vdd": 1000, "vss": 1000}


@dataclass
class Group:
    """A placed part of the block, in its own coordinates."""

    name: str
    cell: db.Cell
    box: db.Box
    ring: db.Box = None
    tap: str = None
    net: str = None
    terminals: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    blocked: list = field(default_factory=list)
    recipe: dict = None


def nm(value_um):
    return round(value_um * 1000)


# ------------------------------------------------------------------------------
# Matched arrays
# ------------------------------------------------------------------------------

def _array(top, kind, unit, counts, drains, gate):
    groups = list(counts)
    drawn = mirror([counts[group] for group in groups], Unit(unit.w, unit.l, unit.ng),
                   pattern="centroid", dummies=1, ring=True, kind=kind, rows=ARRAY_ROWS[kind],
                   name=f"{NAME}_{kind}", gate=gate, drains=[drains[group] for group in groups])
    cell = top.layout.create_cell(drawn.name)
    cell.copy_tree(drawn.cell)

    # each pin runs out on Metal2 past the Metal3 joins of the rows to its own column
    half, pitch = column(top)
    box = cell.bbox()
    pins = [pin for pin in drawn.pins if pin.layer == "Metal2"]
    low = box.right + top.r("Mn_b") + half
    high = low + len(pins) * pitch
    terminals = [(pin.net, "Metal2", pin.box.center().y, low, high, pin.box.right) for pin in pins]
    blocked = [shape.shape().box.transformed(shape.trans())
               for shape in cell.begin_shapes_rec(top.index("Metal3.drawing")) if shape.shape().is_box()]

    prefix = kind[0].upper()
    devices = [Device(prefix + device.name, device.model, device.terminals, device.params)
               for device in drawn.devices]
    return Group(kind, cell, db.Box(box.left, box.bottom, high + half, box.top),
                 db.Box(*drawn.recipe["ring_box"]), drawn.recipe["tap"], drawn.recipe["ring_net"],
                 terminals, devices, blocked, drawn.recipe)


# ------------------------------------------------------------------------------
# Single devices in a ring
# ------------------------------------------------------------------------------

def _line(top, name, kind, parts, bias):
    """Devices side by side in one ring, each with a source bus below, a gate bus
    on Metal2 above and a drain bus on top, all as wide as the device's columns need."""
    canvas = Canvas(f"{NAME}_{name}", top.layout)
    r, dbu, grid = canvas.r, canvas.layout.dbu, canvas.tech.grid
    rail = RAIL[kind]
    half, pitch = column(canvas)
    pad_reach = canvas.reach("M1_d", half)
    stack_reach = canvas.reach("Mn_d", half)
    source_top = -(r("Gat_c") + r("M1_b"))
    source_y = source_top - half

    cursor = 0
    terminals, devices, ties, implant = [], [], [], db.Box()
    for instance, key, drain, gate, source in parts:
        spec = bias.device[key]
        device = mos(canvas, spec.type, nm(spec.w), nm(spec.l), spec.ng)
        diode = gate == drain
        nets = [(drain, "drain")]
        nets += [] if diode else [(gate, "gate")]
        nets += [] if source == rail else [(source, "source")]

        activ = device.activ
        # an even width keeps the centred Activ on the grid
        width = max(activ.width(), len(nets) * pitch + 2 * half)
        width += width % (2 * grid)
        left = cursor + (width - activ.width()) // 2
        x0, y0 = left - activ.left, -activ.bottom
        canvas.place(device.cell, x0, y0)
        if kind == "pmos":
            implant += device.cell.bbox_per_layer(canvas.index("pSD.drawing")).moved(db.Vector(x0, y0))

        height = activ.height()
        contact_y = height + r("M1_b") + half
        drain_y = contact_y + half + r("Mn_b") + stack_reach
        right = cursor + width

        # source bus
        for strip in device.strips[0::2]:
            canvas.rect("Metal1.drawing", x0 + strip.left, source_top, x0 + strip.right, y0 + strip.bottom)
        canvas.rect("Metal1.drawing", cursor, source_y - half, right, source_top)

        # gate strap, contacts and bus
        pads = [x0 + (strip.left + strip.right) // 2 for strip in device.strips[0::2]]
        for pad_x in pads:
            poly_contact(canvas, pad_x, contact_y)
            via1(canvas, pad_x, contact_y)
            canvas.rect("Metal1.drawing", pad_x - pad_reach, contact_y - half,
                        pad_x + pad_reach, contact_y + half)
        strap = r("Cnt_a") // 2 + r("Cnt_d")
        canvas.rect("GatPoly.drawing", pads[0] - strap, height + r("Gat_d") + r("Cnt_d"),
                    max(pads[-1] + strap, x0 + max(g.right for g in device.gates)), contact_y + strap)
        canvas.rect("Metal2.drawing", cursor, contact_y - half, right, contact_y + half)

        # drain bus
        for strip in device.strips[1::2]:
            canvas.rect("Metal1.drawing", x0 + strip.left, y0 + strip.top, x0 + strip.right, drain_y)
        canvas.rect("Metal1.drawing", cursor, drain_y - half, right, drain_y + half)
        if diode:
            canvas.rect("Metal1.drawing", pads[0] - pad_reach, contact_y, pads[0] + pad_reach, drain_y)

        levels = {"drain": ("Metal1", drain_y), "gate": ("Metal2", contact_y), "source": ("Metal1", source_y)}
        for net, role in nets:
            layer, y = levels[role]
            terminals.append((net, layer, y, cursor + half, right - half, None))
        if source == rail:
            ties.append((cursor, right, source_y - half))
        devices.append(Device(instance, device.model, (drain, gate, source, rail), device.params(dbu)))
        cursor = right + pitch

    # one pSD over the line, because the PCells' own boxes sit closer than pSD.b
    if not implant.empty():
        canvas.rect("pSD.drawing", implant.left, implant.bottom, implant.right, implant.top)

    outer = add_ring(canvas, canvas.cell.bbox(), TAP[kind], rail)
    for left, right, bottom in ties:
        canvas.rect("Metal1.drawing", left, outer.bottom, right, bottom)
    return Group(name, canvas.cell, canvas.cell.bbox(), outer, TAP[kind], rail, terminals, devices)


# ------------------------------------------------------------------------------
# Resistors and capacitor
# ------------------------------------------------------------------------------

def _resistors(top, bias):
    """The rppd bars side by side in a ptap ring, each end with a lead wide enough for two columns."""
    canvas = Canvas(f"{NAME}_res", top.layout)
    dbu = canvas.layout.dbu
    half, pitch = column(canvas)
    lead = 2 * pitch + 2 * half
    step = -(-(lead + canvas.r("M1_b")) // pitch) * pitch

    terminals, devices = [], []
    for index, (instance, key, plus, minus) in enumerate(RESISTORS):
        bar = bias.resistor[key]
        resistor = rppd(canvas, nm(bar.w), nm(bar.l))
        ends = place_rppd(canvas, resistor, index * step, 0, lead)
        for net, box in zip((plus, minus), ends):
            terminals.append((net, "Metal1", box.center().y, box.left + half, box.right - half, None))
        devices.append(Device(instance, resistor.model, (plus, minus, "vss"), resistor.params(dbu)))

    outer = add_ring(canvas, canvas.cell.bbox(), "ptap", "vss")
    return Group("res", canvas.cell, canvas.cell.bbox(), outer, "ptap", "vss", terminals, devices)


def _capacitor(top, bias):
    canvas = Canvas(f"{NAME}_cap", top.layout)
    half, _ = column(canvas)
    instance, key, plus, minus = CAPACITOR
    plate = bias.capacitor[key]
    capacitor = cmim(canvas, nm(plate.w), nm(plate.l))
    leads = place_cmim(canvas, capacitor, 0, 0)
    terminals = [(net, "Metal5", lead.center().y, lead.left + half, lead.right - half, None)
                 for net, lead in zip((plus, minus), leads)]
    devices = [Device(instance, capacitor.model, (plus, minus), capacitor.params(canvas.layout.dbu))]
    return Group("cap", canvas.cell, canvas.cell.bbox(), terminals=terminals, devices=devices)


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def build(bias=None):
    """Draw lna_bias; returns its Cell, whose recipe holds the arrays and the rings."""
    bias = design_file.load() if bias is None else bias
    canvas = Canvas(NAME)
    half, pitch = column(canvas)
    gap = pitch
    clearance = pitch

    pmos = _array(canvas, "pmos", bias.pmos_unit, bias.pmos, PMOS_DRAINS, PMOS_GATE)
    nmos = _array(canvas, "nmos", bias.nmos_unit, bias.nmos, NMOS_DRAINS, NMOS_GATE)
    lines = {name: _line(canvas, name, "pmos", parts, bias) for name, parts in PMOS_LINES.items()}
    lines |= {name: _line(canvas, name, "nmos", parts, bias) for name, parts in NMOS_LINES.items()}
    resistors = _resistors(canvas, bias)
    capacitor = _capacitor(canvas, bias)

    groups = {group.name: group for group in [pmos, nmos, resistors, capacitor, *lines.values()]}
    strip = canvas.tech.size("ptap1_minLW")
    for name, net, edge in RING_TIES:
        ring = groups[name].ring
        y = ring.top - strip // 2 if edge == "top" else ring.bottom + strip // 2
        groups[name].terminals.append((net, "Metal1", y, ring.left + strip, ring.right - strip, None))

    # bottom row, every ptap ring standing on the vss rail at y = 0 and every ntap ring clear of it
    bottom_row = [groups[name] for name in ("nmos", "core_n", "mode_n", "res", "mode_p")]
    where = {}
    x = 0
    for group in bottom_row:
        y = -group.ring.bottom if group.tap == "ptap" else gap - group.box.bottom
        where[group.name] = (x - group.box.left, y)
        x += group.box.width() + gap

    # top row, hanging from the vdd rail at y = 0 until the channel is known
    core = lines["core_p"]
    top_row = [core, capacitor, pmos]
    where["core_p"] = (-core.box.left, -core.ring.top)
    under = where["core_p"][1] + core.box.bottom - gap
    where["cap"] = (-capacitor.box.left, under - capacitor.box.top)
    stack = max(core.box.width(), capacitor.box.width())
    where["pmos"] = (stack + gap - pmos.box.left, -pmos.ring.top)
    depth = -min(where[group.name][1] + group.box.bottom for group in top_row)

    # channel
    channel = Channel(canvas, left=0, widths=WIDE)
    floor = max(where[group.name][1] + group.box.top for group in bottom_row) + clearance
    for rows, side in ((bottom_row, "below"), (top_row, "above")):
        for group in rows:
            dx, dy = where[group.name]
            if side == "above":
                dy += depth + clearance
            for net, layer, y, low, high, stub in group.terminals:
                channel.add(net, layer, y + dy, low + dx, high + dx, side,
                            None if stub is None else stub + dx)
    for net in PORTS[2:]:
        channel.port(net)
    height = channel.route()
    ceiling = floor + height + clearance + depth
    for group in top_row:
        dx, dy = where[group.name]
        where[group.name] = (dx, dy + ceiling)
    for group in (pmos, nmos):
        for box in group.blocked:
            channel.block(box.moved(db.Vector(*where[group.name])))
    pins = channel.draw(floor)

    # parts and rails
    for group in bottom_row + top_row:
        canvas.place(group.cell, *where[group.name])
    for row in (bottom_row, top_row):
        wells = [group for group in row if group.tap == "ntap"]
        for left, right in zip(wells, wells[1:]):
            # NWell across a narrow gap, so the wells of neighbouring ntap rings merge (NW.b)
            grow = canvas.r("NW_e")
            first = left.ring.moved(db.Vector(*where[left.name])).enlarged(grow, grow)
            second = right.ring.moved(db.Vector(*where[right.name])).enlarged(grow, grow)
            if second.left - first.right < canvas.r("NW_b"):
                canvas.rect("NWell.drawing", first.right, max(first.bottom, second.bottom),
                            second.left, min(first.top, second.top))
    right = max(where[group.name][0] + group.box.right for group in bottom_row + top_row)
    rails = {"vss": canvas.rect("Metal1.drawing", 0, -RAIL_WIDTH, right, 0),
             "vdd": canvas.rect("Metal1.drawing", 0, ceiling, right, ceiling + RAIL_WIDTH)}

    # ports
    ports = []
    for net in PORTS:
        if net in rails:
            rail = rails[net]
            box = db.Box(rail.left, rail.bottom, rail.left + rail.height(), rail.top)
            layer = "Metal1"
        else:
            box, layer = pins[net], "Metal2"
        canvas.label(layer, box, net)
        ports.append(Pin(net, net, layer, box))

    arrays = []
    for group in (pmos, nmos):
        dx, dy = where[group.name]
        arrays.append({"name": group.name, "cell": group.cell.name, "origin": [dx, dy], **group.recipe})
    rings = []
    for group in bottom_row + top_row:
        if group.ring is not None and group not in (pmos, nmos):
            box = group.ring.moved(db.Vector(*where[group.name]))
            rings.append({"name": group.name, "tap": group.tap, "net": group.net,
                          "box": [box.left, box.bottom, box.right, box.top]})
    recipe = {"cell": NAME, "arrays": arrays, "rings": rings}

    devices = [device for group in bottom_row + top_row for device in group.devices]
    return Cell(canvas.layout, canvas.cell, list(PORTS), devices, ports, recipe)


def write(gds_path, bias=None):
    """Write the GDS, the schematic beside it and the recipe; returns (cell, gds, spice, recipe)."""
    from vouko.blocks import lna_bias

    cell = build(bias)
    gds, recipe = cell.write_layout(gds_path)
    spice = lna_bias.write(gds.with_suffix(".spice"), bias)
    return cell, gds, spice, recipe
