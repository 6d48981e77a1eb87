# ------------------------------------------------------------------------------
# headroom.py  drain headroom of the bias mirror units from pin figures
# ------------------------------------------------------------------------------

from vouko.measure.figures import MeasureError, figure, parse, positive

MODES  = ("comm", "radar")
MARGIN = 0.1


def _positive(figures, name):
    return positive(figure(figures, name), name)


def unit_conductance(current, stepped, step, units):
    """Output conductance of one unit in S from two currents of a group of units,
    the second taken with step volts more across the units."""
    if step <= 0 or units < 1:
        raise MeasureError(f"a pin step of {step:g} V over {units} units gives no slope")
    slope = (stepped - current) / (step * units)
    if not slope > 0:
        raise MeasureError(f"the pin step of {step * 1000:g} mV did not raise the current "
                           f"({current:g} A to {stepped:g} A)")
    return slope


def drain_voltages(figures, counts, mode):
    """Source-drain voltage of every pmos group in one mode, from the pins.

    counts holds the units of ref, i2, i5 and of i3 in each mode (i3_comm,
    i3_radar), as counts_of gives them."""
    vdd = _positive(figures, f"vdd_{mode}")
    step = _positive(figures, "pin_step_v")
    i2 = _positive(figures, f"i_i2_{mode}")
    slope = unit_conductance(i2, _positive(figures, f"i_i2_step_{mode}"), step, counts["i2"])
    per_unit = i2 / counts["i2"]
    level = vdd - figure(figures, f"v_i2_{mode}")

    def inferred(current, units):
        return level + (current / units - per_unit) / slope

    drains = {
        "ref":  inferred(_positive(figures, f"i_ref_{mode}"), counts["ref"]),
        "loop": vdd - figure(figures, f"v_nb_{mode}"),
        "sink": vdd - figure(figures, f"v_i1_{mode}"),
        "i2":   level,
        "i3":   inferred(_positive(figures, f"i_i3_{mode}"), counts[f"i3_{mode}"]),
        "i4":   vdd - figure(figures, f"v_i4_{mode}"),
    }
    if mode == "radar":
        drains["i5"] = inferred(_positive(figures, "i_i5_radar"), counts["i5"])
    return drains


def rooms(figures, counts):
    """Drain voltage above VDSsat + 0.1 V of every unit group, in V, by group_mode."""
    result = {}
    for mode in MODES:
        vdsat_p = _positive(figures, f"vdsat_p_{mode}")
        vdsat_n = _positive(figures, f"vdsat_n_{mode}")
        for group, drain in drain_voltages(figures, counts, mode).items():
            result[f"p{group}_{mode}"] = drain - vdsat_p - MARGIN

        # the nmos sink units drain into y, which the drain amplifier holds at i1
        drain = figure(figures, f"v_i1_{mode}")
        result[f"ni1_{mode}"] = drain - vdsat_n - MARGIN
        result[f"nsink_{mode}"] = drain - vdsat_n - MARGIN
    return result


def headroom_mv(room):
    if not room:
        raise MeasureError("no unit headroom to judge")
    return min(room.values()) * 1000


def drain_step_mv(figures, counts):
    """Change of the inferred drain voltage of the i3 units between the modes, in mV."""
    comm = drain_voltages(figures, counts, "comm")["i3"]
    radar = drain_voltages(figures, counts, "radar")["i3"]
    return abs(radar - comm) * 1000


def counts_of(bias):
    p = bias.pmos
    return {"ref": p["ref"], "i2": p["i2"], "i3_comm": p["i3"] + p["i3_comm"], "i3_radar": p["i3"],
            "i5": p["i5"]}


def from_log(text, bias):
    """Every figure of the headroom bench from its log and the design point."""
    figures = parse(text)
    counts = counts_of(bias)
    room = rooms(figures, counts)
    result = {f"room_{name}_mv": value * 1000 for name, value in room.items()}
    result["headroom_mv"] = headroom_mv(room)
    result["i3_drain_step_mv"] = drain_step_mv(figures, counts)
    return result
