# ------------------------------------------------------------------------------
# pair.py  differential pair with cross-coupled neutralisation
# ------------------------------------------------------------------------------

import math
import re

import klayout.db as db

from vouko import pdk
from vouko.model import cmim as plates
from vouko.prims.cell import Cell, Device, Pin
from vouko.prims.devices import (Canvas, LayoutError, cell_name, mos, poly_contact, tap_strip, tie_dummy, um,
                                 via, via1)
from vouko.prims.mirror import whole
from vouko.prims.passives import beside_bottom, cmim, place_cmim_beside
from vouko.prims.ring import add_ring

PATTERNS = ("ABBA", "interdigitated")
SIDES    = ("A", "B")
DRAINS   = {"A": "da", "B": "db"}
GATES    = {"A": "ga", "B": "gb"}
SOURCE   = "s"
RAIL     = "vss"
PORTS    = ["da", "db", "ga", "gb", SOURCE, RAIL]

# Metal2 buses above the row, from the row up. Each cross pair (ga with db,
# da with gb) lies side by side once, so both cross paths see the same bus coupling.
BUSES = ("ga", "db", "da", "gb")

# cross capacitors: name, top plate (drain), bottom plate (gate), side of the axis
CROSS = (("CN1", "da", "gb", -1), ("CN2", "db", "ga", +1))

NEUT = re.compile(r"^cmim:\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*([fp])F?$", re.IGNORECASE)
SCALE = {"f": 1.0, "p": 1e3}


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

def parse_neut(neut):
    """The requested cross capacitance in fF, or None for no neutralisation.

    Takes None, 'none', a number of fF, or 'cmim:40f' (f or p, with or without F)."""
    if neut is None or (isinstance(neut, str) and neut.strip().lower() == "none"):
        return None
    if isinstance(neut, bool):
        raise LayoutError(f"neut {neut!r} is neither 'none' nor a capacitance such as 'cmim:40f'")
    if isinstance(neut, (int, float)):
        value = float(neut)
    else:
        match = NEUT.match(str(neut).strip())
        if not match:
            raise LayoutError(f"neut {neut!r} is neither 'none' nor a capacitance such as 'cmim:40f'")
        value = float(match.group(1)) * SCALE[match.group(2).lower()]
    if not math.isfinite(value) or value <= 0:
        raise LayoutError(f"neut {neut!r} must be a positive capacitance")
    return value


def drawn_side(w, l, nf):
    """Width of one finger and length of one side in database units, within the kit's nmos range."""
    tech = pdk.tech()
    low_l, high_l = tech.size("nmos_minL"), tech.size("nmos_maxL")
    low_w, high_w = tech.size("nmos_minW"), tech.size("nmos_maxW")
    length = pdk.length("l", l, 0.13, LayoutError) / tech.dbu
    width = pdk.length("w", w, 8, LayoutError) / tech.dbu
    if length < low_l - 1e-6 or length > high_l + 1e-6:
        hint = "; give micrometres (0.13 or '130n')" if length < 1 else ""
        raise LayoutError(f"l={length * tech.dbu:g} um is outside the kit's nmos range "
                          f"{low_l * tech.dbu:g} to {high_l * tech.dbu:g} um{hint}")
    finger = width / nf
    for value, what in ((length, "l"), (finger, f"w={width * tech.dbu:g} um over nf={nf} fingers")):
        if abs(value - round(value)) > 1e-6 or round(value) % tech.grid:
            raise LayoutError(f"{what} is off the kit's {tech.grid * tech.dbu:g} um grid")
    if finger < low_w - 1e-6 or finger > high_w + 1e-6:
        hint = "; give micrometres (8 or '8u')" if width < 1 else ""
        raise LayoutError(f"w={width * tech.dbu:g} um over nf={nf} fingers gives "
                          f"{finger * tech.dbu:g} um a finger, outside the kit's nmos range "
                          f"{low_w * tech.dbu:g} to {high_w * tech.dbu:g} um{hint}")
    return round(finger), round(length)


