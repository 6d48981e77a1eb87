# ------------------------------------------------------------------------------
# mirror.py  current mirror of unit devices with dummies
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from vouko import pdk
from vouko.prims import patterns
from vouko.prims.cell import Cell, Device, Pin
from vouko.prims.devices import (Canvas, LayoutError, cell_name, mos, poly_contact, tap_strip, tie_dummy,
                                 via1, via2)
from vouko.prims.ring import add_ring

RAIL = {"nmos": "vss", "pmos": "vdd"}
TAP = {"nmos": "ptap", "pmos": "ntap"}


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    """One unit device: W and L in micrometres (2 or '2u'), NG fingers."""

    w: float
    l: float
    ng: int = 1

    def __post_init__(self):
        for key in ("w", "l"):
            object.__setattr__(self, key, _length(key, getattr(self, key)))
        object.__setattr__(self, "ng", whole("unit ng", self.ng, 1))


@dataclass(frozen=True)
class Drawn:
    """A unit in database units, as drawn."""

    w: int
    l: int
    ng: int


def _length(key, value):
    return pdk.length(f"unit {key}", value, 2, LayoutError)


def whole(name, value, least):
    return pdk.whole(name, value, least, LayoutError)


def parse_ratio(ratio):
    """Unit counts from '1:2:2:4' or a sequence of whole numbers."""
    parts = ratio.split(":") if isinstance(ratio, str) else ratio
    try:
        parts = list(parts)
    except TypeError:
        raise LayoutError(f"ratio {ratio!r} is neither '1:2:2:4' nor a list of unit counts") from None
    counts = []
    for part in parts:
        text = str(part).strip()
        if isinstance(part, (bool, float)) or not text.isdigit():
            raise LayoutError(f"ratio {ratio!r}: {part!r} is not a whole number of units")
        if int(text) == 0:
            raise LayoutError(f"ratio {ratio!r}: a unit count of zero draws nothing")
        counts.append(int(text))
    if len(counts) < 2:
        raise LayoutError(f"ratio {ratio!r}: give the reference and at least one output, as 1:4")
    return counts


def drawn_unit(unit, kind):
    """The unit in database units, on the kit's grid and within its range for kind."""
    if not isinstance(unit, Unit):
        raise LayoutError(f"unit {unit!r} is not a prims.Unit; use Unit(w=2, l=1) in micrometres")
    tech = pdk.tech()
    sizes = {}
    for key in ("w", "l"):
        value = getattr(unit, key)
        size = value / tech.dbu
        low = tech.size(f"{kind}_min{key.upper()}")
        high = tech.size(f"{kind}_max{key.upper()}")
        if size < low - 1e-6 or size > high + 1e-6:
            hint = "; give micrometres (2 or '2u')" if value < 1e-3 else ""
            raise LayoutError(f"unit {key}={value:g} um is outside the kit's {kind} range "
                              f"{low * tech.dbu:g} to {high * tech.dbu:g} um{hint}")
        if abs(size - round(size)) > 1e-6 or round(size) % tech.grid:
            raise LayoutError(f"unit {key}={value:g} um is off the kit's {tech.grid * tech.dbu:g} um grid")
        sizes[key] = round(size)
    if sizes["w"] // unit.ng < tech.size(f"{kind}_minW"):
        raise LayoutError(f"unit w={unit.w:g} um over ng={unit.ng} fingers is under the kit's "
                          f"minimum finger width")
    return Drawn(sizes["w"], sizes["l"], unit.ng)


def port_names(groups):
    return ["ref"] + [f"out{index}" for index in range(1, groups)]


# ------------------------------------------------------------------------------
# Mirror
# ------------------------------------------------------------------------------