def fingers(nf, pattern):
    """Side of every finger along the row, left to right."""
    if pattern not in PATTERNS:
        raise LayoutError(f"unknown pattern {pattern!r}; use {' or '.join(PATTERNS)}")
    if nf % 2:
        # two fingers of one side share each inner drain, so fingers come in pairs
        raise LayoutError(f"nf={nf}: pattern {pattern} needs an even finger count per side, "
                          f"because the two fingers around each inner drain belong to one side")
    block = "ABBA" if pattern == "ABBA" else "AABB"
    return list(block * (nf // 2))


def strip_nets(order):
    """Net of every source or drain strip for a finger order; strips alternate source and drain.

    An inner drain must have fingers of one side on both of its faces."""
    for drain_parity in (0, 1):
        nets = []
        for index in range(len(order) + 1):
            if index % 2 != drain_parity:
                nets.append(SOURCE)
                continue
            faces = {order[i] for i in (index - 1, index) if 0 <= i < len(order)}
            if len(faces) != 1:
                break
            nets.append(DRAINS[faces.pop()])
        else:
            return nets
    raise LayoutError(f"finger order {''.join(order)} puts fingers of both sides on one drain")


# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------

def diff_pair(w, l, nf, pattern="ABBA", neut=None, dummies=1, ring=False, name="pair"):
    """Draw an nmos differential pair in one row of shared diffusion.

    w is the width of one side, over nf fingers of that side. The sources of
    both sides join one port (s), so the cell serves a tail-fed pair and a
    pseudo-differential pair alike. neut draws two cap_cmim, drain of A to
    gate of B and drain of B to gate of A, mirror images about the row axis."""
    nf = whole("finger count nf", nf, 1)
    dummies = whole("dummy count", dummies, 0)
    order = fingers(nf, pattern)
    c_ff = parse_neut(neut)
    finger_w, length = drawn_side(w, l, nf)
    plate = None
    if c_ff is not None:
        try:
            plate = plates.plate(c_ff)
        except plates.PlateError as error:
            raise LayoutError(f"neut {neut!r}: {error}") from None
    cell_name(name)

    canvas = Canvas(name)
    r = canvas.r
    grid = canvas.tech.grid
    dbu = canvas.layout.dbu

    # ------------------------------------------------------------------------------
    # Row of shared diffusion, its centre on x = 0
    # ------------------------------------------------------------------------------

    row = mos(canvas, "nmos", finger_w * len(order), length, len(order))
    x0 = -(row.activ.left + row.activ.right) // 2
    x0 -= x0 % grid
    y0 = -row.activ.bottom
    canvas.place(row.cell, x0, y0)
    activ = row.activ.moved(x0, y0)
    gates = [gate.moved(x0, y0) for gate in row.gates]
    strips = [strip.moved(x0, y0) for strip in row.strips]
    nets = strip_nets(order)
    height = activ.height()

    def centre(box):
        return (box.left + box.right) // 2

    # ------------------------------------------------------------------------------
    # Gate straps: side A above the row, side B below it
    # ------------------------------------------------------------------------------

    strap = r("Cnt_a") + 2 * r("Cnt_d")
    pad_half = r("V1_a") // 2 + r("V1_c1")
    pad_reach = canvas.reach("M1_d", pad_half)
    top_gate = max(gate.top for gate in gates)
    bottom_gate = min(gate.bottom for gate in gates)
    strap_a = (top_gate + r("Gat_b"), top_gate + r("Gat_b") + strap)
    strap_b = (bottom_gate - r("Gat_b") - strap, bottom_gate - r("Gat_b"))
    level_a = (strap_a[0] + strap_a[1]) // 2
    level_b = (strap_b[0] + strap_b[1]) // 2

    pitch = gates[1].left - gates[0].left

    def gate_strap(side_name, span, level, contact_nets):
        own = [gate for gate, finger in zip(gates, order) if finger == side_name]
        left, right = min(gate.left for gate in own), max(gate.right for gate in own)

        # contacts over the strips that leave the row on the other side, the
        # strap reaching one finger pitch past its outer fingers to find them
        xs = [centre(strip) for strip, net in zip(strips, nets)
              if net in contact_nets and left - pitch <= centre(strip) <= right + pitch]
        if not xs:
            raise LayoutError(f"the gate strap of side {side_name} has room for no contact")
        for gate in own:
            if span[0] > gate.top:
                canvas.rect("GatPoly.drawing", gate.left, gate.top, gate.right, span[0])
            else:
                canvas.rect("GatPoly.drawing", gate.left, span[1], gate.right, gate.bottom)
        canvas.rect("GatPoly.drawing", min(left, min(xs) - strap // 2), span[0],
                    max(right, max(xs) + strap // 2), span[1])
        for x in xs:
            poly_contact(canvas, x, level)
            via1(canvas, x, level)
            canvas.rect("Metal1.drawing", x - pad_reach, level - pad_half, x + pad_reach, level + pad_half)

    # side A contacts where sources leave downwards, side B where drains leave upwards
    gate_strap("A", strap_a, level_a, {SOURCE})
    gate_strap("B", strap_b, level_b, set(DRAINS.values()))

    # ------------------------------------------------------------------------------
    # Buses above the row, source rail and tap below it
    # ------------------------------------------------------------------------------

    track_pitch = 2 * pad_half + r("Mn_b") + r("Mn_c1")
    level = {bus: level_a + index * track_pitch for index, bus in enumerate(BUSES)}
    bus_top = level[BUSES[-1]] + pad_half

    # every drain column runs up through all buses, so both sides cross the same ones
    for strip, net in zip(strips, nets):
        if net == SOURCE:
            continue
        canvas.rect("Metal1.drawing", strip.left, strip.top, strip.right, bus_top)
        via1(canvas, centre(strip), level[net])

    rail_top = level_b - pad_half - r("M1_e")
    rail_bottom = rail_top - 2 * r("M1_e_w")
    for strip, net in zip(strips, nets):
        if net == SOURCE:
            canvas.rect("Metal1.drawing", strip.left, rail_top, strip.right, strip.bottom)

    # dummies, each end one island of its own, every terminal on the source
    islands = []
    if dummies:
        dummy = mos(canvas, "nmos", finger_w * dummies, length, dummies)
        space = r("Act_b")
        for direction in (-1, 1):
            if direction < 0:
                dx = activ.left - space - dummy.activ.right
            else:
                dx = activ.right + space - dummy.activ.left
            canvas.place(dummy.cell, dx, y0)
            tie_dummy(canvas, dummy, dx, y0, 0, rail_top)
            islands.append((direction, dx))

    # ------------------------------------------------------------------------------
    # Cross capacitors above the buses, mirror images about x = 0
    # ------------------------------------------------------------------------------

    columns = []
    capacitors = []
    if plate is not None:
        capacitor = cmim(canvas, round(plate.w / dbu), round(plate.l / dbu))
        # a top plate narrower than TopMetal1's least width gets a tab that
        # overhangs it towards the other capacitor
        overhang = max(0, r("TM1_a") - capacitor.top.width()) - (capacitor.top.left - capacitor.mim.left)
        gap = max(r("Mim_b"), r("TM1_b") + 2 * overhang,
                  r("Mn_f") + 2 * (capacitor.mim.left - capacitor.bottom.left))
        gap += -gap % (2 * grid)
        cap_y = bus_top + r("Mn_b") - beside_bottom(canvas, capacitor)
        cap_y += -cap_y % grid
        for cap_name, top_net, bottom_net, direction in CROSS:
            if direction < 0:
                cap_x = -gap // 2 - capacitor.mim.right
            else:
                cap_x = gap // 2 - capacitor.mim.left
            # top plate out on the outer side, bottom plate on the inner corner
            top_stack, bottom_stack = place_cmim_beside(canvas, capacitor, cap_x, cap_y, direction)
            for point, net in ((top_stack, top_net), (bottom_stack, bottom_net)):
                columns.append((point.x, point.y, net))
            capacitors.append((cap_name, top_net, bottom_net, capacitor))

    # ------------------------------------------------------------------------------
    # Bus span, gb risers and column stacks
    # ------------------------------------------------------------------------------

    drawn = canvas.cell.bbox()
    reach = max(abs(drawn.left), abs(drawn.right))
    riser_x = reach + r("Mn_b") + pad_half
    riser_x += -riser_x % grid
    span = (-riser_x - pad_half, riser_x + pad_half)

    for bus in BUSES:
        canvas.rect("Metal2.drawing", span[0], level[bus] - pad_half, span[1], level[bus] + pad_half)
    canvas.rect("Metal2.drawing", span[0], level_b - pad_half, span[1], level_b + pad_half)
    for x in (-riser_x, riser_x):
        via(canvas, 2, x, level_b)
        via(canvas, 2, x, level["gb"])
        canvas.rect("Metal3.drawing", x - pad_half, level_b, x + pad_half, level["gb"])

    stack_half = max(pad_half, -(-canvas.tech.area("Mn_d") // (4 * pad_half * grid)) * grid)
    low = level[BUSES[0]] - pad_half
    for x, y, net in columns:
        via(canvas, 4, x, y)
        via(canvas, 3, x, y)
        canvas.rect("Metal4.drawing", x - pad_half, y - stack_half, x + pad_half, y + stack_half)
        canvas.rect("Metal3.drawing", x - pad_half, low, x + pad_half, y + pad_half)
        via(canvas, 2, x, level[net])

    canvas.rect("Metal1.drawing", span[0], rail_bottom, span[1], rail_top)

    # ------------------------------------------------------------------------------
    # Substrate tie, pins
    # ------------------------------------------------------------------------------

    pins = []
    tap_width = canvas.tech.size("ptap1_minLW")
    if ring:
        outer = add_ring(canvas, canvas.cell.bbox(), "ptap", RAIL)
        exit_left = outer.right
        tie = db.Box(outer.left, outer.bottom, outer.left + tap_width, outer.bottom + tap_width)
    else:
        tap_top = rail_bottom - r("M1_e")
        tap_strip(canvas, "ptap", span[0], tap_top - tap_width, span[1], tap_top)
        exit_left = canvas.cell.bbox().right

        # the pin reaches past the implant to the cell's edge, where prims.guard_ring runs it out
        edge = span[0] - r("pSD_c1")
        tie = canvas.rect("Metal1.drawing", edge, tap_top - tap_width, span[0] + tap_width, tap_top)
    canvas.label("Metal1", tie, RAIL)
    pins.append(Pin(RAIL, RAIL, "Metal1", tie))

    pin_length = 4 * r("Mn_a")
    for bus in BUSES:
        y = level[bus]
        canvas.rect("Metal2.drawing", span[1], y - pad_half, exit_left + pin_length, y + pad_half)
        box = db.Box(exit_left, y - pad_half, exit_left + pin_length, y + pad_half)
        canvas.label("Metal2", box, bus)
        pins.append(Pin(bus, bus, "Metal2", box))
    box = db.Box(span[0], rail_bottom, span[0] + tap_width, rail_top)
    canvas.label("Metal1", box, SOURCE)
    pins.append(Pin(SOURCE, SOURCE, "Metal1", box))
    pins.sort(key=lambda pin: PORTS.index(pin.name))

    # ------------------------------------------------------------------------------
    # Netlist and recipe
    # ------------------------------------------------------------------------------

    devices = []
    for side_name in SIDES:
        terminals = (DRAINS[side_name], GATES[side_name], SOURCE, RAIL)
        devices.append(Device(side_name, "sg13_lv_nmos", terminals,
                              {"w": um(finger_w * nf, dbu), "l": um(length, dbu), "ng": str(nf), "m": "1"}))
    for index, _ in enumerate(islands, start=1):
        devices.append(Device(f"D{index}", "sg13_lv_nmos", (SOURCE, SOURCE, SOURCE, RAIL),
                              {"w": um(finger_w * dummies, dbu), "l": um(length, dbu),
                               "ng": str(dummies), "m": "1"}))
    for cap_name, top_net, bottom_net, capacitor in capacitors:
        devices.append(Device(cap_name, "cap_cmim", (top_net, bottom_net), capacitor.params(dbu)))

    units = []
    middle = height // 2
    for slot, (gate, finger) in enumerate(zip(gates, order)):
        count = sum(1 for other in order[:slot + 1] if other == finger)
        units.append({"name": f"{finger}{count}", "row": 0, "slot": slot + dummies,
                      "group": SIDES.index(finger), "net": DRAINS[finger],
                      "x": centre(gate), "y": middle})
    serial = 0
    for direction, dx in islands:
        for index, gate in enumerate(dummy.gates):
            serial += 1
            slot = index if direction < 0 else dummies + len(order) + index
            units.append({"name": f"D{serial}", "row": 0, "slot": slot, "group": None,
                          "net": SOURCE, "x": centre(gate) + dx, "y": middle})
    units.sort(key=lambda unit: unit["slot"])

    recipe = {
        "kind": "nmos", "pattern": pattern, "nf": nf, "dummies": dummies, "detect": "fingers",
        "order": "".join(order), "nets": [DRAINS[s] for s in SIDES], "gate": [GATES[s] for s in SIDES],
        "rail": RAIL, "unit": {"w": finger_w * nf, "l": length, "ng": nf}, "units": units, "ring": ring,
        "ring_box": [outer.left, outer.bottom, outer.right, outer.top] if ring else None,
        "ring_net": RAIL if ring else None, "tap": "ptap", "neut_ff": c_ff,
        "plate_um": [plate.w, plate.l] if plate else None,
    }
    return Cell(canvas.layout, canvas.cell, list(PORTS), devices, pins, recipe)