def mirror(ratio, unit, pattern="centroid", dummies=1, ring=False, kind="nmos", rows=1,
           name="mirror", gate=None, drains=None):
    """Draw a mirror of unit devices on one gate net.

    Without gate, the first ratio entry is the diode-connected reference and
    its drain net is the gate. With gate, no group is diode-connected and the
    gate is a port of its own. drains names the drain net of every group."""
    cell_name(name)
    counts = parse_ratio(ratio)
    if kind not in RAIL:
        raise LayoutError(f"unknown kind {kind!r}; use nmos or pmos")
    if pattern not in patterns.PATTERNS:
        raise LayoutError(f"unknown pattern {pattern!r}; use {' or '.join(patterns.PATTERNS)}")
    unit = drawn_unit(unit, kind)
    dummies = whole("dummy count", dummies, 0)
    rows = whole("row count", rows, 1)
    nets = list(drains) if drains is not None else port_names(len(counts))
    rail = RAIL[kind]
    if len(nets) != len(counts):
        raise LayoutError(f"{len(nets)} drain nets given for {len(counts)} groups")
    if len(set(nets)) != len(nets) or rail in nets or gate in nets:
        raise LayoutError(f"drain nets {nets} must differ from each other, the rail and the gate")
    grid = patterns.place(counts, pattern, rows)

    canvas = Canvas(name)
    r = canvas.r
    device = mos(canvas, kind, unit.w, unit.l, unit.ng)
    gate_net = nets[0] if gate is None else gate
    offset = 1 if gate is None else 0

    # ------------------------------------------------------------------------------
    # Row geometry, relative to the Activ of each unit
    # ------------------------------------------------------------------------------

    activ = device.activ
    width, height = activ.width(), activ.height()
    pitch = width + r("Act_b") + r("M1_b")
    source_strips = device.strips[0::2]
    drain_strips = device.strips[1::2]

    rail_top = -(r("M1_b") + r("Gat_c"))
    rail_bottom = rail_top - 2 * r("M1_e_w")
    pad_half = r("V1_a") // 2 + r("V1_c1")
    contact_y = height + r("M1_b") + pad_half
    strap_bottom = height + r("Gat_d") + r("Cnt_d")
    strap_top = contact_y + r("Cnt_a") // 2 + r("Cnt_d")
    bus_bottom, bus_top = contact_y - pad_half, contact_y + pad_half
    pad_reach = canvas.reach("M1_d", pad_half)
    track_height = bus_top - bus_bottom
    track_pitch = track_height + r("Mn_b") + r("Mn_c1")
    tracks = len(counts) - offset
    first_track = bus_top + r("Mn_b") + r("Mn_c1")

    def track_y(track):
        return first_track + track * track_pitch + track_height // 2

    row_top = track_y(tracks - 1) + pad_half
    tap_height = 0 if ring else canvas.tech.size(f"{TAP[kind]}1_minLW")
    row_pitch = row_top - rail_bottom + tap_height + 2 * r("M1_e")
    columns = len(grid[0])
    slots = columns + 2 * dummies
    row_right = (slots - 1) * pitch + width

    implant = None
    if kind == "pmos":
        implant = device.cell.bbox_per_layer(canvas.index("pSD.drawing"))

    def origin(row, slot):
        return slot * pitch - activ.left, row * row_pitch - activ.bottom

    # ------------------------------------------------------------------------------
    # Devices, dummies and their wiring
    # ------------------------------------------------------------------------------

    devices, units = [], []
    serial = {"unit": 0, "dummy": 0}
    track_reach = {}

    for row, line in enumerate(grid):
        base = row * row_pitch
        canvas.rect("Metal1.drawing", 0, base + rail_bottom, row_right, base + rail_top)
        if tap_height:
            tap_strip(canvas, TAP[kind], 0, base + rail_bottom - tap_height, row_right, base + rail_bottom)
        strap = None
        groups = [None] * dummies + list(line) + [None] * dummies

        for slot, group in enumerate(groups):
            x0, y0 = origin(row, slot)
            canvas.place(device.cell, x0, y0)
            left = slot * pitch

            if group is None:
                serial["dummy"] += 1
                dummy = f"D{serial['dummy']}"
                devices.append(Device(dummy, device.model, (rail, rail, rail, rail),
                                      device.params(canvas.layout.dbu)))
                units.append({"name": dummy, "row": row, "slot": slot, "group": None,
                              "net": rail, "x": left + width // 2, "y": base + height // 2})
                tie_dummy(canvas, device, x0, y0, base, rail_top)
                continue

            serial["unit"] += 1
            net = nets[group]
            devices.append(Device(f"M{serial['unit']}", device.model, (net, gate_net, rail, rail),
                                  device.params(canvas.layout.dbu)))
            units.append({"name": f"M{serial['unit']}", "row": row, "slot": slot, "group": group,
                          "net": net, "x": left + width // 2, "y": base + height // 2})

            for strip in source_strips:
                canvas.rect("Metal1.drawing", x0 + strip.left, base + rail_top,
                            x0 + strip.right, y0 + strip.bottom)

            pad_x = x0 + (source_strips[0].left + source_strips[0].right) // 2
            poly_contact(canvas, pad_x, base + contact_y)
            via1(canvas, pad_x, base + contact_y)
            canvas.rect("Metal1.drawing", pad_x - pad_reach, base + contact_y - pad_half,
                        pad_x + pad_reach, base + contact_y + pad_half)
            strap_left = pad_x - r("Cnt_a") // 2 - r("Cnt_d")
            strap_right = x0 + max(gate.right for gate in device.gates)
            strap = (strap[0] if strap else strap_left, strap_right)
            track_reach.setdefault((row, gate_net), pad_x)

            for strip in drain_strips:
                column_x = x0 + (strip.left + strip.right) // 2
                y = base + (contact_y if group == 0 and gate is None else track_y(group - offset))
                canvas.rect("Metal1.drawing", x0 + strip.left, y0 + strip.top, x0 + strip.right, y)
                via1(canvas, column_x, y)
                key = (row, net)
                track_reach[key] = min(track_reach.get(key, column_x), column_x)

        if strap is None:
            raise LayoutError(f"row {row} holds no unit")
        if implant is not None:
            # one pSD over the row, because the PCell's own pSD boxes sit closer than pSD.b
            first, _ = origin(row, 0)
            last, _ = origin(row, slots - 1)
            canvas.rect("pSD.drawing", first + implant.left, base + implant.bottom - activ.bottom,
                        last + implant.right, base + implant.top - activ.bottom)
        canvas.rect("GatPoly.drawing", strap[0], base + strap_bottom, strap[1], base + strap_top)

    # ------------------------------------------------------------------------------
    # Guard ring, exits and pins
    # ------------------------------------------------------------------------------

    core = canvas.cell.bbox()
    pins = []
    if ring:
        outer = add_ring(canvas, core, TAP[kind], rail,
                         rails=[db.Box(0, row * row_pitch + rail_bottom, row_right,
                                       row * row_pitch + rail_top) for row in range(rows)])
        exit_left = outer.right
    else:
        # rails meet in a bar left of the row, clear of any unit
        bar_right = -2 * r("M1_e")
        bar_left = bar_right - 2 * r("M1_e_w")
        canvas.rect("Metal1.drawing", bar_left, rail_bottom - tap_height, bar_right,
                    (rows - 1) * row_pitch + rail_top)
        for row in range(rows):
            canvas.rect("Metal1.drawing", bar_right, row * row_pitch + rail_bottom, 0,
                        row * row_pitch + rail_top)
        if kind == "pmos":
            grow = r("NW_c")
            canvas.rect("NWell.drawing", core.left - grow, core.bottom - grow,
                        core.right + grow, core.top + grow)
        exit_left = core.right
        pin_box = _box(bar_left, rail_bottom - tap_height, bar_right, rail_top)
        canvas.label("Metal1", pin_box, rail)
        pins.append(Pin(rail, rail, "Metal1", pin_box))

    pin_length = 4 * r("Mn_a")
    join_pitch = track_height + r("Mn_b") + 2 * r("Mn_c1")
    lines = [(gate_net, contact_y)] + [(net, track_y(index - offset))
                                      for index, net in enumerate(nets) if index or gate is not None]
    for index, (net, level) in enumerate(lines):
        present = [row for row in range(rows) if (row, net) in track_reach]
        joined = len(present) > 1
        line_x = exit_left + pin_length + r("Mn_b") + index * join_pitch + track_height // 2
        end = line_x + track_height // 2 if joined else exit_left + pin_length
        for row in present:
            y = row * row_pitch + level
            start = track_reach[(row, net)] - pad_half
            canvas.rect("Metal2.drawing", start, y - track_height // 2, end, y + track_height // 2)
            if joined:
                via2(canvas, line_x, y)
        if joined:
            canvas.rect("Metal3.drawing", line_x - track_height // 2,
                        present[0] * row_pitch + level - track_height // 2,
                        line_x + track_height // 2,
                        present[-1] * row_pitch + level + track_height // 2)
        y = present[0] * row_pitch + level
        pin_box = _box(exit_left, y - track_height // 2, exit_left + pin_length, y + track_height // 2)
        canvas.label("Metal2", pin_box, net)
        pins.append(Pin(net, net, "Metal2", pin_box))

    ring_box = None
    if ring:
        ring_box = [outer.left, outer.bottom, outer.right, outer.top]
        pin_box = _box(outer.left, outer.bottom, outer.left + canvas.tech.size("ptap1_minLW"),
                       outer.bottom + canvas.tech.size("ptap1_minLW"))
        canvas.label("Metal1", pin_box, rail)
        pins.append(Pin(rail, rail, "Metal1", pin_box))

    recipe = {
        "kind": kind, "ratio": counts, "pattern": pattern, "rows": rows, "dummies": dummies,
        "pitch": pitch, "row_pitch": row_pitch, "nets": nets, "gate": gate_net, "rail": rail,
        "unit": {"w": unit.w, "l": unit.l, "ng": unit.ng}, "units": units, "ring": ring,
        "ring_box": ring_box, "tap": TAP[kind], "ring_net": rail if ring else None,
    }
    ports = nets + [rail] if gate is None else [gate] + nets + [rail]
    return Cell(canvas.layout, canvas.cell, ports, devices, pins, recipe)


def _box(left, bottom, right, top):
    return db.Box(left, bottom, right, top)
